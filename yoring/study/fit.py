"""Delay against control voltage, fitted to t = a / (VN - b)^alpha + c.

The alpha-power form of a controlled inverter's delay, with b below the lowest VN, c at
least zero and alpha between 1 (full velocity saturation) and 2 (the square law). The
fit minimises the largest relative error over a grid of b and alpha, with a and c from
a weighted least-squares line at each grid point.
"""

from dataclasses import dataclass

import numpy as np

ALPHAS = np.arange(1.0, 2.0001, 0.01)
B_STEPS = 160
B_SPAN_V = 0.6
B_CLEARANCE_V = 0.002


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    a: float
    b: float
    alpha: float
    c: float
    worst_pct: float

    def delay(self, vn):
        return self.a / (np.asarray(vn, dtype=float) - self.b) ** self.alpha + self.c


def _check(vn, delay):
    vn = np.asarray(vn, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vn.ndim != 1 or vn.shape != delay.shape:
        raise FitError(f"{vn.size} control voltages against {delay.size} delays")
    if vn.size < 4:
        raise FitError(f"{vn.size} points are too few to fit four parameters")
    if not (np.all(np.isfinite(vn)) and np.all(np.isfinite(delay))):
        raise FitError("a control voltage or a delay is not finite")
    if np.any(delay <= 0):
        raise FitError("a delay is not positive")
    if np.any(np.diff(np.sort(vn)) <= 0):
        raise FitError("two points share a control voltage")
    return vn, delay


def _lines(x, delay):
    """a and c >= 0 of delay = a x + c for each row of x, least squares on the relative error."""
    weight = 1.0 / delay
    scaled = x * weight
    sxx = np.sum(scaled * scaled, axis=1)
    sxw = np.sum(scaled * weight, axis=1)
    sww = np.sum(weight * weight)
    sx = np.sum(scaled, axis=1)
    sw = np.sum(weight)
    det = sxx * sww - sxw * sxw
    a = (sx * sww - sxw * sw) / det
    c = (sxx * sw - sxw * sx) / det
    clamped = c < 0
    a = np.where(clamped, sx / sxx, a)
    c = np.where(clamped, 0.0, c)
    return a, c


def fit(vn, delay):
    """The Fit of delay against vn with the smallest largest relative error."""
    vn, delay = _check(vn, delay)
    lowest = float(vn.min())
    best = None
    for b in np.linspace(lowest - B_SPAN_V, lowest - B_CLEARANCE_V, B_STEPS):
        x = (vn - b)[None, :] ** -ALPHAS[:, None]
        a, c = _lines(x, delay)
        worst = np.max(np.abs(a[:, None] * x + c[:, None] - delay) / delay, axis=1)
        k = int(np.argmin(worst))
        if best is None or worst[k] < best[0]:
            best = (float(worst[k]), float(a[k]), float(b), float(ALPHAS[k]), float(c[k]))
    worst, a, b, alpha, c = best
    return Fit(a, b, alpha, c, 100.0 * worst)
