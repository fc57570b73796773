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


def x_pole_capacitance(ratio, bw_low, zt_high):
    """X node capacitance from the bandwidth ratio of two gain codes.

    Only the X pole moves with the code, so 1/ratio^2 - 1 = (bw_low/p_x)^2,
    and the capacitance is that of the high-gain resistor at the X pole.
    The result is an estimate, because the other poles are lumped into bw_low.
    """
    if not (np.isfinite(ratio) and np.isfinite(bw_low) and np.isfinite(zt_high)):
        raise MeasureError("ratio, bandwidth and transimpedance must be finite")
    if bw_low <= 0 or zt_high <= 0:
        raise MeasureError("bandwidth and transimpedance must be positive")
    if not 0 < ratio < 1:
        raise MeasureError(f"a ratio of {ratio:g} shows no X pole below the low-gain bandwidth")
    pole = bw_low / np.sqrt(1.0 / ratio ** 2 - 1.0)
    return float(1.0 / (2 * np.pi * zt_high * pole))
