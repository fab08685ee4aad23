import json

import pytest

from yoring.block import chain
from yoring.block.chain import ChainError
from yoring.characterise import liberty

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_the_path_is_read_pin_by_pin():
    rows = chain.path_rows((CASES / "chain_report.txt").read_text())
    assert rows[0][5] == "IN" and rows[-1][5] == "OUT" and len(rows) == 14
    assert rows[2] == (0.0017, 0.03373, 0.15067, 0.15078, "^", "dly_inv2_1_0/X", "dly_inv2_1")
    assert rows[-1][3] == pytest.approx(0.60264)


@pytest.mark.parametrize("text", ["", "Startpoint: IN\nEndpoint: OUT\n", "   0.005  0.1  0.0  0.0 ^ IN (in)\n"])
def test_a_report_without_a_path_is_refused(text):
    with pytest.raises(ChainError, match="no data path"):
        chain.path_rows(text)


def small_tables():
    data = json.loads((CASES / "char_small.json").read_text())
    return liberty.cells(liberty.parse(liberty.write_liberty(data)))


@pytest.mark.parametrize("edge, key", [("^", "cell_rise"), ("v", "cell_fall")])
def test_hand_sum_by_hand(edge, key):
    # one dly_inv2_1 at the table's corner points, 10 ps of wire before and after it
    rows = [(0.005, 0.02, 0.0, 0.0, edge, "IN", "in"),
            (None, 0.02, 0.01, 0.01, edge, "u0/A", "dly_inv2_1"),
            (0.001, 0.03, 0.5, 0.51, edge, "u0/X", "dly_inv2_1"),
            (None, 0.03, 0.01, 0.52, edge, "OUT", "out")]
    total, arcs = chain.hand_sum(rows, small_tables())
    table = {"cell_rise": 0.08, "cell_fall": 0.11}[key]
    assert total == pytest.approx(0.02 + table)
    assert arcs == [("u0", pytest.approx(table), 0.5)]


def test_a_cell_without_liberty_is_refused():
    rows = [(0.005, 0.02, 0.0, 0.0, "^", "IN", "in"), (None, 0.02, 0.0, 0.0, "^", "u0/A", "other"),
            (0.001, 0.03, 0.5, 0.5, "^", "u0/X", "other"), (None, 0.03, 0.0, 0.5, "^", "OUT", "out")]
    with pytest.raises(ChainError, match="no Liberty for other"):
        chain.hand_sum(rows, small_tables())


def test_missing_block(tmp_path, pdk_root):
    with pytest.raises(ChainError, match="does not exist"):
        chain.compare("tt", pdk_root, tmp_path)


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_sta_of_the_routed_block_against_the_hand_sum(corner, pdk_root):
    figures = chain.compare(corner, pdk_root)
    for edge in ("rise", "fall"):
        assert figures[edge]["hand_ns"] == pytest.approx(figures[edge]["sta_ns"], rel=0.01)

    # the two edges differ by more than twice that, so a swapped edge would show
    rise, fall = figures["rise"]["sta_ns"], figures["fall"]["sta_ns"]
    assert abs(rise - fall) > 0.02 * max(rise, fall)
