import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias  # noqa: E402
import logic as logic_bench  # noqa: E402
from major import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SHARE = [f"@n.x2.{name}[ids]" for name in bias.SHARE_DEVICES]


# preset length from the sequencer

def test_preset_cycles_known():
    assert bias.preset_cycles(CASES / "sequencer_preset.sv") == 96


def test_preset_cycles_match_logic_bench():
    assert bias.preset_cycles() == logic_bench.PRESET_SETTLE


@pytest.mark.parametrize("name", ["sequencer_no_preset.sv", "sequencer_two_presets.sv",
                                  "sequencer_missing.sv"])
def test_preset_cycles_bad(name):
    with pytest.raises(spice.SimulationError):
        bias.preset_cycles(CASES / name)


# share error at the search start

def test_share_error_known():
    time = np.array([0.0, 1e-7, 2e-7, 3e-7])
    share = np.array([0.0, 0.5e-3, 0.9e-3, 1.0e-3])
    assert bias.share_error(time, share, 1.0e-3, 1.5e-7) == pytest.approx(-30.0)
    assert bias.share_error(time, share, 0.5e-3, 3e-7) == pytest.approx(100.0)


def test_share_error_sign():
    time = np.array([0.0, 1e-7])
    assert bias.share_error(time, np.array([1.02e-3, 1.02e-3]), 1e-3, 5e-8) == pytest.approx(2.0)
    assert bias.share_error(time, np.array([0.98e-3, 0.98e-3]), 1e-3, 5e-8) == pytest.approx(-2.0)


@pytest.mark.parametrize("time, share, end, instant", [
    ([0.0, 1e-7], [1e-3, 1e-3], 1e-3, 2e-7),
    ([0.0, 1e-7], [1e-3], 1e-3, 5e-8),
    ([0.0, 2e-7, 1e-7], [1e-3, 1e-3, 1e-3], 1e-3, 5e-8),
    ([0.0, 1e-7], [1e-3, np.nan], 1e-3, 5e-8),
    ([0.0, 1e-7], [1e-3, 1e-3], 0.0, 5e-8),
    ([0.0, 1e-7], [1e-3, 1e-3], np.nan, 5e-8),
    ([0.0], [1e-3], 1e-3, 0.0),
])
def test_share_error_bad(time, share, end, instant):
    with pytest.raises(spice.SimulationError):
        bias.share_error(time, share, end, instant)


def test_share_end_known():
    log = (CASES / "share_op_good.txt").read_text()
    assert bias.share_end(log, SHARE) == pytest.approx(1.22e-3)


@pytest.mark.parametrize("name", ["share_op_missing.txt", "share_op_garbled.txt"])
def test_share_end_bad(name):
    with pytest.raises(spice.SimulationError):
        bias.share_end((CASES / name).read_text(), SHARE)


# the start-up run at tt with the bypass opened after 16 cycles fails the 1% row

def test_early_bypass_release_fails(tmp_path, monkeypatch):
    for name in list(spice.os.environ):
        if name.startswith(("SIGNOFF_", "MAJOR_")):
            monkeypatch.delenv(name)
    monkeypatch.setenv("MAJOR_CORNER", "tt")
    header = Path(spice.header(tmp_path)).resolve()
    error, step = bias.start_share(header, tmp_path, bias.preset_cycles(), bypass_cycles=16)
    assert abs(error) > 1.0
    assert step == bias.MAX_STEP


# vmid load

def test_vmid_load_sums_the_filter_capacitors(tmp_path):
    netlist = tmp_path / "filter.sp"
    netlist.write_text(".subckt loop_filter vctrl preset vmid vdd vss\n"
                       "R1 vctrl vc1 {12k*rfac}\n"
                       "C1 vc1 vss {20p*cfac} $ zero\n"
                       "c2 vctrl vss {0.2p*cfac}\n"
                       "Cw_vctrl vctrl vss {0.15f*wire}\n.ends\n")
    assert bias.vmid_load(netlist) == "20.2p"


@pytest.mark.parametrize("lines", [
    "C1 vc1 vss {20p*cfac}\n",
    "R1 vctrl vc1 {12k*rfac}\nC1 vc1 vss {20p*cfac}\nC2 vctrl vss {0.2p*rfac}\n",
    "C1 vc1 vss {20p*cfac}\nC1 vc1 vss {20p*cfac}\nC2 vctrl vss {0.2p*cfac}\n",
])
def test_vmid_load_of_a_garbled_filter_fails(tmp_path, lines):
    netlist = tmp_path / "filter.sp"
    netlist.write_text(lines)
    with pytest.raises(spice.SimulationError):
        bias.vmid_load(netlist)
