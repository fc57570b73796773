# =============================================================================
# test_pulse.py    baseline, peak and settling on known signals
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import MeasureError, raw
from sahtia_meas.pulse import baseline, largest_deviation, peak, settle_time, settle_within

CASES = Path(__file__).parent / "cases"
NS = 1e-9
T = np.arange(0, 1000.25, 0.25) * NS


def decay(amplitude, tau, t_end, base=0.0):
    """Flat at amplitude until t_end, then an exponential decay to base."""
    after = np.clip(T - t_end, 0, None)
    return base + amplitude * np.exp(-after / tau)


def bump(amplitude, centre, width=10 * NS, base=0.0):
    return base + amplitude * np.exp(-0.5 * ((T - centre) / width) ** 2)


# -----------------------------------------------------------------------------
# Baseline
# -----------------------------------------------------------------------------

def test_baseline_of_a_ramp():
    v = 0.2 + 1e6 * T
    assert baseline(T, v, 300 * NS, 20 * NS) == pytest.approx(0.2 + 1e6 * 290 * NS, rel=1e-9)


def test_baseline_on_uneven_steps():
    t = np.array([0, 1, 2, 10, 11, 30]) * NS
    v = np.array([5, 5, 5, 1, 1, 1.0])
    expected = (1 * 5 + 8 * 3 + 1 * 1 + 19 * 1) / 29
    assert baseline(t, v, 30 * NS, 29 * NS) == pytest.approx(expected, rel=1e-12)


def test_baseline_before_the_data():
    with pytest.raises(MeasureError, match="outside the data"):
        baseline(T, np.zeros_like(T), 10 * NS, 20 * NS)


# -----------------------------------------------------------------------------
# Peak
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("base", [0.0, 0.9])
def test_rising_peak(base):
    v = bump(0.032, 400 * NS, base=base)
    measured = peak(T, v, 350 * NS, 550 * NS, baseline(T, v, 350 * NS, 20 * NS))
    assert measured == pytest.approx(0.032, rel=1e-3)


def test_falling_pulse_is_not_a_peak():
    v = bump(-0.032, 400 * NS, base=0.9)
    measured = peak(T, v, 350 * NS, 550 * NS, baseline(T, v, 350 * NS, 20 * NS))
    assert measured < 0.001


def test_peak_outside_the_window_is_ignored():
    v = bump(0.5, 700 * NS) + bump(0.1, 400 * NS)
    assert peak(T, v, 350 * NS, 550 * NS, 0.0) == pytest.approx(0.1, rel=1e-3)


def test_peak_past_the_data():
    with pytest.raises(MeasureError):
        peak(T, np.zeros_like(T), 900 * NS, 1100 * NS, 0.0)


def test_empty_window():
    with pytest.raises(MeasureError, match="empty window"):
        peak(T, np.zeros_like(T), 500 * NS, 500 * NS, 0.0)


@pytest.mark.parametrize("first, second", [(0.004, -0.007), (-0.007, 0.004)])
def test_largest_deviation_takes_either_sign(first, second):
    v = bump(first, 420 * NS, width=3 * NS) + bump(second, 450 * NS, width=3 * NS)
    assert largest_deviation(T, v, 400 * NS, 480 * NS, 0.0) == pytest.approx(0.007, rel=1e-3)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [5 * NS, 10 * NS, 20 * NS])
def test_settle_of_an_exponential(tau):
    v = decay(0.25, tau, 100 * NS, base=0.3)
    settle, settled = settle_time(T, v, 100 * NS, 0.3, 0.25, 900 * NS)
    assert settled
    assert settle == pytest.approx(np.log(100) * tau, rel=0.02)


def test_settle_to_a_wider_band():
    v = decay(0.25, 10 * NS, 100 * NS)
    settle, settled = settle_time(T, v, 100 * NS, 0.0, 0.25, 900 * NS, fraction=0.1)
    assert settle == pytest.approx(np.log(10) * 10 * NS, rel=0.02)


def test_settle_of_a_falling_step_uses_the_magnitude():
    v = decay(-0.25, 10 * NS, 100 * NS)
    settle, settled = settle_time(T, v, 100 * NS, 0.0, -0.25, 900 * NS)
    assert settled
    assert settle == pytest.approx(np.log(100) * 10 * NS, rel=0.02)


def test_settle_counts_the_last_exit():
    v = decay(0.25, 10 * NS, 100 * NS) + bump(0.01, 300 * NS, width=2 * NS)
    settle, settled = settle_time(T, v, 100 * NS, 0.0, 0.25, 900 * NS)
    assert settled
    assert 200 * NS < settle < 210 * NS


def test_never_settles():
    v = decay(0.25, 100 * NS, 100 * NS)
    settle, settled = settle_time(T, v, 100 * NS, 0.0, 0.25, 300 * NS)
    assert not settled
    assert settle == pytest.approx(200 * NS)


def test_settled_from_the_start():
    v = decay(0.25, 10 * NS, 100 * NS)
    assert settle_time(T, v, 400 * NS, 0.0, 0.25, 900 * NS) == (0.0, True)


def test_no_band_for_a_zero_peak():
    with pytest.raises(MeasureError, match="no settling band"):
        settle_time(T, np.zeros_like(T), 100 * NS, 0.0, 0.0, 900 * NS)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_within_a_band_in_volts(sign):
    v = decay(sign * 0.1, 20 * NS, 100 * NS, base=0.5)
    seconds, state = settle_within(T, v, 100 * NS, 900 * NS, 0.5, 0.005)
    assert state == "settled"
    assert seconds == pytest.approx(np.log(20) * 20 * NS, rel=0.01)


def test_settle_within_never_entered():
    v = decay(0.1, 20 * NS, 100 * NS, base=0.52)
    assert settle_within(T, v, 100 * NS, 900 * NS, 0.5, 0.005) == (pytest.approx(800 * NS),
                                                                    "never")


def test_settle_within_out_at_the_end():
    v = decay(0.1, 20 * NS, 100 * NS, base=0.5) + 0.02 * (T > 800 * NS)
    assert settle_within(T, v, 100 * NS, 900 * NS, 0.5, 0.005) == (pytest.approx(800 * NS),
                                                                    "outside")


def test_settle_within_counts_the_last_exit():
    v = decay(0.1, 20 * NS, 100 * NS) + bump(0.02, 400 * NS, width=2 * NS)
    seconds, state = settle_within(T, v, 100 * NS, 900 * NS, 0.0, 0.005)
    assert state == "settled"
    assert 300 * NS < seconds < 305 * NS


@pytest.mark.parametrize("band", [0.0, -0.005, np.nan])
def test_settle_within_needs_a_band(band):
    with pytest.raises(MeasureError, match="no settling band"):
        settle_within(T, np.zeros_like(T), 100 * NS, 900 * NS, 0.0, band)


# -----------------------------------------------------------------------------
# ngspice RC pulse, 20 ns
# -----------------------------------------------------------------------------

def test_rc_pulse_settles_in_ln100_tau():
    data = raw.load(CASES / "rc_pulse.raw", ["v(z)"])
    t, v = data["time"], data["v(z)"]
    base = baseline(t, v, 100 * NS, 20 * NS)
    height = peak(t, v, 100 * NS, 300 * NS, base)
    assert height == pytest.approx(16e-6 * 2e3 * (1 - np.exp(-31 / 20)), rel=0.02)
    settle, settled = settle_time(t, v, 132 * NS, base, height, 395 * NS)
    assert settled
    assert settle == pytest.approx(np.log(100) * 20 * NS, rel=0.02)


def test_rc_pulse_drawn_out_is_no_peak():
    data = raw.load(CASES / "rc_pulse.raw", ["v(zn)"])
    t, v = data["time"], data["v(zn)"]
    assert peak(t, v, 100 * NS, 300 * NS, baseline(t, v, 100 * NS, 20 * NS)) < 1e-6
