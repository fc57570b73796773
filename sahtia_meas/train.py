# =============================================================================
# train.py    baseline under a pulse train against DC
# =============================================================================

import numpy as np
from scipy.optimize import minimize_scalar

from . import MeasureError
from .pulse import TIME_TOLERANCE, baseline

# -----------------------------------------------------------------------------
# Windows
# -----------------------------------------------------------------------------

DC_SPAN       = 500e-9   # before the train starts
BEFORE_SPAN   = 5e-9     # before each pulse
FINAL_SHARE   = 0.1      # of the periods, for the final levels and drifts
FIT_SHARE     = 0.5      # of the periods, for the exponential fit
LEAST_PERIODS = 40       # in the fit
TAU_RANGE     = (0.05, 20.0)  # times the fit span


def integral_at(t, v, points):
    """Integral of the piecewise-linear v from t[0] to each of points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    points = np.asarray(points, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if np.any(points < t[0] - TIME_TOLERANCE) or np.any(points > t[-1] + TIME_TOLERANCE):
        raise MeasureError(f"a window lies outside the data ({t[0]:g} s to {t[-1]:g} s)")
    points = np.clip(points, t[0], t[-1])
    if not np.all(np.isfinite(v)):
        raise MeasureError("signal holds NaN or infinite values")
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    into = points - t[index]
    at = np.interp(points, t, v)
    return running[index] + into * (v[index] + at) / 2


def window_means(t, v, begins, ends):
    """Time-weighted mean of v over each window from begins to ends."""
    begins = np.asarray(begins, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if np.any(ends <= begins):
        raise MeasureError("empty window")
    return (integral_at(t, v, ends) - integral_at(t, v, begins)) / (ends - begins)


def period_means(t, v, start, period, count):
    """Time-weighted mean of v over each of count whole periods from start."""
    begins = start + np.arange(count) * period
    return window_means(t, v, begins, begins + period)


def before_pulse(t, v, start, period, count, span=BEFORE_SPAN):
    """Mean of v over span before the pulse that ends each of count periods."""
    ends = start + (np.arange(count) + 1) * period
    return window_means(t, v, ends - span, ends)


def whole_periods(t, start, period):
    """Number of whole periods between start and the end of the data."""
    if not period > 0:
        raise MeasureError(f"period of {period:g} s")
    if not t[0] + DC_SPAN <= start < t[-1]:
        raise MeasureError(f"train start {start:g} s leaves no {DC_SPAN:g} s of DC before it "
                           f"inside the data ({t[0]:g} s to {t[-1]:g} s)")
    return int(np.floor((t[-1] - start) / period * (1 + 1e-9)))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def slope(times, values):
    """Least-squares slope of values against times."""
    return float(np.polyfit(times - times[0], values, 1)[0])


def exponential_fit(times, values):
    """Settled value, time constant and amplitude of a + b exp(-(t - t0)/tau).

    tau is searched on a log scale within TAU_RANGE of the fit span; a best
    tau at either end means the data do not show an exponential settling.
    """
    if times.size < LEAST_PERIODS:
        raise MeasureError(f"{times.size} periods to fit, {LEAST_PERIODS} or more needed")
    span = times[-1] - times[0]
    offsets = (times - times[0]) / span

    def residual(log_tau):
        shape = np.exp(-offsets / np.exp(log_tau))
        design = np.column_stack([np.ones_like(shape), shape])
        coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
        return float(np.sum((design @ coefficients - values) ** 2)), coefficients

    low, high = np.log(TAU_RANGE[0]), np.log(TAU_RANGE[1])
    best = minimize_scalar(lambda x: residual(x)[0], bounds=(low, high), method="bounded",
                           options={"xatol": 1e-6})
    edge = 1e-3 * (high - low)
    if best.x < low + edge or best.x > high - edge:
        raise MeasureError(f"no exponential settling within {TAU_RANGE[0]:g} to "
                           f"{TAU_RANGE[1]:g} times the {span:g} s fit span")
    _, (settled, amplitude) = residual(best.x)
    return float(settled), float(np.exp(best.x) * span), float(amplitude)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def train_baseline(t, x, ref, control, drawn, cell, start, period):
    """Figures of X under a pulse train against X under the same mean as DC.

    x, ref: the node and its reference; control: the integrator node;
    drawn: the DC current drawn until start; cell: the pulse current.
    Shifts are train less DC, in volts; drifts in volts per second.
    """
    count = whole_periods(t, start, period)
    final = max(1, int(round(FINAL_SHARE * count)))
    fitted = int(round(FIT_SHARE * count))
    if fitted < LEAST_PERIODS:
        raise MeasureError(f"{count} whole periods of the train, "
                           f"{int(np.ceil(LEAST_PERIODS / FIT_SHARE))} or more needed")
    level = x - ref

    # DC reference
    dc_level = baseline(t, level, start, DC_SPAN)
    dc_control = baseline(t, control, start, DC_SPAN)
    dc_current = baseline(t, drawn, start, DC_SPAN)
    if not dc_current > 0:
        raise MeasureError(f"DC current before the train is {dc_current:g} A")

    # each period
    centres = start + (np.arange(count) + 0.5) * period
    means = period_means(t, level, start, period, count)
    befores = before_pulse(t, level, start, period, count)
    currents = period_means(t, cell, start, period, count)
    ends = np.interp(start + (np.arange(count) + 1) * period, t, control)

    # final levels and drifts
    tail = slice(count - final, count)
    train_current = float(np.mean(currents[tail]))
    if not train_current > 0:
        raise MeasureError(f"mean pulse current is {train_current:g} A")
    figures = {
        "periods": count,
        "dc_current": dc_current,
        "train_current": train_current,
        "dc_level": dc_level,
        "mean_shift": float(np.mean(means[tail])) - dc_level,
        "before_shift": float(np.mean(befores[tail])) - dc_level,
        "control_shift": float(ends[-1]) - dc_control,
        "control_drift": slope(centres[tail], ends[tail]),
        "mean_drift": slope(centres[tail], means[tail]),
        "before_drift": slope(centres[tail], befores[tail]),
        "final_from": float(start + (count - final) * period),
    }

    # settled values by extrapolation
    fit = slice(count - fitted, count)
    settled, tau, _ = exponential_fit(centres[fit], means[fit])
    figures["mean_shift_settled"] = settled - dc_level
    figures["tau"] = tau
    settled, _, _ = exponential_fit(centres[fit], befores[fit])
    figures["before_shift_settled"] = settled - dc_level
    settled, _, _ = exponential_fit(centres[fit], ends[fit])
    figures["control_shift_settled"] = settled - dc_control
    figures["fit_from"] = float(start + (count - fitted) * period)
    return figures
