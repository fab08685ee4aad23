import pytest

from yoring.study import leftout
from yoring.study.leftout import LeftOutError

VDD = 1.2


def result(sense="positive_unate"):
    table = [[0.004, 0.005], [0.006, 0.007]]
    return {"index": {"slew_ns": [0.02, 1.2], "load_pf": [0.001, 0.1]},
            "cells": {"dly_a": {"arcs": [{"sense": sense, "rise_power": table, "fall_power": [[0.008, 0], [0, 0]],
                                          "rise_settle_ns": [[0.6, 1], [1, 1]],
                                          "fall_settle_ns": [[0.7, 1], [1, 1]]}]}}}


def test_smallest_point_of_the_characterised_tables():
    slew, load, edges = leftout.smallest_point(result(), "dly_a", "tt.json")
    assert (slew, load) == (0.02, 0.001)
    assert edges == {"rise": (0.004, 0.6), "fall": (0.008, 0.7)}


@pytest.mark.parametrize("garble, message", [
    (lambda r: r["cells"].pop("dly_a"), "'dly_a'"),
    (lambda r: r["cells"]["dly_a"]["arcs"][0].pop("fall_settle_ns"), "'fall_settle_ns'"),
    (lambda r: r["cells"]["dly_a"]["arcs"][0].update(rise_power=[]), "list index"),
    (lambda r: r["cells"]["dly_a"]["arcs"][0].update(rise_power=[["x"]]), "could not convert"),
])
def test_garbled_results_are_refused(garble, message):
    data = result()
    garble(data)
    with pytest.raises(LeftOutError, match=message):
        leftout.smallest_point(data, "dly_a", "tt.json")


def test_an_inverting_cell_is_refused():
    with pytest.raises(LeftOutError, match="negative_unate"):
        leftout.smallest_point(result("negative_unate"), "dly_a", "tt.json")


# 5 fC inside the window is 6 fJ; where X rises the load's 1.44 fJ comes off. The plain run's
# energy lies above or below the characterised one by just under or just over 3 % of it.
@pytest.mark.parametrize("edge, characterised, ok", [
    ("fall", 0.006 / 1.0299, True), ("fall", 0.006 / 1.0301, False),
    ("fall", 0.006 / 0.9701, True), ("fall", 0.006 / 0.9699, False),
    ("rise", 0.00456 / 1.0299, True), ("rise", 0.00456 / 1.0301, False),
])
def test_window_energy_just_inside_and_just_past_the_agreement(edge, characterised, ok):
    if ok:
        found = leftout.compare(edge, characterised, 5e-15, VDD, 0.001, "here")
        assert found == pytest.approx(0.006 if edge == "fall" else 0.00456)
    else:
        with pytest.raises(LeftOutError, match="inside the window"):
            leftout.compare(edge, characterised, 5e-15, VDD, 0.001, "here")
