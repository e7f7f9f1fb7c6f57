import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import jitter_ring  # noqa: E402
from major import measure, ring, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RING = (spice.ROOT / "ip" / "ring.sp").read_text()


def test_stage_devices_of_n0():
    devices = jitter_ring.stage_devices(RING)
    groups = {device.name: device.group for device in devices}
    assert groups == {"Nmp0": "pull-up", "Nmn0": "pull-down", "Nlp0": "pull-up",
                      "Nln0": "pull-down", "Ns00": "band switches", "Ns01": "band switches",
                      "Ns02": "band switches"}
    pull_down = next(device for device in devices if device.name == "Nmn0")
    assert (pull_down.drain, pull_down.gate, pull_down.source) == ("n0", "n3", "vbot")
    switch = next(device for device in devices if device.name == "Ns02")
    assert switch.held == "n0" and switch.drain == "x02"
    assert sorted(c[0] for c in switch.network) == ["Cb02", "Cw_x02"]


def test_a_stage_without_switches_fails():
    text = "\n".join(line for line in RING.splitlines() if not line.startswith("Ns0"))
    with pytest.raises(spice.SimulationError):
        jitter_ring.stage_devices(text)


def test_read_spectrum_squares_the_density():
    f, density = jitter_ring.read_spectrum(CASES / "stage_noise.txt")
    assert f[0] == 1e4
    assert density[-1] == pytest.approx(8.9615791791e-12 ** 2)
    with pytest.raises(measure.MeasureError):
        jitter_ring.read_spectrum(CASES / "stage_noise_garbled.txt")
    with pytest.raises(spice.SimulationError):
        jitter_ring.read_spectrum(CASES / "missing_noise.txt")


def test_kick_deck_adds_sources_and_table():
    deck = jitter_ring.kick_deck(ring.DECK.read_text(), [1e-9, 2e-9], [1e-15, 1e-15],
                                 [3e-9], [-2e-15], 4e-9, 4e-6, ["v(n0)", "v(xring.vbot)"])
    assert "ikick_node 0 n0 pwl(" in deck
    assert "ikick_footer 0 xring.vbot pwl(" in deck
    assert "wrdata ring.txt v(n0) v(xring.vbot)\n" in deck
    # 1 fC over a 0.5 ps rise, 1 ps top and 0.5 ps fall peaks at 0.667 mA
    assert "6.666667e-04" in deck and "-1.333333e-03" in deck
    with pytest.raises(spice.SimulationError):
        jitter_ring.kick_deck("* no trap option\n", [1e-9], [1e-15], [2e-9], [1e-15], 3e-9,
                              4e-6, ["v(n0)"])


def test_noise_deck_holds_every_device_at_every_point():
    devices = jitter_ring.stage_devices(RING)
    levels = dict(drain=0.5, gate=0.2, source=0.3, bulk=0.0)
    deck = jitter_ring.noise_deck(devices, [[levels] * len(devices)] * 2, 4e9, 15)
    assert deck.count("noise v(out") == 2 * len(devices)
    assert "wrdata noise_1_6.txt onoise_spectrum" in deck
    assert deck.count("lin 15 4.000000000e+09 6.000000000e+10") == 2 * 3
    assert "c4_Cb00 d4 x4 {5.6f*cfac}" in deck


def test_pwl_carries_the_charge():
    points = jitter_ring.pwl([1e-9], [2e-15])
    t = np.array([float(p.split()[0]) for p in points])
    i = np.array([float(p.split()[1]) for p in points])
    assert np.trapezoid(i, t) == pytest.approx(2e-15, rel=1e-6)


def write_sensitivity(folder, scale, level):
    folder.mkdir()
    phases = (np.arange(32) + 0.5) / 32
    footer = np.arange(20) / 160
    np.savez(folder / "sensitivity.npz", node_phase=phases,
             node_h=scale * 1e13 * (0.3 + np.cos(2 * np.pi * phases)),
             weights=np.full(32, 1 / 32), footer_phase=footer,
             footer_h=scale * np.full(20, -1.5e13), offsets=np.array([1e5, 1e6, 1e7]),
             sphi=np.array([1e-6, level, 1e-10]))


def test_halved_kick_compares_two_runs(tmp_path):
    write_sensitivity(tmp_path / "full", 1.0, 2e-9)
    write_sensitivity(tmp_path / "half", 1.01, 2e-9 * 1.01 ** 2)
    change = jitter_ring.halved_kick(tmp_path / "full", tmp_path / "half")
    assert change["pointwise"] == pytest.approx(0.01)
    assert change["rms"] == pytest.approx(0.01)
    assert change["mean"] == pytest.approx(0.01)
    assert change["footer"] == pytest.approx(0.01)
    assert change["level"] == pytest.approx(20 * np.log10(1.01))
    with pytest.raises(OSError):
        jitter_ring.halved_kick(tmp_path / "full", tmp_path / "none")
