import numpy as np
import pytest

from yoring import measure as m
from yoring.measure import MeasureError

VDD = 1.2
NS = 1e-9


def pwl(points, n=2001, stop=None):
    """Samples of a piecewise-linear waveform given as (time, value) corners, corners included."""
    pt, pv = np.array(points, dtype=float).T
    stop = pt[-1] if stop is None else stop
    t = np.union1d(np.linspace(0.0, stop, n), pt)
    return t, np.interp(t, pt, pv)


def edge(t0, dur, v0, v1, stop=10 * NS):
    return pwl([(0, v0), (t0, v0), (t0 + dur, v1), (stop, v1)])


# crossing and delay

def test_delay_of_two_ramps():
    ti, vi = edge(1 * NS, 0.1 * NS, 0, VDD)
    to, vo = edge(1.2 * NS, 0.2 * NS, 0, VDD)
    # input at half swing at 1.05 ns, output at 1.3 ns
    assert m.delay(ti, vi, to, vo, VDD, "rise", "rise") == pytest.approx(0.25 * NS, rel=1e-9)


def test_delay_falling_output():
    ti, vi = edge(1 * NS, 0.1 * NS, 0, VDD)
    to, vo = edge(1.2 * NS, 0.2 * NS, VDD, 0)
    assert m.delay(ti, vi, to, vo, VDD, "rise", "fall") == pytest.approx(0.25 * NS, rel=1e-9)


@pytest.mark.parametrize("peak, ok", [(0.5 * VDD - 1e-6, False), (0.5 * VDD + 1e-6, True)])
def test_delay_just_short_and_just_past_half_swing(peak, ok):
    ti, vi = edge(1 * NS, 0.1 * NS, 0, VDD)
    to, vo = edge(1.2 * NS, 0.2 * NS, 0, peak)
    if ok:
        assert m.delay(ti, vi, to, vo, VDD, "rise", "rise") > 0.3 * NS
    else:
        with pytest.raises(MeasureError, match="no rise through 0.6"):
            m.delay(ti, vi, to, vo, VDD, "rise", "rise")


def test_delay_with_wrong_output_direction_fails():
    ti, vi = edge(1 * NS, 0.1 * NS, 0, VDD)
    to, vo = edge(1.2 * NS, 0.2 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="no fall"):
        m.delay(ti, vi, to, vo, VDD, "rise", "fall")


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_crossing_takes_the_first_of_two_unequal_pulses(first, second):
    # two pulses of unequal width, in both orders; the earlier one is found, 'after' skips it
    t, v = pwl([(0, 0), (1 * NS, 0), (1.1 * NS, VDD), ((1.1 + first) * NS, VDD), ((1.2 + first) * NS, 0),
                (4 * NS, 0), (4.1 * NS, VDD), ((4.1 + second) * NS, VDD), ((4.2 + second) * NS, 0), (8 * NS, 0)])
    assert m.crossing(t, v, 0.6, "fall") == pytest.approx((1.15 + first) * NS, rel=1e-9)
    assert m.crossing(t, v, 0.6, "fall", after=3 * NS) == pytest.approx((4.15 + second) * NS, rel=1e-9)


def test_crossing_window_edge():
    t, v = edge(1 * NS, 0.1 * NS, 0, VDD)
    # the crossing is at 1.05 ns: a window closing just after finds it, just before does not
    assert m.crossing(t, v, 0.6, "rise", before=1.0500001 * NS) == pytest.approx(1.05 * NS, rel=1e-9)
    with pytest.raises(MeasureError, match="no rise"):
        m.crossing(t, v, 0.6, "rise", before=1.0499999 * NS)


def test_crossing_window_past_the_record():
    t, v = edge(1 * NS, 0.1 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="past the record"):
        m.crossing(t, v, 0.6, "rise", after=-1 * NS)


def test_crossing_bad_direction():
    t, v = edge(1 * NS, 0.1 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="direction"):
        m.crossing(t, v, 0.6, "up")


# slew and transition

def test_slew_and_transition_of_a_ramp():
    t, v = edge(1 * NS, 1 * NS, 0, VDD)
    assert m.slew(t, v, VDD, "rise") == pytest.approx(0.6 * NS, rel=1e-9)
    assert m.transition(t, v, VDD, "rise") == pytest.approx(0.8 * NS, rel=1e-9)
    t, v = edge(1 * NS, 1 * NS, VDD, 0)
    assert m.slew(t, v, VDD, "fall") == pytest.approx(0.6 * NS, rel=1e-9)
    assert m.transition(t, v, VDD, "fall") == pytest.approx(0.8 * NS, rel=1e-9)


@pytest.mark.parametrize("func, level", [(m.slew, 0.8), (m.transition, 0.9)])
@pytest.mark.parametrize("eps, ok", [(-1e-6, False), (1e-6, True)])
def test_rise_just_short_and_just_past_upper_level(func, level, eps, ok):
    t, v = edge(1 * NS, 1 * NS, 0, level * VDD + eps)
    if ok:
        assert func(t, v, VDD, "rise") > 0
    else:
        with pytest.raises(MeasureError, match="no rise"):
            func(t, v, VDD, "rise")


@pytest.mark.parametrize("func, level", [(m.slew, 0.2), (m.transition, 0.1)])
@pytest.mark.parametrize("eps, ok", [(1e-6, False), (-1e-6, True)])
def test_fall_just_short_and_just_past_lower_level(func, level, eps, ok):
    t, v = edge(1 * NS, 1 * NS, VDD, level * VDD + eps)
    if ok:
        assert func(t, v, VDD, "fall") > 0
    else:
        with pytest.raises(MeasureError, match="no fall"):
            func(t, v, VDD, "fall")


def test_slew_of_an_uneven_edge():
    # slow start to 0.48 V at 2 ns, then 0.72 V in 0.1 ns: 20 % at 1.5 ns, 80 % at 2 + 0.1 * 0.48 / 0.72 ns
    t, v = pwl([(0, 0), (1 * NS, 0), (2 * NS, 0.4 * VDD), (2.1 * NS, VDD), (4 * NS, VDD)])
    assert m.slew(t, v, VDD, "rise") == pytest.approx((2 + 0.1 * 2 / 3 - 1.5) * NS, rel=1e-9)
    # 10 % at 1.25 ns, 90 % at 2.0833 ns
    assert m.transition(t, v, VDD, "rise") == pytest.approx((2 + 0.1 * 5 / 6 - 1.25) * NS, rel=1e-9)


# charge, pin capacitance, leakage

def test_charge_of_a_constant_current():
    t = np.array([0, 0.3, 1.0, 2.0]) * NS
    i = np.full(4, 1e-3)
    assert m.charge(t, i, 0, 1 * NS) == pytest.approx(1e-12, rel=1e-12)
    assert m.charge(t, i, 0.5 * NS, 1.5 * NS, baseline=0.5e-3) == pytest.approx(0.5e-12, rel=1e-12)


def test_charge_window_past_record():
    t = np.array([0, 1.0]) * NS
    with pytest.raises(MeasureError, match="past the record"):
        m.charge(t, [1, 1], 0, 2 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        m.charge(t, [1, 1], 0.5 * NS, 0.5 * NS)


def test_pin_capacitance():
    assert m.pin_capacitance(4.8e-15, 1.2) == pytest.approx(4e-15)
    assert m.pin_capacitance(-4.8e-15, -1.2) == pytest.approx(4e-15)


@pytest.mark.parametrize("q, swing, match", [(1e-15, 0.0, "zero swing"), (-1e-21, 1.2, "gives"),
                                             (0.0, 1.2, "gives"), (float("nan"), 1.2, "not finite")])
def test_pin_capacitance_at_and_past_its_limits(q, swing, match):
    with pytest.raises(MeasureError, match=match):
        m.pin_capacitance(q, swing)


def test_pin_capacitance_just_past_zero_charge():
    assert m.pin_capacitance(1e-21, 1.2) == pytest.approx(1e-21 / 1.2)


def test_leakage_is_time_weighted():
    # 100 pA for 9 ns and 200 pA for 1 ns, with more samples in the short stretch
    t = np.array([0, 9, 9.0001, 9.2, 9.4, 9.6, 9.8, 10]) * NS
    i = np.array([100, 100, 200, 200, 200, 200, 200, 200]) * 1e-12
    expected = (100e-12 * 9.00005 + 200e-12 * 0.99995) / 10 * VDD
    assert m.leakage(t, i, VDD) == pytest.approx(expected, rel=1e-9)
    assert m.leakage(t[::-1].max() - t[::-1], i[::-1], VDD) == pytest.approx(expected, rel=1e-9)


def test_leakage_of_one_sample():
    assert m.leakage([0.0], [1e-10], VDD) == pytest.approx(1.2e-10)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_span_in_any_order(values):
    assert m.span(values) == (1.0, 3.0)


def test_span_of_nothing():
    with pytest.raises(MeasureError, match="no values"):
        m.span([])


# energy

LEAK_HIGH = 1e-10  # after the output rises
LEAK_LOW = 2e-10   # after it falls
CLOAD = 10e-15


def two_edges():
    # the supply current of one rising and one falling output edge, with a load of 10 fF
    pts = [(0, LEAK_LOW), (1 * NS, LEAK_LOW), (1.05 * NS, 1e-3), (1.1 * NS, LEAK_HIGH),
           (5 * NS, LEAK_HIGH), (5.02 * NS, 5e-4), (5.2 * NS, LEAK_LOW), (9 * NS, LEAK_LOW)]
    t, i = np.array(pts).T
    return t, i


def test_energy_by_hand_on_both_edges():
    t, i = two_edges()
    # rising edge, above 100 pA from 1 ns: 0.5*0.05n*(1e-10 + 1e-3 - 1e-10) + 0.5*0.05n*(1e-3 - 1e-10) = 5e-14 C less
    # 2.5e-21; times 1.2 V is 6e-14 J, less C*VDD^2 = 10f * 1.44 = 1.44e-14 J: 4.56e-14 J
    q_rise = 0.5 * 0.05e-9 * 1e-3 + 0.5 * 0.05e-9 * (1e-3 - 1e-10)
    e_rise = q_rise * VDD - CLOAD * VDD ** 2
    # falling edge, above 200 pA from 5 ns: 0.5*0.02n*(-1e-10 + 5e-4 - 2e-10) + 0.5*0.18n*(5e-4 - 2e-10);
    # times 1.2 V, nothing taken for the load, which discharges into VSS
    q_fall = 0.5 * 0.02e-9 * (-1e-10 + 5e-4 - 2e-10) + 0.5 * 0.18e-9 * (5e-4 - 2e-10)
    e_fall = q_fall * VDD
    assert e_rise == pytest.approx(4.56e-14, rel=1e-6)
    assert e_fall == pytest.approx(6.0e-14, rel=1e-6)
    r = m.energy_pair(t, i, VDD, (1 * NS, 5 * NS, LEAK_HIGH), (5 * NS, 9 * NS, LEAK_LOW), c_load=CLOAD)
    assert r["rise"] == pytest.approx(e_rise, rel=1e-6)
    assert r["fall"] == pytest.approx(e_fall, rel=1e-6)
    assert r["sum"] == pytest.approx(e_rise + e_fall, rel=1e-6)
    assert r["rise_end"] == pytest.approx(1.1 * NS, rel=1e-6)
    assert r["fall_end"] == pytest.approx(5.2 * NS, rel=1e-6)


def test_energy_leakage_over_the_window_is_taken_off():
    # a flat current at leakage for the whole window is no energy at all
    t = np.linspace(0, 5 * NS, 11)
    e, end = m.energy(t, np.full(11, LEAK_HIGH), VDD, 0, LEAK_HIGH)
    assert e == 0.0 and end == 0.0


@pytest.mark.parametrize("tail, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_energy_tail_just_inside_and_just_past_one_percent(tail, ok):
    t = np.array([0, 1, 1.05, 1.1, 5]) * NS
    i = np.array([LEAK_HIGH, LEAK_HIGH, 1e-3, LEAK_HIGH * tail, LEAK_HIGH * tail])
    if ok:
        e, end = m.energy(t, i, VDD, 1 * NS, LEAK_HIGH)
        assert end == pytest.approx(1.1 * NS, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="does not settle within 1% of leakage"):
            m.energy(t, i, VDD, 1 * NS, LEAK_HIGH)


@pytest.mark.parametrize("big_first", [True, False])
def test_energy_window_ends_after_the_later_of_two_unequal_excursions(big_first):
    a, b = (1e-3, 1e-6) if big_first else (1e-6, 1e-3)
    pts = [(0, LEAK_HIGH), (1 * NS, LEAK_HIGH), (1.1 * NS, a), (1.2 * NS, LEAK_HIGH), (2 * NS, LEAK_HIGH),
           (2.1 * NS, b), (2.2 * NS, LEAK_HIGH), (5 * NS, LEAK_HIGH)]
    t, i = np.array(pts).T
    e, end = m.energy(t, i, VDD, 1 * NS, LEAK_HIGH)
    assert end == pytest.approx(2.2 * NS, rel=1e-6)
    assert e == pytest.approx((a + b - 2 * LEAK_HIGH) * 0.1e-9 * VDD, rel=1e-6)


def test_energy_needs_a_positive_leakage():
    t, i = two_edges()
    with pytest.raises(MeasureError, match="no relative bound"):
        m.energy(t, i, VDD, 1 * NS, 0.0)


def test_energy_with_negative_load():
    t, i = two_edges()
    with pytest.raises(MeasureError, match="negative"):
        m.energy(t, i, VDD, 1 * NS, LEAK_HIGH, c_load=-1e-15)


# garbled input, for every function that takes a waveform

def _calls():
    t_ok = np.linspace(0, 1 * NS, 5)
    return [
        ("crossing", lambda t, v: m.crossing(t, v, 0.6, "rise")),
        ("slew", lambda t, v: m.slew(t, v, VDD, "rise")),
        ("transition", lambda t, v: m.transition(t, v, VDD, "rise")),
        ("delay_in", lambda t, v: m.delay(t, v, t_ok, np.linspace(0, VDD, 5), VDD, "rise", "rise")),
        ("delay_out", lambda t, v: m.delay(t_ok, np.linspace(0, VDD, 5), t, v, VDD, "rise", "rise")),
        ("charge", lambda t, v: m.charge(t, v, 0, 1e-10)),
        ("leakage", lambda t, v: m.leakage(t, v, VDD)),
        ("energy", lambda t, v: m.energy(t, v, VDD, 0, 1e-10)),
    ]


GARBLED = {
    "empty": ([], []),
    "unequal": ([0, 1e-9, 2e-9], [0, 1.2]),
    "backwards": ([0, 2e-9, 1e-9], [0, 0.6, 1.2]),
    "repeated": ([0, 1e-9, 1e-9], [0, 0.6, 1.2]),
    "nan value": ([0, 1e-9, 2e-9], [0, float("nan"), 1.2]),
    "nan time": ([0, float("nan"), 2e-9], [0, 0.6, 1.2]),
    "two-dimensional": ([[0, 1e-9]], [[0, 1.2]]),
    "text": (["a", "b"], [0, 1]),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
@pytest.mark.parametrize("name, call", _calls(), ids=[c[0] for c in _calls()])
def test_garbled_waveforms_raise(name, call, garble):
    t, v = GARBLED[garble]
    with pytest.raises(MeasureError):
        call(t, v)


def test_flat_waveform_has_no_crossing():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError, match="values from 0 to 0"):
        m.crossing(t, np.zeros(11), 0.6, "rise")


def test_output_crossing_before_the_input_gives_a_negative_delay():
    # a slow input edge: the output has crossed half swing 0.1 ns before the input does
    ti, vi = edge(1 * NS, 1.0 * NS, 0, VDD)
    to, vo = edge(1.3 * NS, 0.1 * NS, 0, VDD)
    assert m.delay(ti, vi, to, vo, VDD, "rise", "rise", after=0.5 * NS, before=3 * NS) == pytest.approx(
        -0.15 * NS, rel=1e-9)


def test_output_already_past_half_swing_at_the_window_start_is_refused():
    ti, vi = edge(1 * NS, 0.1 * NS, 0, VDD)
    to, vo = edge(0.2 * NS, 0.1 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="output: no rise"):
        m.delay(ti, vi, to, vo, VDD, "rise", "rise", after=0.5 * NS, before=3 * NS)


# a fine record that ends before the current settles, and a tail run of the same edge

def decay(start, stop, step, leak=1e-11, peak=1e-6, tau=1e-9, edge=0.0):
    t = np.arange(start, stop, step)
    return t, leak + peak * np.exp(-(t - edge) / tau) * (t >= edge)


def test_joined_energy_by_hand():
    leak, peak, tau = 1e-11, 1e-6, 1e-9
    fine = decay(0.0, 10e-9, 1e-12, leak, peak, tau)
    tail = decay(0.0, 100e-9, 1e-11, leak, peak, tau, edge=5e-9)
    assert fine[1][-1] - leak > 0.01 * leak
    energy, end = m.energy_joined(fine, tail, 1.2, 0.0, fine[0][-1], 5e-9, leak)
    settled = tau * np.log(peak / (0.01 * leak))
    assert end == pytest.approx(settled, rel=1e-3)
    assert energy == pytest.approx(1.2 * (peak * tau - 0.01 * leak * tau), rel=1e-3)
    rises, _ = m.energy_joined(fine, tail, 1.2, 0.0, fine[0][-1], 5e-9, leak, c_load=1e-15, output_rises=True)
    assert rises == pytest.approx(energy - 1e-15 * 1.44, rel=1e-9)


def test_joined_energy_of_a_tail_already_settled_is_the_fine_record_alone():
    fine = decay(0.0, 30e-9, 1e-12)
    tail = decay(0.0, 100e-9, 1e-11)
    energy, end = m.energy_joined(fine, tail, 1.2, 0.0, 25e-9, 0.0, 1e-11)
    assert end == pytest.approx(25e-9)
    assert energy == pytest.approx(1.2 * m.charge(*fine, 0.0, 25e-9, baseline=1e-11))


def test_joined_energy_refuses_a_tail_that_does_not_settle_and_a_fine_record_ending_early():
    fine = decay(0.0, 10e-9, 1e-12)
    with pytest.raises(m.MeasureError, match=r"\(tail\): does not settle"):
        m.energy_joined(fine, decay(0.0, 15e-9, 1e-11), 1.2, 0.0, fine[0][-1], 0.0, 1e-11)
    with pytest.raises(m.MeasureError, match="before its edge"):
        m.energy_joined(fine, decay(0.0, 100e-9, 1e-11), 1.2, 5e-9, 5e-9, 0.0, 1e-11)


def test_joined_pair_keeps_rise_and_fall_apart():
    leak = 1e-11
    t = np.arange(0.0, 20e-9, 1e-12)
    i = leak + 1e-6 * np.exp(-t / 1e-9) + 2e-6 * np.exp(-(t - 10.05e-9) / 1e-9) * (t >= 10.05e-9)
    tail_t = np.arange(0.0, 200e-9, 1e-11)
    tail_i = leak + 1e-6 * np.exp(-tail_t / 1e-9) + 2e-6 * np.exp(-(tail_t - 100.05e-9) / 1e-9) * (tail_t >= 100.05e-9)
    found = m.energy_pair_joined((t, i), (tail_t, tail_i), 1.0, (0.0, 10e-9 - 1e-15, leak, 0.0, 100e-9 - 1e-15),
                                 (10e-9, t[-1], leak, 100e-9, tail_t[-1]))
    assert found["fall"] == pytest.approx(2 * found["rise"], rel=1e-3)
    assert found["sum"] == pytest.approx(found["rise"] + found["fall"])


@pytest.mark.parametrize("level, ok", [(1.2 * 0.991, True), (1.2 * 0.989, False), (1.2 * 0.009, True),
                                       (1.2 * 0.011, False)])
def test_at_rails_just_inside_and_just_past_one_percent(level, ok):
    t = np.linspace(0.0, 10e-9, 101)
    v = np.where(t < 4e-9, 0.6, level)
    assert m.at_rails(t, v, [(0.0, 10e-9)], 1.2) is ok


def test_at_rails_needs_samples_in_the_second_half():
    t = np.array([0.0, 1e-9])
    assert m.at_rails(t, np.zeros(2), [(0.0, 10e-9)], 1.2) is False


def test_edge_windows_close_before_the_next_edge():
    windows = m.edge_windows({"rise": 1e-9, "fall": 5e-9}, 9e-9)
    assert windows == {"rise": (1e-9, 5e-9 - 1e-15), "fall": (5e-9, 9e-9)}
