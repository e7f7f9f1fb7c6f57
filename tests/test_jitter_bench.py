import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import jitter  # noqa: E402
from major import loopgain, measure, noise, ring, spice  # noqa: E402


def tuning(band, vctrl):
    # band 4 crosses 4 GHz at 0.37 V with 5 GHz/V there; each code lower runs 13% faster
    d = vctrl - 0.37
    return 4.0 * 1.13 ** (4 - band) + 5.0 * d + 8.0 * d * d


@pytest.fixture
def stub_ring(monkeypatch):
    runs = []

    def tune(band, points, folder, guesses=None):
        runs.append((band, tuple(points)))
        return [tuning(band, v) for v in points]

    def sweep(band, points, folder, start="running", guesses=None):
        runs.append((band, tuple(points)))
        return [ring.Point(v, tuning(band, v), 0.7, 99.0, 99.0, 0.33 + 0.1 * (v - 0.37))
                for v in points]

    monkeypatch.setattr(jitter.ring, "tune", tune)
    monkeypatch.setattr(jitter.ring, "sweep", sweep)
    return runs


def test_lock_search_finds_vctrl_and_kvco(stub_ring, tmp_path):
    lock = jitter.lock_search(tmp_path)
    assert lock.band == 4
    assert lock.vctrl == pytest.approx(0.37, abs=1e-6)
    assert lock.kvco == pytest.approx(5.0e9, rel=1e-6)
    assert lock.at_lock("vbot") == pytest.approx(0.33, abs=1e-6)
    assert lock.runs == sum(len(points) for _, points in stub_ring)


def test_lock_search_rejects_a_falling_band(monkeypatch, tmp_path):
    def sweep(band, points, folder, start="running", guesses=None):
        return [ring.Point(v, 4.0 - (v - 0.37), 0.7, 99.0, 99.0, 0.33) for v in points]

    monkeypatch.setattr(jitter.ring, "tune", lambda band, points, folder, guesses=None:
                        [tuning(band, v) for v in points])
    monkeypatch.setattr(jitter.ring, "sweep", sweep)
    with pytest.raises(measure.MeasureError):
        jitter.lock_search(tmp_path)


def test_widened_sweep_keeps_output_and_source():
    text = "* deck\nnoise v(sense) vctrl dec 10 100k 100meg\n.end\n"
    assert "noise v(sense) vctrl dec 20 10k 1g\n" in jitter.widened(text)
    for bad in ("* deck\n.end\n", "noise v(a) v1 dec 10 1 2\nnoise v(b) v1 dec 10 1 2\n",
                "noise v(a) v1\n"):
        with pytest.raises(spice.SimulationError):
            jitter.widened(bad)


def test_timing_share_of_a_first_order_loop():
    # H = 1 / (1 + s / wc) with wc = 2 pi 2 MHz; a white sequence of 100 fs at 4 GHz and 4 ns
    # is 2 (2 pi 100f / 250p)^2 4n rad^2/Hz, and |H|^2 integrates to fc (atan(f2/fc) - atan(f1/fc))
    loop = loopgain.Loop(kss=1.0, kvco=2 * math.pi * 2e6 / 1e3, r=1e3, c1=1.0, c2=0.0,
                         tref=4e-9, delay=0.0)
    density = 2 * (2 * math.pi * 100e-15 / 250e-12) ** 2 * 4e-9
    area = density * 2e6 * (math.atan(125e6 / 2e6) - math.atan(100e3 / 2e6))
    expected = math.sqrt(area) / (2 * math.pi * 4e9)
    assert jitter.timing_share(loop, noise.grid(), 100e-15) == pytest.approx(expected, rel=2e-3)


def test_spectra_are_written_a_file_a_source(tmp_path):
    offsets = noise.grid()
    unshaped = {name: np.full_like(offsets, k + 1.0) for k, (name, _, _) in
                enumerate(jitter.SOURCES)}
    shaped = {name: values / 2 for name, values in unshaped.items()}
    jitter.write_spectra(tmp_path, offsets, unshaped, shaped)
    for k, (name, _, _) in enumerate(jitter.SOURCES):
        with open(tmp_path / f"spectrum_{name}.csv") as file:
            rows = list(csv.reader(file))
        assert rows[0] == ["offset_hz", "unshaped_rad2_per_hz", "shaped_rad2_per_hz"]
        assert float(rows[1][0]) == pytest.approx(100e3)
        assert float(rows[-1][0]) == pytest.approx(125e6)
        assert float(rows[1][1]) == pytest.approx(k + 1.0)
        assert float(rows[1][2]) == pytest.approx((k + 1.0) / 2)
        assert 100 < len(rows) < 200
