"""Measurements on sampled waveforms given as (time, value) numpy arrays, in seconds."""

import numpy as np

DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)
TRANSITION_LEVELS = (0.1, 0.9)
SETTLE_FRACTION = 0.01


class MeasureError(ValueError):
    pass


def waveform(t, v, name="waveform"):
    """Return t and v as float arrays after checking them."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{name}: time and value must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise MeasureError(f"{name}: empty array")
    if t.size != v.size:
        raise MeasureError(f"{name}: {t.size} times but {v.size} values")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{name}: time holds NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: value holds NaN or infinity")
    if t.size > 1 and not np.all(np.diff(t) > 0):
        k = int(np.argmin(np.diff(t)))
        raise MeasureError(
            f"{name}: time does not increase at sample {k + 1} ({t[k]:.6g} s then {t[k + 1]:.6g} s)")
    return t, v


def _window(t, v, lo, hi, name):
    """The record clipped to [lo, hi], its ends interpolated."""
    if not hi > lo:
        raise MeasureError(f"{name}: empty window [{lo:.6g}, {hi:.6g}] s")
    if lo < t[0] or hi > t[-1]:
        raise MeasureError(
            f"{name}: window [{lo:.6g}, {hi:.6g}] s reaches past the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > lo) & (t < hi)
    tw = np.concatenate(([lo], t[inside], [hi]))
    return tw, np.interp(tw, t, v)


def _direction(direction):
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    return direction == "rise"


def crossing(t, v, level, direction, after=None, before=None, name="waveform"):
    """Time of the first crossing of level in direction within [after, before].

    A rising crossing goes from below level to level or above; a falling one from
    above to level or below. The time is interpolated linearly between samples.
    """
    t, v = waveform(t, v, name)
    rising = _direction(direction)
    lo = t[0] if after is None else float(after)
    hi = t[-1] if before is None else float(before)
    if t.size < 2:
        raise MeasureError(f"{name}: one sample holds no crossing")
    tw, vw = _window(t, v, lo, hi, name)
    a, b = vw[:-1], vw[1:]
    hits = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if hits.size == 0:
        raise MeasureError(
            f"{name}: no {direction} through {level:.6g} in [{lo:.6g}, {hi:.6g}] s "
            f"(values from {vw.min():.6g} to {vw.max():.6g})")
    k = hits[0]
    return float(tw[k] + (level - vw[k]) * (tw[k + 1] - tw[k]) / (vw[k + 1] - vw[k]))


def delay(t_in, v_in, t_out, v_out, vdd, in_dir, out_dir, after=None, before=None):
    """Output 50 % crossing less input 50 % crossing, both the first within [after, before].

    The output's crossing is searched from the start of the window, not from the
    input's, so an output that crosses first (a fast cell behind a slow input edge)
    gives a negative delay instead of a later crossing or none.
    """
    level = DELAY_LEVEL * vdd
    t0 = crossing(t_in, v_in, level, in_dir, after, before, name="input")
    t1 = crossing(t_out, v_out, level, out_dir, after, before, name="output")
    return t1 - t0


def _between(t, v, vdd, direction, levels, after, before, name):
    rising = _direction(direction)
    lo, hi = levels[0] * vdd, levels[1] * vdd
    first, second = (lo, hi) if rising else (hi, lo)
    t1 = crossing(t, v, first, direction, after, before, name)
    t2 = crossing(t, v, second, direction, t1, before, name)
    return t2 - t1


def slew(t, v, vdd, direction, after=None, before=None, name="waveform"):
    """Time from 20 % to 80 % of vdd (rise) or from 80 % to 20 % (fall)."""
    return _between(t, v, vdd, direction, SLEW_LEVELS, after, before, name)


def transition(t, v, vdd, direction, after=None, before=None, name="waveform"):
    """Time from 10 % to 90 % of vdd (rise) or from 90 % to 10 % (fall)."""
    return _between(t, v, vdd, direction, TRANSITION_LEVELS, after, before, name)


def charge(t, i, t_start, t_end, baseline=0.0, name="current"):
    """Integral of (i - baseline) dt over [t_start, t_end], trapezoidal, in coulombs for amperes."""
    t, i = waveform(t, i, name)
    tw, iw = _window(t, i, t_start, t_end, name)
    iw = iw - baseline
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))


def pin_capacitance(q, swing):
    """Charge over voltage swing, in farads for coulombs and volts."""
    q, swing = float(q), float(swing)
    if not (np.isfinite(q) and np.isfinite(swing)):
        raise MeasureError("pin capacitance: charge or swing is not finite")
    if swing == 0:
        raise MeasureError("pin capacitance: zero swing")
    c = q / swing
    if c <= 0:
        raise MeasureError(f"pin capacitance: charge {q:.6g} C against swing {swing:.6g} V gives {c:.6g} F")
    return c


def mean(t, v, name="waveform"):
    """Time-weighted mean of v over the record (trapezoidal); a single sample is its own mean."""
    t, v = waveform(t, v, name)
    if t.size == 1:
        return float(v[0])
    return float(charge(t, v, t[0], t[-1], name=name) / (t[-1] - t[0]))


def leakage(t, i, vdd, name="supply current"):
    """Mean supply current times vdd, in watts for amperes and volts."""
    return mean(t, i, name) * float(vdd)


def settle_time(t, i, t_start, leakage_current, t_end=None, fraction=SETTLE_FRACTION, name="supply current"):
    """First time after which |i - leakage_current| stays within fraction * |leakage_current| up to t_end.

    Counted from t_start; if the current is inside the bound from t_start on, that is t_start.
    """
    t, i = waveform(t, i, name)
    end = t[-1] if t_end is None else float(t_end)
    if not leakage_current > 0:
        raise MeasureError(f"{name}: leakage current {leakage_current:.6g} A gives no relative bound")
    bound = fraction * leakage_current
    tw, iw = _window(t, i, t_start, end, name)
    dev = np.abs(iw - leakage_current)
    out = np.nonzero(dev > bound)[0]
    if out.size == 0:
        return float(t_start)
    k = out[-1]
    if k == tw.size - 1:
        raise MeasureError(
            f"{name}: does not settle within {fraction:.0%} of leakage {leakage_current:.6g} A "
            f"by {end:.6g} s (still {dev[-1]:.6g} A off, bound {bound:.6g} A)")
    # interpolate where the deviation re-enters the bound
    d0, d1 = dev[k], dev[k + 1]
    return float(tw[k] + (d0 - bound) / (d0 - d1) * (tw[k + 1] - tw[k]))


def energy(t, i, vdd, t_start, leakage_current, c_load=0.0, output_rises=False, t_end=None,
           fraction=SETTLE_FRACTION, name="supply current"):
    """Energy of one transition, in joules for seconds, amperes, volts and farads.

    i is the current drawn from the supply at vdd. The window runs from t_start until
    the current is back within fraction of leakage_current; the charge drawn in it
    times vdd, less the leakage energy over the window, less c_load * vdd**2 when the
    output rises (the supply charged the load). Returns (energy, window end).
    """
    if c_load < 0:
        raise MeasureError(f"load capacitance {c_load:.6g} F is negative")
    ts = settle_time(t, i, t_start, leakage_current, t_end, fraction, name)
    if ts == t_start:
        return 0.0, ts
    q = charge(t, i, t_start, ts, baseline=leakage_current, name=name)
    e = q * vdd
    if output_rises:
        e -= c_load * vdd * vdd
    return float(e), ts


def energy_pair(t, i, vdd, rise, fall, c_load=0.0, fraction=SETTLE_FRACTION, name="supply current"):
    """Energies of the edge where the output rises and the one where it falls, and their sum.

    rise and fall are (t_start, t_end, leakage_current) of each edge's window, the
    leakage being that of the state the edge ends in. Returns a dict with rise, fall,
    sum and each window's end (rise_end, fall_end).
    """
    er, ter = energy(t, i, vdd, rise[0], rise[2], c_load, True, rise[1], fraction, name)
    ef, tef = energy(t, i, vdd, fall[0], fall[2], c_load, False, fall[1], fraction, name)
    return {"rise": er, "fall": ef, "sum": er + ef, "rise_end": ter, "fall_end": tef}


def energy_joined(fine, tail, vdd, start, fine_end, tail_start, leakage_current, c_load=0.0, output_rises=False,
                  tail_end=None, fraction=SETTLE_FRACTION, name="supply current"):
    """Energy of one transition from a fine record that ends before the supply current settles and a tail record.

    fine and tail are (t, i) of two runs of the same edge, which starts at start in the
    fine run and at tail_start in the tail run. The charge is the fine run's from start to
    fine_end and the tail run's from there until its current is back within fraction of
    leakage_current. Returns (energy, window end on the fine run's time).
    """
    if c_load < 0:
        raise MeasureError(f"load capacitance {c_load:.6g} F is negative")
    if not fine_end > start:
        raise MeasureError(f"{name}: the fine record ends at {fine_end:.6g} s, before its edge at {start:.6g} s")
    offset = tail_start - start
    settled = settle_time(*tail, fine_end + offset, leakage_current, tail_end, fraction, f"{name} (tail)")
    q = charge(*fine, start, fine_end, baseline=leakage_current, name=name)
    if settled > fine_end + offset:
        q += charge(*tail, fine_end + offset, settled, baseline=leakage_current, name=f"{name} (tail)")
    e = q * vdd
    if output_rises:
        e -= c_load * vdd * vdd
    return float(e), float(settled - offset)


def energy_pair_joined(fine, tail, vdd, rise, fall, c_load=0.0, fraction=SETTLE_FRACTION, name="supply current"):
    """As energy_pair, with each edge's charge running on into a tail run (energy_joined).

    fine and tail are (t, i) records; rise and fall are (start, end, leakage_current,
    tail_start, tail_end) of each edge in the two runs.
    """
    found = {}
    for edge, (start, end, current, tail_start, tail_end) in (("rise", rise), ("fall", fall)):
        found[edge], found[f"{edge}_end"] = energy_joined(fine, tail, vdd, start, end, tail_start, current, c_load,
                                                          edge == "rise", tail_end, fraction, name)
    found["sum"] = found["rise"] + found["fall"]
    return found


def edge_windows(times, end, gap=1e-15):
    """(start, end) of the window of each input edge of a two-edge deck: the rising edge's closes a
    femtosecond before the falling edge starts, and the falling edge's at the end of the record."""
    return {"rise": (times["rise"], times["fall"] - gap), "fall": (times["fall"], end)}


def at_rails(t, v, windows, vdd, fraction=SETTLE_FRACTION):
    """Whether v stays within fraction of vdd of one rail through the second half of every (start, end) window."""
    t, v = waveform(t, v)
    for start, end in windows:
        late = (t >= 0.5 * (start + end)) & (t < end)
        if not late.any():
            return False
        low, high = v[late].min(), v[late].max()
        if not (high < fraction * vdd or low > (1 - fraction) * vdd):
            return False
    return True


def span(values):
    """Least and greatest of a non-empty sequence of finite numbers."""
    a = np.asarray(values, dtype=float).ravel()
    if a.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(a)):
        raise MeasureError("values hold NaN or infinity")
    return float(a.min()), float(a.max())
