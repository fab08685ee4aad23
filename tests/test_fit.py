import numpy as np
import pytest

from yoring.study import fit
from yoring.study.fit import FitError

VN = np.round(np.arange(0.65, 1.2001, 0.025), 3)


def model(a=0.012, b=0.47, alpha=1.6, c=0.07):
    return a / (VN - b) ** alpha + c


def test_parameters_come_back_from_their_own_curve():
    result = fit.fit(VN, model())
    assert result.worst_pct < 0.5
    assert result.alpha == pytest.approx(1.6, abs=0.05)
    assert result.b == pytest.approx(0.47, abs=0.02)


def test_delay_falls_as_vn_rises():
    result = fit.fit(VN, model())
    assert result.a > 0
    assert np.all(np.diff(result.delay(VN)) < 0)


def test_the_pole_stays_below_the_lowest_point():
    result = fit.fit(VN, model(b=0.64))
    assert result.b < VN.min()
    assert np.all(np.isfinite(result.delay(VN)))


def test_c_is_never_negative():
    result = fit.fit(VN, model(c=-0.005))
    assert result.c >= 0


def test_a_clamped_c_is_zero_and_wins():
    # the curve's own c is -20 ps, so the best fit is one whose c was clamped
    result = fit.fit(VN, 0.05 / (VN - 0.47) ** 2 - 0.02)
    assert result.c == 0.0
    assert result.worst_pct == pytest.approx(7.80, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_points_in_either_order(order):
    forward = fit.fit(VN, model())
    reverse = fit.fit(VN[::order], model()[::order])
    assert reverse.worst_pct == pytest.approx(forward.worst_pct)
    assert (reverse.b, reverse.alpha) == (forward.b, forward.alpha)


def test_a_curve_it_cannot_follow_shows_in_the_error():
    bumpy = model() * (1 + 0.3 * (np.arange(VN.size) % 2))
    assert fit.fit(VN, bumpy).worst_pct > 10


@pytest.mark.parametrize("vn, delay, match", [
    (VN[:3], model()[:3], "too few"),
    (VN, model()[:-1], "against"),
    (np.where(VN == 0.8, np.nan, VN), model(), "not finite"),
    (VN, np.where(VN == 0.8, -1.0, model()), "not positive"),
    (np.where(VN == 0.8, 0.775, VN), model(), "share"),
])
def test_garbled_points(vn, delay, match):
    with pytest.raises(FitError, match=match):
        fit.fit(vn, delay)
