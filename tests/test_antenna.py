import gdstk
import pytest

from conftest import ROOT
from yoring.block import antenna
from yoring.block.antenna import AntennaError
from yoring.layout.layers import LAYERS

CASES = ROOT / "tests" / "cases"


# reports

def test_clean_report_lists_its_rules():
    assert antenna.markers(CASES / "antenna_clean.lyrdb") == {"Ant.a": 0, "Ant.b_Metal1": 0}


def test_one_marker_is_counted_on_its_rule():
    assert antenna.markers(CASES / "antenna_one_marker.lyrdb") == {"Ant.a": 0, "Ant.b_Metal1": 1}


@pytest.mark.parametrize("case, message", [
    ("antenna_truncated.lyrdb", "can't be read"),
    ("antenna_no_rules.lyrdb", "holds no rule"),
    ("antenna_unlisted_rule.lyrdb", "does not list"),
    ("lef_no_core.lef", "can't be read"),
    ("none.lyrdb", "no report"),
])
def test_unreadable_report_fails(case, message):
    with pytest.raises(AntennaError, match=message):
        antenna.markers(CASES / case)


# runs of the kit's deck

def gate_with_plate(path, side):
    """A 0.15/0.13 gate whose poly reaches a square Metal1 plate of the given side through one contact."""
    library = gdstk.Library()
    cell = library.new_cell("top")
    for layer, x0, y0, x1, y1 in (("Activ", 0, 0, 0.5, 0.15), ("nSD", -0.1, -0.1, 0.6, 0.25),
                                  ("GatPoly", 0.185, -0.18, 0.315, 0.6), ("Cont", 0.17, 0.42, 0.33, 0.58),
                                  ("Metal1", 0.12, 0.37, 0.12 + side, 0.37 + side)):
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


# Ant.b allows 200 times the gate's 0.0195 um2 of metal, so 3.9 um2
@pytest.mark.parametrize("side, broken", [(1.95, set()),
                                          (2.0, {"Ant.b_Metal1", "Ant.b_Metal2", "Ant.b_Metal3", "Ant.b_Metal4",
                                                 "Ant.b_Metal5", "Ant.b_TopMetal1", "Ant.b_TopMetal2"})])
def test_metal_plate_either_side_of_the_ratio(tmp_path, pdk_root, side, broken):
    found = antenna.run(gate_with_plate(tmp_path / "plate.gds", side), "top", tmp_path / "run")
    assert {rule for rule, count in found.items() if count} == broken
    assert "Ant.a" in found and len(found) > 20


def test_cli_fails_on_a_marker(tmp_path, pdk_root, capsys):
    gds = gate_with_plate(tmp_path / "plate.gds", 2.0)
    assert antenna.main(["--gds", str(gds), "--top", "top", "--out", str(tmp_path / "run")]) == 1
    assert "1 markers of Ant.b_Metal1" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AntennaError, match="no layout"):
        antenna.run(tmp_path / "none.gds", "top", tmp_path / "run")


def test_wrong_kit_name_fails(tmp_path, pdk_root):
    gds = gate_with_plate(tmp_path / "plate.gds", 1.0)
    with pytest.raises(AntennaError, match="nokit"):
        antenna.run(gds, "top", tmp_path / "run", kit_name="nokit")


def test_run_that_writes_no_report_fails(tmp_path, pdk_root):
    gds = gate_with_plate(tmp_path / "plate.gds", 1.0)
    with pytest.raises(AntennaError, match="wrote 0 reports"):
        antenna.run(gds, "top", tmp_path / "run", python="false")
