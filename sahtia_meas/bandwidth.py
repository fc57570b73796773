# =============================================================================
# bandwidth.py    -3 dB bandwidth of a frequency response
# =============================================================================

import numpy as np

from . import MeasureError


def bw_3db(freq, h):
    """Frequency where |h| first falls 3 dB below its value at the lowest frequency.

    The crossing is interpolated linearly in dB against log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if freq.shape != magnitude.shape or freq.size < 2:
        raise MeasureError("frequency and response must be equal arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("frequency response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if magnitude[0] == 0:
        raise MeasureError("response is zero at the lowest frequency")

    # a zero magnitude is taken as -300 dB to keep the interpolation finite
    with np.errstate(divide="ignore"):
        relative_db = np.maximum(20 * np.log10(magnitude / magnitude[0]), -300.0)
    below = np.nonzero(relative_db <= -3.0)[0]
    if below.size == 0:
        raise MeasureError(f"response never falls 3 dB below its value at {freq[0]:g} Hz "
                           f"(sweep ends at {freq[-1]:g} Hz)")

    index = below[0]
    above_db, below_db = relative_db[index - 1], relative_db[index]
    log_low, log_high = np.log10(freq[index - 1]), np.log10(freq[index])
    share = (above_db + 3.0) / (above_db - below_db)
    return float(10 ** (log_low + share * (log_high - log_low)))


def x_time_constant(freq, high, low):
    """Resistance ratio k and X time constant of the higher gain code, from two codes' responses.

    The codes differ only at X, where R_high with C_high stands against R_low with
    C_low, so whatever the other poles the ratio of the responses is

        high / low = k (1 + s R_low C_low) / (1 + s R_high C_high),    k = R_high / R_low

    The capacitances may differ, because a gain string is seen differently from each
    tap. The ratio is fitted by linear least squares from the lowest frequency up to
    three times the bandwidth of low, and the result is R_high C_high. The fit is
    refused when k is below 1.5 (swapped inputs among them), when the time constant is
    not positive, or when it misses the ratio by more than 5% anywhere in that band.
    """
    freq = np.asarray(freq, dtype=float)
    high, low = np.asarray(high), np.asarray(low)
    bandwidth = bw_3db(freq, low)
    band = freq <= 3 * bandwidth
    if high.shape != freq.shape or not np.all(np.isfinite(high)):
        raise MeasureError("the first response must be finite and as long as the frequencies")
    if np.any(high[band] == 0) or np.any(low[band] == 0):
        raise MeasureError("a response is zero in the band of the fit")
    if np.count_nonzero(band) < 4:
        raise MeasureError("fewer than four points below three times the low-gain bandwidth")

    # ratio = k + s k tau_low - s ratio tau_high, linear in k, k tau_low and tau_high,
    # with s taken in units of the bandwidth so that the columns are of one size
    scale = 2 * np.pi * bandwidth
    s = 2j * np.pi * freq[band] / scale
    ratio = high[band] / low[band]
    columns = np.column_stack([np.ones_like(s), s, -s * ratio])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([ratio.real, ratio.imag])
    k, zero, pole = np.linalg.lstsq(matrix, target, rcond=None)[0]

    # gain codes differ by a factor of 2 or more, and a ratio near 1 leaves k unsure
    if not k >= 1.5:
        raise MeasureError(f"the first response's low-frequency gain is {k:.3g} times the "
                           f"second's, less than 1.5, so no rise of the X resistance is seen")
    if not pole > 0:
        raise MeasureError(f"the responses' ratio gives an X time constant of {pole / scale:g} s")
    miss = np.max(np.abs(ratio - (k + s * zero) / (1 + s * pole)) / np.abs(ratio))
    if miss > 0.05:
        raise MeasureError(f"the responses' ratio is not that of one RC node "
                           f"({miss:.0%} off the best fit)")
    return float(k), float(pole / scale)


def x_pole_capacitance(freq, high, low, resistance):
    """X capacitance of the higher gain code, from two codes' responses and its X resistance.

    The capacitance is the time constant from x_time_constant over the resistance.
    The responses fix time constants only, since a current gain and C_X raised by one
    factor with R_X lowered by it leave them unchanged, so the resistance must come
    from elsewhere. The X node's own response per unit current gives it. The
    transimpedance also holds the current and follower gains, so with it the result
    reads high by their inverse (5% for a follower gain of 0.955).
    """
    if not (np.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"X resistance of {resistance:g} Ohm is not positive and finite")
    return x_time_constant(freq, high, low)[1] / resistance
