import pytest

from yoring.views import netlist
from yoring.views.netlist import NetlistError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_gate_areas_by_hand():
    cell = netlist.subckt(CASES / "antenna_ng2.spice", "dly_inv2_1")
    areas = netlist.gate_areas(cell)
    # w is the total over the fingers, so ng does not multiply; m does
    assert areas["A"] == pytest.approx(0.60 * 0.26 + 1.40 * 0.26)
    assert areas["mid"] == pytest.approx(2 * 0.74 * 0.13 + 1.12 * 0.13)


def test_continuation_line_joins_its_instance():
    cell = netlist.subckt(CASES / "antenna_ng2.spice", "dly_inv2_1")
    xp1 = [i for i in cell.instances if i.name == "xp1"][0]
    assert xp1.nets == ["mid", "A", "VDD", "VDD"] and xp1.model == "sg13_lv_pmos"
    assert xp1.params == {"w": "1.40u", "l": "0.26u", "ng": "2", "m": "1"}


def test_ports_over_a_continuation_line():
    assert netlist.subckt(CASES / "continued_ports.spice", "dly_inv2_1").ports == ["A", "X", "VDD", "VSS"]


@pytest.mark.parametrize("text, number", [("0.5u", 0.5e-6), ("130.00n", 130e-9), ("1e-6", 1e-6), ("2", 2.0),
                                          ("1.5meg", 1.5e6), ("3fF", 3e-15)])
def test_values(text, number):
    assert netlist.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "u", "0.5.5u", "w"])
def test_garbled_values(text):
    with pytest.raises(NetlistError, match="not a number"):
        netlist.value(text)


@pytest.mark.parametrize("text, match", [
    (".subckt c A VSS\nxn1 A A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n", "has no .ends"),
    (".ends c\n", ".ends with no .subckt"),
    ("+ w=1u\n", "continuation with no line before it"),
    (".subckt a A\n.subckt b B\n.ends\n", ".subckt inside .subckt"),
])
def test_malformed_netlists(text, match):
    with pytest.raises(NetlistError, match=match):
        netlist.parse(text)


def test_device_without_a_size():
    cell = netlist.parse(".subckt c A VSS\nxn1 A A VSS VSS sg13_lv_nmos l=0.13u\n.ends\n")["c"]
    with pytest.raises(NetlistError, match="xn1 has no w"):
        netlist.gate_areas(cell)


def test_missing_file_and_subckt(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.read(tmp_path / "none.spice")
    with pytest.raises(NetlistError, match="has no .subckt other"):
        netlist.subckt(CASES / "antenna_ng2.spice", "other")
