import json

import numpy as np
import pytest

from major import speed

VDD = speed.VDD


def square(t, frequency, delay=0.0):
    return np.where(np.sin(2 * np.pi * frequency * (t - delay)) >= 0, VDD, 0.0)


def pulses(t, starts, widths):
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        v[(t >= start) & (t < start + width)] = VDD
    return v


def test_ring_frequency_on_every_line():
    t = np.arange(0, 5e-9, 0.5e-12)
    table = {"time": t, "v(ph0)": square(t, 3.868e9), "v(ph4)": square(t, 3.868e9, 0.1e-9),
             "v(tap0)": square(t, 3.868e9, 0.05e-9)}
    assert speed.ring_figure(table) == pytest.approx(3.868, rel=1e-3)
    assert speed.check_ring(table)["value"] == pytest.approx(3.868, rel=1e-3)

    # a line at half the rate is no common frequency
    table["v(tap0)"] = square(t, 3.868e9 / 2)
    assert np.isnan(speed.ring_figure(table))
    with pytest.raises(speed.SpeedError, match="ring runs at"):
        speed.check_ring(table)


def test_ring_at_twice_the_frequency_fails():
    t = np.arange(0, 5e-9, 0.25e-12)
    table = {"time": t, **{name: square(t, 2 * 3.868e9) for name in ("v(ph0)", "v(ph4)", "v(tap0)")}}
    with pytest.raises(speed.SpeedError):
        speed.check_ring(table)


def pfd_table(zone_up, zone_dn, leads):
    """ref and fbk edges 2.1 ns apart with the given leads (positive: ref first); the leading
    output passes a pulse of lead less its zone once the lead exceeds the zone by 20 ps."""
    t = np.arange(0, 2.1e-9 * (len(leads) + 1), 0.5e-12)
    ref, fbk, up, dn = [], [], [], []
    for k, lead in enumerate(leads):
        start = 1e-9 + 2.1e-9 * k
        ref.append(start + max(-lead, 0.0))
        fbk.append(start + max(lead, 0.0))
        zone = zone_up if lead > 0 else zone_dn
        if abs(lead) > zone + 20e-12:
            (up if lead > 0 else dn).append((start, abs(lead) - zone))
        # a short reset pulse on the lagging output
        (dn if lead > 0 else up).append((start + abs(lead), 30e-12))
    return {"time": t, "v(ref)": pulses(t, ref, [1e-9] * len(ref)),
            "v(fbk)": pulses(t, fbk, [1e-9] * len(fbk)),
            "v(up)": pulses(t, *zip(*up)), "v(dn)": pulses(t, *zip(*dn))}


def test_pfd_dead_zone_offsets_each_way():
    leads = [100e-12, -100e-12, 400e-12, -400e-12, 600e-12, -600e-12]
    zones, loud = speed.pfd_figure(pfd_table(280e-12, 300e-12, leads))
    assert zones == pytest.approx([280, 300], abs=2.5)
    assert loud == 4
    zones, _ = speed.pfd_figure(pfd_table(300e-12, 280e-12, leads))
    assert zones == pytest.approx([300, 280], abs=2.5)


def test_pfd_with_no_pulse_fails():
    with pytest.raises(speed.SpeedError, match="passes no pulse"):
        speed.pfd_figure(pfd_table(280e-12, 700e-12, [400e-12, -400e-12]))


def test_pfd_check_counts_and_tolerance():
    leads = np.ravel([[x, -x] for x in np.arange(350e-12, 851e-12, 31.25e-12)])
    frozen = np.array(speed.PFD_ZONE_PS) * 1e-12
    assert speed.check_pfd(pfd_table(*frozen, leads))["value"] == \
        pytest.approx(speed.PFD_ZONE_PS, abs=1)
    with pytest.raises(speed.SpeedError, match="up dead-zone offset"):
        speed.check_pfd(pfd_table(frozen[0] + 4e-12, frozen[1], leads))
    with pytest.raises(speed.SpeedError, match="cycles passed a pulse"):
        speed.check_pfd(pfd_table(*frozen, leads[:-2]))


def test_settle_last_error_has_the_ring_late_positive():
    t = np.arange(0, 10.5 / 250e6, 1e-12)
    ref = square(t, 250e6, 1e-9)
    late = square(t, 4e9, 1e-9 + 3e-12)
    table = {"time": t, "v(ref)": ref, "v(ph0)": late}
    error, edges = speed.settle_figure(table)
    assert error == pytest.approx(3.0, abs=1.1)
    assert edges == 11
    table["v(ph0)"] = square(t, 4e9, 1e-9 - 3e-12)
    assert speed.settle_figure(table)[0] == pytest.approx(-3.0, abs=1.1)


def test_main_writes_the_file_only_when_every_deck_passes(tmp_path, monkeypatch, capsys):
    def fake(name, folder):
        return dict(figure="x", value=1.0, frozen=1.0, cpu_s=10.0 + len(name), wall_s=1.0)

    monkeypatch.setattr(speed, "run_deck", fake)
    assert speed.main([str(tmp_path), "--jobs", "1"]) == 0
    written = json.loads((tmp_path / speed.FILE).read_text())
    assert {name: deck["cpu_s"] for name, deck in written["decks"].items()} == \
        {"ring": 14.0, "settle": 16.0, "pfd": 13.0}

    def failing(name, folder):
        if name == "pfd":
            raise speed.SpeedError("no end marker")
        return fake(name, folder)

    monkeypatch.setattr(speed, "run_deck", failing)
    assert speed.main([str(tmp_path), "--jobs", "1"]) == 1
    assert not (tmp_path / speed.FILE).exists()
    assert "pfd: no end marker" in capsys.readouterr().err


def test_every_deck_and_circuit_says_it_is_frozen():
    for deck, _, _ in speed.DECKS.values():
        assert (speed.FOLDER / deck).exists()
    for path in speed.FOLDER.glob("*.sp"):
        head = "\n".join(path.read_text().splitlines()[:4])
        assert "frozen" in head and "d73595c" in head, path.name


def test_a_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(speed.spice, "KIT", tmp_path / "none")
    with pytest.raises(speed.SpeedError, match="models or OSDI are missing"):
        speed.prepare(tmp_path / "run")
    name, result, error = speed._worker(("ring", tmp_path))
    assert result is None and "missing" in error
