from pathlib import Path

import numpy as np
import pytest

from major import plots
from major.plots import PlotError

HEADER = "offset_hz,unshaped_rad2_per_hz,shaped_rad2_per_hz\n"


def point(folder, name, jitter, body=None):
    where = Path(folder) / name
    where.mkdir(parents=True)
    (where / "command.log").write_text(f"# bench\njitter_ps = {jitter}\ncpu_s = 1\n")
    for source in plots.LABELS:
        (where / f"spectrum_{source}.csv").write_text(
            HEADER + (body or "1e5,1e-10,2e-10\n1e6,1e-12,3e-12\n"))
    return where


def test_spectrum_reads_back():
    folder = Path(__file__).resolve().parent / "cases"
    offsets, unshaped, shaped = plots.read_spectrum(folder / "spectrum_good.csv")
    assert offsets == pytest.approx([1e5, 1e6, 1e7])
    assert unshaped[1] == pytest.approx(4e-12)
    assert shaped[2] == pytest.approx(1e-14)


@pytest.mark.parametrize("body", ["", "1e5,1e-10,2e-10\n", "1e6,1,1\n1e5,1,1\n",
                                  "1e5,1e-10\n1e6,1e-10\n", "1e5,x,1\n1e6,1,1\n",
                                  "1e5,-1,1\n1e6,1,1\n"])
def test_garbled_spectra_raise(tmp_path, body):
    path = tmp_path / "spectrum.csv"
    path.write_text(HEADER + body)
    with pytest.raises(PlotError):
        plots.read_spectrum(path)


def test_missing_header_raises(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("1e5,1,1\n1e6,1,1\n")
    with pytest.raises(PlotError):
        plots.read_spectrum(path)


@pytest.mark.parametrize("first, second", [(2.5, 4.1), (4.1, 2.5)])
def test_worst_point_is_the_highest(tmp_path, first, second):
    point(tmp_path, "ss_wire_1", first)
    point(tmp_path, "ss_wire_2", second)
    worst, figures = plots.worst_point(tmp_path)
    assert worst.name == ("ss_wire_2" if second > first else "ss_wire_1")
    assert len(figures) == 2


def test_a_point_without_a_figure_raises(tmp_path):
    where = point(tmp_path, "tt_wire_1", 2.0)
    (where / "command.log").write_text("cpu_s = 1\n")
    with pytest.raises(PlotError):
        plots.worst_point(tmp_path)
    with pytest.raises(PlotError):
        plots.worst_point(tmp_path / "none")


def test_draws_a_png(tmp_path):
    where = point(tmp_path / "run", "tt_wire_1", 2.0)
    out = tmp_path / "plot.png"
    assert plots.main([str(tmp_path / "run"), str(out)]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"
    assert plots.main([str(tmp_path / "none"), str(out)]) == 1
    assert plots.main([str(where)]) == 2
    assert plots.main([str(tmp_path / "run"), str(out), "abc1234"]) == 0
