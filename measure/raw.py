"""Read one plot from an ngspice raw file, strictly.

`read(path)` gives a `Raw`; `vec(data, name)` finds a vector by either spelling.
"""

import re

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read as exactly one complete plot."""


class Raw(dict):
    """Vectors of one plot by lower-case name, in the file's order (the scale
    first); `.plot` ("AC Analysis", ...) and `.title` (the deck's) from the header."""

    def __init__(self, vectors, plot, title):
        super().__init__(vectors)
        self.plot = plot
        self.title = title


_VARIABLE = re.compile(r"^\s+(\d+)\s+(\S+)\s+(\S+)((?:\s+[a-z]+=\S+)*)\s*$")
_NUMBER = re.compile(
    r"^[-+]?(?:(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)$", re.IGNORECASE
)


def _lines(blob, path):
    """Yield (line text, offset after its newline) for the header lines."""
    start = 0
    number = 0
    while True:
        end = blob.find(b"\n", start)
        if end < 0:
            raise RawError(f"{path}: truncated in the header (no Binary: or Values: line)")
        number += 1
        try:
            text = blob[start:end].decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{path}: header line {number} has a non-ASCII byte") from None
        yield text, end + 1
        start = end + 1


def _field(text, key, path):
    if not text.startswith(key + ":"):
        raise RawError(f"{path}: expected a {key}: line, found {text!r}")
    return text[len(key) + 1:].strip()


def _count(text, key, path):
    value = _field(text, key, path)
    if not value.isdigit() or int(value) < 1:
        raise RawError(f"{path}: {key}: is not a positive integer: {value!r}")
    return int(value)


def read(path):
    """Return the one plot in the ngspice raw file at `path` as a `Raw`.

    Binary (write's default, little-endian float64) or ASCII (filetype=ascii).
    Real plots give float64 arrays, complex plots complex128, but for the
    scale (frequency), written with a zero imaginary part, which is float64.
    Anything else raises RawError: a missing or empty file, a header line out
    of order or not parsed, a non-ASCII header byte, a variable list that
    disagrees with No. Variables, a multi-dimensional or unpadded plot, data
    short of or beyond No. Points x No. Variables, a NaN or infinite value,
    or a second plot (the benches write one plot a file).
    """
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise RawError(f"{path}: cannot be read: {e.strerror}") from None
    if not blob:
        raise RawError(f"{path}: empty file")

    lines = _lines(blob, path)
    title = _field(next(lines)[0], "Title", path)
    _field(next(lines)[0], "Date", path)
    text, _ = next(lines)
    while text.startswith("Command:"):
        text, _ = next(lines)
    plot = _field(text, "Plotname", path)
    if not plot:
        raise RawError(f"{path}: empty Plotname:")
    flags = _field(next(lines)[0], "Flags", path).split()
    if "unpadded" in flags:
        raise RawError(f"{path}: unpadded plots are not read")
    if sorted(set(flags) - {"padded"}) not in (["real"], ["complex"]):
        raise RawError(f"{path}: Flags: must be real or complex, found {flags}")
    complex_plot = "complex" in flags
    nvars = _count(next(lines)[0], "No. Variables", path)
    npoints = _count(next(lines)[0], "No. Points", path)
    text, _ = next(lines)
    if text.startswith("Dimensions:"):
        raise RawError(f"{path}: multi-dimensional plots are not read")
    while text.startswith(("Command:", "Option:")):
        text, _ = next(lines)
    if text != "Variables:":
        raise RawError(f"{path}: expected a Variables: line, found {text!r}")

    names = []
    for text, offset in lines:
        if text in ("Binary:", "Values:"):
            break
        match = _VARIABLE.match(text)
        if not match:
            raise RawError(f"{path}: variable line not parsed: {text!r}")
        index, name, _, options = match.groups()
        if int(index) != len(names):
            raise RawError(f"{path}: variable {index} listed where {len(names)} belongs")
        if len(names) == nvars:
            raise RawError(f"{path}: more variables listed than No. Variables: {nvars}")
        if "dims=" in options:
            raise RawError(f"{path}: vector {name} has dimensions of its own")
        name = name.lower()
        if name in names:
            raise RawError(f"{path}: vector {name} listed twice")
        names.append(name)
    if len(names) != nvars:
        raise RawError(f"{path}: {len(names)} variables listed, No. Variables: {nvars}")

    body = blob[offset:]
    if text == "Binary:":
        data = _binary(body, npoints, nvars, complex_plot, path)
    else:
        data = _ascii(body, npoints, nvars, complex_plot, path)

    for k, name in enumerate(names):
        bad = np.flatnonzero(~np.isfinite(data[:, k]))
        if bad.size:
            raise RawError(f"{path}: {name} is NaN or infinite at point {bad[0]}")
    vectors = {name: data[:, k].copy() for k, name in enumerate(names)}
    if complex_plot:
        scale = vectors[names[0]]
        if np.any(scale.imag != 0.0):
            raise RawError(f"{path}: scale {names[0]} has an imaginary part")
        vectors[names[0]] = scale.real.copy()
    return Raw(vectors, plot, title)


def _binary(body, npoints, nvars, complex_plot, path):
    size = 16 if complex_plot else 8
    want = npoints * nvars * size
    if len(body) < want:
        raise RawError(f"{path}: truncated: {len(body)} data bytes, {want} expected")
    if len(body) > want:
        if body[want:].startswith(b"Title:"):
            raise RawError(f"{path}: more than one plot in the file")
        raise RawError(f"{path}: {len(body) - want} bytes after the data")
    dtype = "<c16" if complex_plot else "<f8"
    return np.frombuffer(body, dtype=dtype).reshape(npoints, nvars)


def _ascii(body, npoints, nvars, complex_plot, path):
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: non-ASCII byte in the values") from None
    tokens = text.split()
    want = npoints * (nvars + 1)
    if len(tokens) < want or not text.endswith("\n"):
        raise RawError(f"{path}: truncated: values end before point {npoints - 1} is complete")
    if len(tokens) > want:
        if tokens[want] == "Title:":
            raise RawError(f"{path}: more than one plot in the file")
        raise RawError(f"{path}: {len(tokens) - want} tokens after the values")
    data = np.empty((npoints, nvars), dtype=complex if complex_plot else float)
    for i in range(npoints):
        row = tokens[i * (nvars + 1):(i + 1) * (nvars + 1)]
        if row[0] != str(i):
            raise RawError(f"{path}: point {row[0]!r} found where point {i} belongs")
        for k, token in enumerate(row[1:]):
            parts = token.split(",") if complex_plot else [token]
            if len(parts) != (2 if complex_plot else 1) or not all(
                _NUMBER.match(p) for p in parts
            ):
                raise RawError(f"{path}: value {token!r} at point {i} not parsed")
            values = [float(p) for p in parts]
            data[i, k] = complex(*values) if complex_plot else values[0]
    return data


def vec(data, name):
    """Return the vector `name` of a `Raw`, by its name as written or the other spelling.

    ngspice 45's `write` names voltages `v(name)` (`onoise_total` and
    `let x = v(a)` too), source currents `i(vsrc)` (`vsrc#branch` under
    option keep#branch), and untyped vectors bare (`time`,
    `inoise_spectrum`, `let y = v(a) - v(b)`).
    So `out` also finds `v(out)` and the reverse; `i(vm1)` also finds
    `vm1#branch` and the reverse. Raises RawError naming the vectors that exist.
    """
    name = name.lower()
    candidates = [name]
    if name.startswith("v(") and name.endswith(")"):
        candidates.append(name[2:-1])
    elif name.startswith("i(") and name.endswith(")"):
        candidates.append(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        candidates.append("i(" + name[:-7] + ")")
    else:
        candidates.append("v(" + name + ")")
    for candidate in candidates:
        if candidate in data:
            return data[candidate]
    raise RawError(f"no vector {name} (nor {candidates[1]}); the plot has {', '.join(data)}")
