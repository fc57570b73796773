# =============================================================================
# pulse.py    baseline, peak and settling of pulse responses
# =============================================================================

import numpy as np

from . import MeasureError

TIME_TOLERANCE = 1e-12


def window(t, v, start, stop):
    """Samples of v from start to stop, with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if not stop > start:
        raise MeasureError(f"empty window from {start:g} s to {stop:g} s")
    if start < t[0] - TIME_TOLERANCE or stop > t[-1] + TIME_TOLERANCE:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the data "
                           f"({t[0]:g} s to {t[-1]:g} s)")
    start = max(start, t[0])
    stop = min(stop, t[-1])
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"signal holds NaN between {start:g} s and {stop:g} s")
    return times, values


def baseline(t, v, t0, span):
    """Time-weighted mean of v over span seconds before t0."""
    times, values = window(t, v, t0 - span, t0)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def peak(t, v, start, stop, base):
    """Largest rise of v above base between start and stop.

    A response that only falls gives a small or negative figure.
    """
    times, values = window(t, v, start, stop)
    return float(np.max(values) - base)


def largest_deviation(t, v, start, stop, base):
    """Largest |v - base| between start and stop, either sign."""
    times, values = window(t, v, start, stop)
    return float(np.max(np.abs(values - base)))


def outside_band(t, v, start, stop, low, high):
    """Largest distance of v outside the band low to high between start and stop."""
    times, values = window(t, v, start, stop)
    above = np.max(values - max(low, high))
    below = np.max(min(low, high) - values)
    return float(max(above, below, 0.0))


def settle_within(t, v, start, stop, base, band):
    """Seconds after start until |v - base| stays within band up to stop.

    Returns (seconds, state). The state is "settled", "outside" when v is
    out of the band at stop, or "never" when no sample from start to stop
    lies in it; both of the latter come with stop - start, a lower bound.
    """
    if not (np.isfinite(band) and band > 0):
        raise MeasureError(f"no settling band of {band:g}")
    times, values = window(t, v, start, stop)
    deviation = np.abs(values - base)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0, "settled"
    if outside.size == times.size:
        return float(stop - start), "never"
    last = outside[-1]
    if last == times.size - 1:
        return float(stop - start), "outside"

    # crossing back into the band, between the last sample out and the next
    high, low = deviation[last], deviation[last + 1]
    crossing = times[last] + (times[last + 1] - times[last]) * (high - band) / (high - low)
    return float(crossing - start), "settled"


def settle_time(t, v, t_end, base, peak, stop, fraction=0.01):
    """Seconds after t_end until |v - base| stays within fraction x |peak| up to stop.

    Returns (seconds, settled). When v is still outside the band at stop,
    the result is (stop - t_end, False), a lower bound.
    """
    band = fraction * abs(peak)
    if not (np.isfinite(band) and band > 0):
        raise MeasureError(f"no settling band for a peak of {peak:g}")
    seconds, state = settle_within(t, v, t_end, stop, base, band)
    return seconds, state == "settled"
