import pytest

from major import loopfilter, spice


def write(tmp_path, body):
    netlist = tmp_path / "filter.sp"
    netlist.write_text(".subckt loop_filter vctrl preset vmid vdd vss\n" + body + ".ends\n")
    return netlist


def test_the_filter_netlist_reads_as_built():
    r, c1, c2 = loopfilter.passives()
    assert r == pytest.approx(12e3)
    assert c1 == pytest.approx(20e-12)
    assert c2 == pytest.approx(0.2e-12)


def test_units_and_order(tmp_path):
    netlist = write(tmp_path, "c2 vctrl vss {1.5n*cfac}\n"
                              "R1 vctrl vc1 {0.5meg*rfac} $ zero\n"
                              "C1 vc1 vss {300f*cfac}\n"
                              "Cw_vctrl vctrl vss {0.15f*wire}\n")
    r, c1, c2 = loopfilter.passives(netlist)
    assert r == pytest.approx(0.5e6)
    assert c1 == pytest.approx(300e-15)
    assert c2 == pytest.approx(1.5e-9)


@pytest.mark.parametrize("body", [
    "",
    "R1 vctrl vc1 {12k*rfac}\nC1 vc1 vss {20p*cfac}\n",
    "R1 vctrl vc1 {12k*cfac}\nC1 vc1 vss {20p*cfac}\nC2 vctrl vss {0.2p*cfac}\n",
    "R1 vctrl vc1 {12k*rfac}\nC1 vc1 vss {20p*cfac}\nC1 vc1 vss {20p*cfac}\nC2 vctrl vss {0.2p*cfac}\n",
    "R1 vctrl vc1 12k\nC1 vc1 vss {20p*cfac}\nC2 vctrl vss {0.2p*cfac}\n",
    "R1 vctrl vc1 {12x*rfac}\nC1 vc1 vss {20p*cfac}\nC2 vctrl vss {0.2p*cfac}\n",
])
def test_a_garbled_filter_fails(tmp_path, body):
    with pytest.raises(spice.SimulationError):
        loopfilter.passives(write(tmp_path, body))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        loopfilter.passives(tmp_path / "none.sp")
