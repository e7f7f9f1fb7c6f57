import shutil
from pathlib import Path

import pytest

from major import margins

CASE = Path(__file__).resolve().parent / "cases" / "margins"
CONFIG = CASE / "signoff" / "case.toml"
RUN = CASE / "run"


def entries():
    return margins.table(margins.read_values(RUN / "spec" / "values.csv"), margins.limits(CONFIG))


def by_place(found):
    return {(entry["row"], entry["corner"], entry["settings"]): entry for entry in found}


def test_limits_follow_the_include():
    rows = margins.limits(CONFIG)
    assert rows["swing"] == (90.0, None, False)
    assert rows["spur"] == (None, -35.0, False)
    assert rows["bandwidth"] == (2.0, 10.0, False)
    assert rows["jitter_stretch"] == (None, 4.0, True)


def test_margin_against_each_kind_of_limit():
    assert margins.margin(-45.0, None, -35.0) == pytest.approx(10.0)
    assert margins.margin(95.0, 90.0, None) == pytest.approx(5.0)
    assert margins.margin(8.0, 2.0, 10.0) == pytest.approx(2.0)
    assert margins.margin(3.0, 2.0, 10.0) == pytest.approx(1.0)
    assert margins.margin(-30.0, None, -35.0) == pytest.approx(-5.0)
    with pytest.raises(margins.MarginError):
        margins.margin(float("nan"), None, 1.0)


def test_pairs_each_place_in_either_order():
    found = by_place(entries())
    assert len(found) == 7
    spur_tt, spur_ss = found["spur", "tt", ""], found["spur", "ss", ""]
    assert (spur_tt["margin_first"], spur_tt["margin_second"]) == pytest.approx((10.0, 6.0))
    assert spur_tt["change"] == pytest.approx(-4.0)
    # ss lists wire 2 ahead of wire 1
    assert (spur_ss["first"], spur_ss["second"]) == (-40.0, -38.0)
    assert (spur_ss["margin_first"], spur_ss["margin_second"]) == pytest.approx((5.0, 3.0))
    assert not spur_tt["halved"] and not spur_ss["halved"]


def test_halved_margins_in_both_directions():
    found = by_place(entries())
    cold, hot = found["swing", "ss", "temp=-40"], found["swing", "ss", "temp=125"]
    assert (cold["margin_first"], cold["margin_second"], cold["halved"]) == \
        pytest.approx((5.0, 1.0, True))
    assert (hot["margin_first"], hot["margin_second"], hot["halved"]) == \
        pytest.approx((2.0, 6.0, False))
    assert found["bandwidth", "ss", ""]["halved"]
    assert not found["bandwidth", "ff", ""]["halved"]
    assert found["bandwidth", "ff", ""]["change"] == pytest.approx(1.0)
    assert found["jitter_stretch", "tt", ""]["margin_second"] == pytest.approx(-0.5)


def test_rows_without_wire_are_left_out():
    assert all(entry["row"] != "logic_reset" for entry in entries())


def test_render_names_the_run_and_the_halved_rows():
    text = margins.render(entries(), "build/signoff/major", "abc1234", "OPEN")
    assert "at commit abc1234 (verdict OPEN)" in text
    assert "| spur | tt | at most -35 | -45 | 10 | -41 | 6 | -4 | dBc |" in text
    assert "| jitter_stretch (stretch) |" in text
    assert "- swing (ss temp=-40):" in text
    assert "- bandwidth (ss):" in text
    assert "- spur" not in text
    assert margins.missing_reasons(entries()) == ["bandwidth", "jitter_stretch", "swing"]


def test_main_writes_the_page(tmp_path):
    output = tmp_path / "margins.md"
    assert margins.main([str(RUN), str(CONFIG), str(output)]) == 0
    assert output.read_text().startswith("# Margins at doubled wire loads")


def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


@pytest.mark.parametrize("line, message", [
    ("spur,tt wire=1,lots,dBc,schematic", "reads"),
    ("nokit_row,tt wire=1,1.0,,schematic", "not in the configuration"),
    ("spur,wire=1,1.0,dBc,schematic", "names no corner"),
    ("spur,tt wire=one,1.0,dBc,schematic", "has wire"),
    ("spur,tt wire=1,-44.0,dBc,schematic", "two values"),
])
def test_garbled_values_fail(tmp_path, line, message):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(margins.MarginError, match=message):
        margins.table(margins.read_values(path), margins.limits(CONFIG))


def test_a_lone_wire_setting_reads_not_run(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text() + "spur,ff wire=2,-50.0,dBc,schematic\n")
    found = by_place(margins.table(margins.read_values(path), margins.limits(CONFIG)))
    lone = found["spur", "ff", ""]
    assert (lone["first"], lone["margin_first"], lone["change"], lone["halved"]) == \
        (None, None, None, False)
    assert lone["margin_second"] == pytest.approx(15.0)
    text = margins.render(list(found.values()), "run", "abc1234", "OPEN")
    assert "| spur | ff | at most -35 | not run | not run | -50 | 15 | not run | dBc |" in text


def test_a_third_wire_setting_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text() + "spur,tt wire=3,-40.0,dBc,schematic\n")
    with pytest.raises(margins.MarginError, match="other than 1 and 2"):
        margins.table(margins.read_values(path), margins.limits(CONFIG))


def test_missing_or_empty_inputs_fail(tmp_path):
    folder = copy(tmp_path)
    (folder / "report.json").unlink()
    assert margins.main([str(folder), str(CONFIG), str(tmp_path / "out.md")]) == 1
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(margins.MarginError, match="holds no value"):
        margins.read_values(folder / "spec" / "values.csv")
    (folder / "spec" / "values.csv").write_text("name,place\nspur,tt\n")
    with pytest.raises(margins.MarginError, match="lacks the columns"):
        margins.read_values(folder / "spec" / "values.csv")
    with pytest.raises(margins.MarginError, match="missing"):
        margins.read_values(tmp_path / "nothing.csv")
