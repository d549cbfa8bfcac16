"""Raw reader on files that ngspice writes in the test run, and on damaged copies of them.

The deck raw_rc.sp writes a transient and an ac plot of an RC low-pass, each
in binary and in ASCII, a noise plot, and a file of two plots, and prints a
few values of each with 15 digits. read must give the plot names, the vector
names as ngspice 45 writes them (v(out), i(v1), time, frequency,
inoise_spectrum), float64 or complex128 arrays, and the printed values. A
missing file, an empty file, copies cut inside the header and inside the
data, copies with bytes flipped or counts changed in the header, with bytes
after the data or a NaN in it, and the two-plot file must each raise
RawError.
"""

import re

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from measure import raw
from measure.raw import RawError

_PRINTED = re.compile(r"^(\S+)\[(\d+)\] = (\S+)$")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """The folder of raw files written by raw_rc.sp and {analysis: [(name, index, value)]}."""
    out = tmp_path_factory.mktemp("raw")
    log = run_ngspice(CASES / "raw_rc.sp", out)
    printed, section = {}, None
    for line in log.splitlines():
        if line.startswith("== "):
            section = line[3:].strip()
            printed[section] = []
            continue
        match = _PRINTED.match(line.strip())
        if match:
            name, index, value = match.groups()
            parts = [float(x) for x in value.split(",")]
            printed[section].append((name, int(index), complex(*parts) if len(parts) == 2 else parts[0]))
    assert [len(printed.get(s, [])) for s in ("tran", "ac", "noise")] == [9, 9, 3], printed
    return out, printed


@pytest.mark.parametrize(
    "name, section, plot, names, kind",
    [
        ("tran.raw", "tran", "Transient Analysis", ["time", "v(out)", "i(v1)"], "f"),
        ("tran_ascii.raw", "tran", "Transient Analysis", ["time", "v(out)", "i(v1)"], "f"),
        ("ac.raw", "ac", "AC Analysis", ["frequency", "v(out)", "i(v1)"], "c"),
        ("ac_ascii.raw", "ac", "AC Analysis", ["frequency", "v(out)", "i(v1)"], "c"),
        (
            "noise.raw",
            "noise",
            "Noise Spectral Density Curves",
            ["frequency", "inoise_spectrum", "onoise_spectrum"],
            "f",
        ),
    ],
)
def test_reads_what_ngspice_prints(made, name, section, plot, names, kind):
    out, printed = made
    data = raw.read(out / name)
    assert data.plot == plot
    assert data.title == "* rc low-pass written to raw files for the reader test"  # ngspice lower-cases the deck
    assert list(data) == names
    assert data[names[0]].dtype == np.float64
    for vector in names[1:]:
        assert data[vector].dtype == (np.complex128 if kind == "c" else np.float64)
    assert len({len(v) for v in data.values()}) == 1
    for vector, index, value in printed[section]:
        got = raw.vec(data, vector)[index]
        assert got == pytest.approx(value, rel=1e-12, abs=1e-300), (vector, index)


def test_vec_finds_both_spellings(made):
    out, _ = made
    data = raw.read(out / "tran.raw")
    assert raw.vec(data, "out") is data["v(out)"]
    assert raw.vec(data, "V(OUT)") is data["v(out)"]
    assert raw.vec(data, "v1#branch") is data["i(v1)"]
    with pytest.raises(RawError, match=r"v\(out\)"):
        raw.vec(data, "in")


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawError, match="cannot be read"):
        raw.read(tmp_path / "missing.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")


def header_length(blob, marker):
    end = blob.index(marker) + len(marker)
    return end


def copy_with(tmp_path, blob, name="damaged.raw"):
    path = tmp_path / name
    path.write_bytes(blob)
    return path


@pytest.mark.parametrize("source", ["tran.raw", "ac.raw"])
def test_truncated_copies_raise(made, tmp_path, source):
    out, _ = made
    blob = (out / source).read_bytes()
    head = header_length(blob, b"Binary:\n")
    data = len(blob) - head
    cuts = [
        1,
        blob.index(b"Plotname:") + 4,
        blob.index(b"Variables:\n") + 3,
        blob.index(b"\t2\t"),
        head - 1,
        head,
        head + 1,
        head + data // 2,
        len(blob) - 8,
        len(blob) - 1,
    ]
    for cut in cuts:
        with pytest.raises(RawError, match="truncated"):
            raw.read(copy_with(tmp_path, blob[:cut]))


def test_truncated_ascii_copies_raise(made, tmp_path):
    out, _ = made
    blob = (out / "tran_ascii.raw").read_bytes()
    head = header_length(blob, b"Values:\n")
    last = blob.rstrip(b"\n").rindex(b"\t") + 5  # inside the last number
    for cut in (head - 3, head, head + 40, (head + len(blob)) // 2, last):
        with pytest.raises(RawError, match="truncated"):
            raw.read(copy_with(tmp_path, blob[:cut]))


def flip(blob, at):
    return blob[:at] + bytes([blob[at] ^ 0xFF]) + blob[at + 1:]


@pytest.mark.parametrize("source", ["tran.raw", "ac.raw"])
def test_garbled_headers_raise(made, tmp_path, source):
    out, _ = made
    blob = (out / source).read_bytes()
    positions = [
        0,
        blob.index(b"Title:") + 10,
        blob.index(b"Flags:") + 7,
        blob.index(b"No. Points:") + 12,
        blob.index(b"v(out)") + 2,
        blob.index(b"Binary:") + 1,
    ]
    for at in positions:
        with pytest.raises(RawError, match="non-ASCII"):
            raw.read(copy_with(tmp_path, flip(blob, at)))


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Variables: 3", b"No. Variables: 2", "more variables"),
        (b"No. Variables: 3", b"No. Variables: 4", "variables listed"),
        (b"No. Variables: 3", b"No. Variables: x", "positive integer"),
        (b"Plotname:", b"Plotnme:", "Plotname"),
        (b"Flags: ", b"Flags: unpadded ", "unpadded"),
        (b"\t1\tv(out)", b"\t2\tv(out)", "listed where"),
        (b"\nVariables:\n", b"\nDimensions: 2,507\nVariables:\n", "multi-dimensional"),
    ],
)
def test_changed_headers_raise(made, tmp_path, old, new, message):
    out, _ = made
    blob = (out / "tran.raw").read_bytes()
    assert blob.count(old) == 1
    with pytest.raises(RawError, match=message):
        raw.read(copy_with(tmp_path, blob.replace(old, new)))


def test_point_count_must_match_the_data(made, tmp_path):
    out, _ = made
    blob = (out / "tran.raw").read_bytes()
    points = int(re.search(rb"No. Points: (\d+)", blob).group(1))
    for n, message in ((points + 1, "truncated"), (points - 1, "bytes after")):
        changed = blob.replace(b"No. Points: %d" % points, b"No. Points: %d" % n)
        with pytest.raises(RawError, match=message):
            raw.read(copy_with(tmp_path, changed))


@pytest.mark.parametrize("extra", [b"\0", b"\0" * 8, b"\0" * 24, b"\n"])
def test_trailing_bytes_raise(made, tmp_path, extra):
    out, _ = made
    blob = (out / "tran.raw").read_bytes()
    with pytest.raises(RawError, match="bytes after"):
        raw.read(copy_with(tmp_path, blob + extra))


def test_nan_in_data_raises(made, tmp_path):
    out, _ = made
    blob = (out / "tran.raw").read_bytes()
    at = header_length(blob, b"Binary:\n") + (5 * 3 + 1) * 8  # v(out) of point 5
    changed = blob[:at] + np.array([np.nan]).astype("<f8").tobytes() + blob[at + 8:]
    with pytest.raises(RawError, match=r"v\(out\) is NaN or infinite at point 5"):
        raw.read(copy_with(tmp_path, changed))


def test_two_plots_raise(made, tmp_path):
    out, _ = made
    with pytest.raises(RawError, match="more than one plot"):
        raw.read(out / "two.raw")
    one = (out / "tran.raw").read_bytes()
    with pytest.raises(RawError, match="more than one plot"):
        raw.read(copy_with(tmp_path, one + one))
    ascii_one = (out / "tran_ascii.raw").read_bytes()
    with pytest.raises(RawError, match="more than one plot"):
        raw.read(copy_with(tmp_path, ascii_one + ascii_one))
