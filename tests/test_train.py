# =============================================================================
# test_train.py    pulse-train baseline against DC on known signals
# =============================================================================

import numpy as np
import pytest

from sahtia_meas import MeasureError
from sahtia_meas.train import exponential_fit, period_means, train_baseline

NS = 1e-9
US = 1e-6
START = 1 * US
PERIOD = 100 * NS
PULSE = 16e-6            # cell current
MEAN = PULSE * 31 / 100  # 30 ns flat and two 1 ns edges each 100 ns
R = 16e3
REF = 0.5


def trapezoid_train(t):
    """16 uA pulses with 1 ns edges and a 30 ns top, one each period from START."""
    phase = np.where(t >= START, np.mod(t - START, PERIOD), -1.0)
    rise = np.clip(phase / NS, 0, 1)
    fall = np.clip((32 * NS - phase) / NS, 0, 1)
    return np.where(phase >= 0, PULSE * np.minimum(rise, fall), 0.0)


def signals(shift, tau, stop, control_step=-0.03):
    """X, its reference, the control node and both currents.

    The mean flows as DC until the first pulse, which it leaves in the 1 ns
    of its rise. After it the pulses flow, and X and
    the control node settle exponentially by shift and control_step.
    """
    t = np.arange(0, round(stop / (0.5 * NS)) + 1) * 0.5 * NS
    cell = trapezoid_train(t)
    drawn = MEAN * np.clip((START + NS - t) / NS, 0, 1)
    settling = np.where(t >= START, 1 - np.exp(-(t - START) / tau), 0.0)
    x = REF + R * (cell + drawn) + shift * settling
    control = 0.8 + control_step * settling
    return t, x, np.full_like(t, REF), control, drawn, cell


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.054, -0.031])
def test_settled_shifts(shift):
    tau = 60 * US
    t, *vectors = signals(shift, tau, 200 * US)
    found = train_baseline(t, *vectors, START, PERIOD)
    assert found["periods"] == 1990
    assert found["dc_current"] == pytest.approx(MEAN, rel=1e-9)
    assert found["train_current"] == pytest.approx(MEAN, rel=1e-9)
    assert found["dc_level"] == pytest.approx(R * MEAN, rel=1e-9)
    assert found["mean_shift_settled"] == pytest.approx(shift, abs=1e-6)
    assert found["before_shift_settled"] == pytest.approx(shift - R * MEAN, abs=1e-6)
    assert found["control_shift_settled"] == pytest.approx(-0.03, abs=1e-6)
    assert found["tau"] == pytest.approx(tau, rel=1e-3)


def test_final_window_and_drift():
    tau = 60 * US
    shift = 0.054
    t, *vectors = signals(shift, tau, 200 * US)
    found = train_baseline(t, *vectors, START, PERIOD)

    # last 199 periods, from 180.1 us
    begin, end = START + 1791 * PERIOD, START + 1990 * PERIOD
    assert found["final_from"] == pytest.approx(begin)
    left = tau / (end - begin) * (np.exp(-(begin - START) / tau) - np.exp(-(end - START) / tau))
    assert found["mean_shift"] == pytest.approx(shift * (1 - left), rel=1e-6)
    middle = (begin + end) / 2 - START
    rate = shift / tau * np.exp(-middle / tau)
    assert found["mean_drift"] == pytest.approx(rate, rel=0.01)
    assert found["control_drift"] == pytest.approx(-0.03 / tau * np.exp(-middle / tau), rel=0.01)


def test_period_means_of_the_train():
    t = np.arange(0, 4001) * 0.5 * NS
    means = period_means(t, trapezoid_train(t), START, PERIOD, 9)
    assert means == pytest.approx(np.full(9, MEAN), rel=1e-12)


def test_fit_of_a_rising_and_a_falling_exponential():
    times = np.linspace(0, 1e-3, 200)
    for amplitude in (0.02, -0.02):
        settled, tau, found = exponential_fit(times, 0.5 + amplitude * np.exp(-times / 3e-4))
        assert settled == pytest.approx(0.5, abs=1e-9)
        assert tau == pytest.approx(3e-4, rel=1e-4)
        assert found == pytest.approx(amplitude, rel=1e-6)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_steady_ramp_is_not_extrapolated():
    times = np.linspace(0, 1e-3, 200)
    with pytest.raises(MeasureError, match="no exponential settling"):
        exponential_fit(times, 0.5 + 10 * times)


def test_too_few_periods():
    t, *vectors = signals(0.05, 60 * US, 8 * US)
    with pytest.raises(MeasureError, match="whole periods of the train"):
        train_baseline(t, *vectors, START, PERIOD)


def test_no_dc_before_the_train():
    t, *vectors = signals(0.05, 60 * US, 50 * US)
    with pytest.raises(MeasureError, match="leaves no"):
        train_baseline(t, *vectors, 0.2 * US, PERIOD)


def test_no_dc_current():
    t, x, ref, control, drawn, cell = signals(0.05, 60 * US, 50 * US)
    with pytest.raises(MeasureError, match="DC current before the train"):
        train_baseline(t, x, ref, control, np.zeros_like(drawn), cell, START, PERIOD)


def test_nan_in_the_train():
    t, x, *rest = signals(0.05, 60 * US, 50 * US)
    x[len(x) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        train_baseline(t, x, *rest, START, PERIOD)
