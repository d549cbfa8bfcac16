"""The chopped-mode plot's reading of the offset benches' mismatch samples."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402


def write_samples(run, bench, lines):
    for n, text in lines.items():
        path = run / "spec" / bench / f"tt_sample_{n}"
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)


def test_sample_figures_reads_each_sample_in_order(tmp_path):
    write_samples(tmp_path, "chop_offset", {
        10: "offset0_mv = 2.0\noffset1_mv = 1.0\npair_mv = 1.5\n",
        2: "offset0_mv = 1.0\noffset1_mv = 2.2\npair_mv = 1.6\n"})
    assert plots.sample_figures(tmp_path, "chop_offset", "pair_mv") == {2: 1.6, 10: 1.5}


def test_sample_figures_refuses_a_sample_without_the_figure(tmp_path):
    write_samples(tmp_path, "offset", {1: "offset_mv = 1.2\n", 2: "offset_mv: 1.3\n"})
    with pytest.raises(ValueError, match="no figure offset_mv"):
        plots.sample_figures(tmp_path, "offset", "offset_mv")


def test_sample_figures_refuses_a_single_sample(tmp_path):
    write_samples(tmp_path, "offset", {1: "offset_mv = 1.2\n"})
    with pytest.raises(ValueError, match="fewer than two"):
        plots.sample_figures(tmp_path, "offset", "offset_mv")
