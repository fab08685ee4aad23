import numpy as np
import pytest

from yoring.characterise import interpolation
from yoring.characterise.interpolation import InterpolationError, bilinear

from conftest import ROOT

SLEWS = [0.02, 0.1, 0.4, 1.2]
LOADS = [0.001, 0.01, 0.1]


def table(function):
    return [[function(x, y) for y in LOADS] for x in SLEWS]


def test_a_bilinear_function_comes_back_exactly():
    # 2x + 3y + 5xy is linear in each index, so interpolation between points is exact
    values = table(lambda x, y: 2 * x + 3 * y + 5 * x * y)
    for x, y in ((0.3, 0.033), (0.02, 0.001), (1.2, 0.1), (0.1, 0.05)):
        assert bilinear(SLEWS, LOADS, values, x, y) == pytest.approx(2 * x + 3 * y + 5 * x * y)


def test_by_hand_between_four_points():
    values = [[1.0, 2.0], [3.0, 5.0]]
    # a quarter of the way in x and half in y: 0.75*0.5*1 + 0.25*0.5*3 + 0.75*0.5*2 + 0.25*0.5*5
    assert bilinear([0, 4], [0, 2], values, 1.0, 1.0) == pytest.approx(2.125)


@pytest.mark.parametrize("first, second", [(1.0, 9.0), (9.0, 1.0)])
def test_unequal_neighbours_in_both_orders(first, second):
    assert bilinear([0, 1], [0, 1], [[first, first], [second, second]], 0.25, 0.5) == pytest.approx(
        first + 0.25 * (second - first))


@pytest.mark.parametrize("x, y", [(0.019, 0.01), (1.21, 0.01), (0.1, 0.0009), (0.1, 0.11)])
def test_a_point_outside_the_table_is_refused(x, y):
    with pytest.raises(InterpolationError, match="outside"):
        bilinear(SLEWS, LOADS, table(lambda a, b: a + b), x, y)


@pytest.mark.parametrize("index_1, index_2, values, match", [
    ([0.1, 0.02], [0.001, 0.1], [[1, 2], [3, 4]], "increase"),
    ([0.02, 0.1], [0.001, 0.1], [[1, 2, 3], [3, 4, 5]], "does not fit"),
    ([0.02], [0.001, 0.1], [[1, 2]], "does not fit"),
])
def test_garbled_tables(index_1, index_2, values, match):
    with pytest.raises(InterpolationError, match=match):
        bilinear(index_1, index_2, values, 0.05, 0.01)


def test_a_library_without_the_cell_or_process(tmp_path):
    with pytest.raises(InterpolationError, match="no cell dly_nvc_1"):
        interpolation.compare(ROOT / "tests/fixtures/sg13g2_stdcell_typ_1p20V_25C_excerpt.lib", "dly_nvc_1",
                              None, [], tmp_path, None)
