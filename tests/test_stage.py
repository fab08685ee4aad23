import importlib.util

import pytest

from yoring.layout import build, stage
from yoring.layout.devices import sg13_lv_nmos
from yoring.layout.drawing import Drawing
from yoring.layout.frame import SITE, frame
from yoring.layout.rules import rule
from yoring.layout.stage import Device
from yoring.views import lef

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
FINGER_N = stage.N_TOP - stage.N_BOTTOM_MIN
FINGER_P = stage.P_TOP_MAX - stage.P_BOTTOM


def dly_inv2_1():
    path = ROOT / "cells" / "dly_inv2_1" / "dly_inv2_1.py"
    spec = importlib.util.spec_from_file_location("dly_inv2_1", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_widest_fingers_fit_and_a_grid_step_more_does_not():
    stage.check_sizes(Device(FINGER_N, 0.13), Device(FINGER_P, 0.13))
    with pytest.raises(ValueError, match="n-device finger"):
        stage.check_sizes(Device(FINGER_N + 0.005, 0.13), Device(FINGER_P, 0.13))
    with pytest.raises(ValueError, match="p-device finger"):
        stage.check_sizes(Device(FINGER_N, 0.13), Device(FINGER_P + 0.005, 0.13))


def test_fingers_split_the_total_width():
    stage.check_sizes(Device(2 * FINGER_N, 0.13, 2), Device(2 * FINGER_P, 0.13, 2))
    with pytest.raises(ValueError, match="n-device finger"):
        stage.check_sizes(Device(2 * FINGER_N + 0.01, 0.13, 2), Device(1.0, 0.13, 2))
    with pytest.raises(ValueError, match="does not split"):
        stage.check_sizes(Device(0.305, 0.13, 2), Device(1.0, 0.13, 2))


def test_n_and_p_share_length_and_fingers():
    with pytest.raises(ValueError, match="must agree"):
        stage.check_sizes(Device(0.3, 0.13), Device(0.7, 0.26))
    with pytest.raises(ValueError, match="must agree"):
        stage.check_sizes(Device(0.6, 0.13, 2), Device(0.7, 0.13))


@pytest.mark.parametrize("l", [0.13, 0.26, 0.39, 0.52, 1.04])
def test_gate_contact_clears_the_drain_strap(l):
    gate = 1.0
    x = stage.contact_x(gate, l)
    metal_right = x + rule("Cnt.a") / 2 + rule("M1.c1")
    drain_left = gate + stage.gate_pitch(l) - stage.PIN_HALF
    assert drain_left - metal_right >= rule("M1.b") - 1e-9
    assert x + stage.PAD_HALF >= gate - l / 2
    assert x <= gate


def test_drawn_width_is_the_placed_one():
    cell = dly_inv2_1()
    sources, sites = stage.place([cell.FIRST, cell.SECOND])
    assert cell.build().width == pytest.approx(sites * SITE)


def test_output_must_sit_on_an_access_column():
    drawing = frame("t", 6)
    drawn = stage.inverter(drawing, 1.0, Device(0.5, 0.13), Device(1.0, 0.13))
    with pytest.raises(ValueError, match="off the access columns"):
        stage.output_pin(drawing, drawn, "X")


def test_input_needs_two_access_columns_to_its_left():
    drawing = frame("t", 6)
    drawn = stage.inverter(drawing, 0.4, Device(0.5, 0.13), Device(1.0, 0.13))
    with pytest.raises(ValueError, match="no two access columns"):
        stage.input_pin(drawing, drawn, "A")


def test_empty_chain():
    with pytest.raises(ValueError, match="at least one stage"):
        stage.place([])


def test_antenna_figures_by_hand(tmp_path):
    first = (Device(0.60, 0.26, 2), Device(1.40, 0.26, 2))
    second = (Device(1.48, 0.13, 2), Device(1.12, 0.13, 2))
    drawing = dly_inv2_1().build(first, second)
    gds = tmp_path / "dly_inv2_1.gds"
    drawing.write(str(gds))
    text = lef.lef(gds, "dly_inv2_1", ROOT / "cells/dly_inv2_1/dly_inv2_1.v", CASES / "antenna_ng2.spice")

    # gate area from the schematic: w times l, ng not counted again
    assert "ANTENNAGATEAREA 0.5200 LAYER Metal1 ;" in text

    # two fingers put X on the middle column, 2 * 0.19 wide between the gates,
    # over fingers of 0.74 (n) and 0.56 (p)
    assert "ANTENNADIFFAREA 0.4940 LAYER Metal1 ;" in text


def test_one_finger_drain_reaches_the_activ_edge(tmp_path):
    second = (Device(0.74, 0.13), Device(1.12, 0.13))
    drawing = dly_inv2_1().build(second=second)
    gds = tmp_path / "dly_inv2_1.gds"
    drawing.write(str(gds))
    text = lef.lef(gds, "dly_inv2_1")

    # Cnt.f + Cnt.a + Cnt.c = 0.34 from the gate to the end of the Activ
    assert f"ANTENNADIFFAREA {0.34 * (0.74 + 1.12):.4f} LAYER Metal1 ;" in text


def test_narrow_device_keeps_its_contacts_in_ears():
    drawing = Drawing("t")
    terminals = sg13_lv_nmos(drawing, 0.6, 1.0, 0.21, 0.13, ears="down")
    channel, *ears = drawing.on("Activ")
    assert channel[3] - channel[1] == pytest.approx(0.21)
    for ear, contact in zip(ears, drawing.on("Cont")):
        assert ear[3] == pytest.approx(channel[3])
        assert ear[3] - ear[1] == pytest.approx(rule("Cnt.a") + 2 * rule("Cnt.c"))
        assert contact[0] - ear[0] >= rule("Cnt.c") - 1e-9 and contact[1] - ear[1] >= rule("Cnt.c") - 1e-9
    gate = terminals.gate[0]
    assert gate[0] - ears[0][2] >= rule("Gat.d") - 1e-9


def test_wide_device_has_no_ears():
    drawing = Drawing("t")
    sg13_lv_nmos(drawing, 0.6, 1.0, rule("Cnt.a") + 2 * rule("Cnt.c"), 0.13)
    assert len(drawing.on("Activ")) == 1


def test_pitch_below_the_device_own_is_refused():
    with pytest.raises(ValueError, match="gate pitch"):
        sg13_lv_nmos(Drawing("t"), 0.6, 1.0, 0.21, 0.13, pitch=0.2)



def starved(w):
    stages = [(Device(w, 0.13), Device(w, 0.13), Device(0.5, 0.13))] * 2
    drawing = frame("t", stage.cell_sites(stages), bias=("VN",))
    drawn = stage.chain(drawing, stages, "A", "X")
    sources, _ = stage.place(stages)
    return stage.control_bus(drawing, drawn, stage.bus_contact_x(sources[1]), 0.84)


@pytest.mark.parametrize("w, ok", [(0.535, True), (0.54, False)])
def test_the_control_bus_clears_the_substrate_tie(w, ok):
    if ok:
        starved(w)
    else:
        with pytest.raises(ValueError, match="within Gat.d of the substrate tie"):
            starved(w)


def current_starved(n=0.70, control=0.20, p=0.75, added=Device(1.50, 0.13, 2)):
    return (Device(n, 0.13), Device(control, 0.13), Device(p, 0.13), added)


def draw_current_starved(stage_sizes, track_y=0.84):
    drawing = frame("t", 12, bias=("VN",))
    return stage.current_starved_inverter(drawing, 3.84, stage_sizes, stage.current_starved_p_bottom(stage_sizes),
                                          track_y)


def test_dly_cs_1_is_placed_on_nine_sites():
    cell = build.generator("dly_cs_1")
    outs, sites = stage.current_starved_place([cell.FIRST, cell.SECOND])
    assert sites == 9 and outs[-1] == pytest.approx(8 * SITE)
    assert cell.build().width == pytest.approx(sites * SITE)


@pytest.mark.parametrize("w, ok", [(0.955, True), (0.96, False)])
def test_current_starved_p_row_fits_under_the_implant_band(w, ok):
    if ok:
        stage.current_starved_p_bottom(current_starved(p=w))
    else:
        with pytest.raises(ValueError, match="p-row of 0.96 does not fit"):
            stage.current_starved_p_bottom(current_starved(p=w))


def test_current_starved_input_nmos_fits_below_the_gap():
    stage.check_current_starved(*current_starved(n=FINGER_N))
    with pytest.raises(ValueError, match="input NMOS"):
        stage.check_current_starved(*current_starved(n=FINGER_N + 0.005))


@pytest.mark.parametrize("w, ok", [(0.325, True), (0.33, False)])
def test_control_contact_clears_the_output_strap(w, ok):
    if ok:
        draw_current_starved(current_starved(control=w))
    else:
        with pytest.raises(ValueError, match="control device is too wide"):
            draw_current_starved(current_starved(control=w))


def test_node_via_keeps_clear_of_the_bias_track():
    drawing = frame("t", 12, bias=("VN",))
    drawn = draw_current_starved(current_starved())
    stage.node_via(drawing, drawn, 0.84)
    with pytest.raises(ValueError, match="within Mn.b of the bias track"):
        stage.node_via(drawing, drawn, 0.845)


def test_current_starved_refuses_a_single_added_finger():
    with pytest.raises(ValueError, match="two for the added PMOS"):
        stage.check_current_starved(*current_starved(added=Device(1.50, 0.13)))
    with pytest.raises(ValueError, match="l must agree"):
        stage.check_current_starved(Device(0.7, 0.13), Device(0.2, 0.13), Device(0.75, 0.26), Device(1.5, 0.13, 2))
    with pytest.raises(ValueError, match="at least one stage"):
        stage.current_starved_place([])


# np-starved stages and the trigger of dly_npvc_st_1

def dly_npvc_st_1():
    return build.generator("dly_npvc_st_1")


def np_stage(n=0.30, p=0.55):
    return stage.NpStage(Device(n, 0.13), Device(n, 0.13), Device(p, 0.13), Device(p, 0.13))


@pytest.mark.parametrize("p, match", [(0.635, None), (0.64, "VP landing at y = 2.835 comes within M1.b")])
def test_the_vp_landing_clears_the_first_drain_strap(p, match):
    if match is None:
        dly_npvc_st_1().build(pair=np_stage(p=p))
    else:
        with pytest.raises(ValueError, match=match):
            dly_npvc_st_1().build(pair=np_stage(p=p))


@pytest.mark.parametrize("p, ok", [(0.84, True), (0.845, False)])
def test_the_p_control_bus_clears_the_well_tie(p, ok):
    stages = [np_stage(p=p)] * 2
    drawing = frame("t", stage.cell_sites(stages), bias=("VN", "VP"))
    drawn = stage.chain(drawing, stages, "A", "X")
    sources, _ = stage.place(stages)
    if ok:
        stage.p_control_bus(drawing, drawn, stage.bus_contact_x(sources[1]), 2.94)
    else:
        with pytest.raises(ValueError, match="within Gat.d of the well tie"):
            stage.p_control_bus(drawing, drawn, stage.bus_contact_x(sources[1]), 2.94)


def test_an_np_stage_keeps_each_control_as_wide_as_its_input():
    with pytest.raises(ValueError, match="the w of the input device"):
        stage.NpStage(Device(0.30, 0.13), Device(0.35, 0.13), Device(0.55, 0.13), Device(0.55, 0.13)).check()
    with pytest.raises(ValueError, match="their l must agree"):
        stage.NpStage(Device(0.30, 0.13), Device(0.30, 0.26), Device(0.55, 0.13), Device(0.55, 0.13)).check()


def test_dly_npvc_st_1_is_placed_on_sixteen_sites_with_x_on_a_column():
    drawing = dly_npvc_st_1().build()
    assert drawing.width == pytest.approx(16 * SITE)
    x = [box for layer, box in drawing.rects if layer == "Metal1.pin"]
    assert any(abs((box[0] + box[2]) / 2 - 15 * SITE) < 1e-6 for box in x)


def test_the_trigger_refuses_a_device_narrower_than_its_contacts():
    from yoring.layout.schmitt import Schmitt
    sizes = dly_npvc_st_1().TRIGGER
    narrow = Schmitt(sizes.n, sizes.p, Device(0.29, 0.13), Device(0.29, 0.13), sizes.out_n, sizes.out_p)
    with pytest.raises(ValueError, match="narrower than its contacts"):
        narrow.check()


def test_the_trigger_input_is_labelled_and_no_pin():
    drawing = dly_npvc_st_1().build()
    labels = [(layer, text) for layer, text, _ in drawing.labels]
    assert ("Metal1.text", "trig") in labels
    pins = [box for layer, box in drawing.rects if layer == "Metal1.pin"]
    x, y = next(point for _, text, point in drawing.labels if text == "trig")
    assert not any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in pins)
