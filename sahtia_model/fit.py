# =============================================================================
# fit.py    port quantities and their fits
# =============================================================================

import numpy as np

from . import ModelError

# Largest rms misfit of one fit over its band, relative to the data
FIT_TOLERANCE = 0.10


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _checked(freq, *responses):
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(response) for response in responses]
    if freq.ndim != 1 or freq.size < 2:
        raise ModelError("frequency must be a list of two or more points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelError("frequency must be positive and increasing")
    for array in arrays:
        if array.shape != freq.shape:
            raise ModelError("every response must have one value for each frequency")
        if not np.all(np.isfinite(array)):
            raise ModelError("response holds NaN or infinite values")
    return freq, arrays


def _band(freq, band):
    low, high = band
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than four points between {low:g} and {high:g} Hz")
    return inside


def _misfit(measured, fitted, what):
    error = float(np.sqrt(np.mean(np.abs(fitted / measured - 1) ** 2)))
    if not error <= FIT_TOLERANCE:
        raise ModelError(f"{what} misses its data by {error * 100:.1f}% rms, "
                         f"more than {FIT_TOLERANCE * 100:g}%")
    return error


def _solve(matrix, target, weight):
    """Real least squares of a complex system, each row scaled by weight."""
    rows = matrix * weight[:, None]
    right = target * weight
    stacked = np.vstack([rows.real, rows.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([right.real, right.imag]), rcond=None)
    return solution


# -----------------------------------------------------------------------------
# Port quantities from the block benches
# -----------------------------------------------------------------------------

def y_impedance(v_y, y_detector):
    """Conveyor's own impedance at Y, with 1 A drawn out of the Y node.

    The detector beside Y takes v_y * y_detector of that current, and the
    rest comes out of the conveyor.
    """
    drawn = 1 + v_y * y_detector
    if np.any(np.abs(drawn) == 0):
        raise ModelError("no current is drawn from the conveyor at Y")
    return -v_y / drawn, drawn


def current_transfer(v_x, drawn, z_x):
    """Current pushed into X over current drawn out of Y."""
    return v_x / (drawn * z_x)


def z_impedance(v_z, y_load):
    """Conveyor's own impedance at Z, with 1 A pushed into the Z node."""
    return 1 / (1 / v_z - y_load)


def voltage_transfer(v_x, v_z, z_z, y_load):
    """Open-circuit Z over X, with the load current's drop across Z added back."""
    return v_z * (1 + z_z * y_load) / v_x


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def series_rl(freq, impedance, band):
    """Resistance and inductance of R + jwL fitted to an impedance."""
    freq, (impedance,) = _checked(freq, impedance)
    inside = _band(freq, band)
    f, z = freq[inside], impedance[inside]
    omega = 2 * np.pi * f
    matrix = np.column_stack([np.ones_like(z), 1j * omega])
    resistance, inductance = _solve(matrix, z, 1 / np.abs(z))
    if not resistance > 0:
        raise ModelError(f"fitted resistance {resistance:g} Ohm is not positive")
    inductance = max(inductance, 0.0)
    _misfit(z, resistance + 1j * omega * inductance, "R + jwL")
    return float(resistance), float(inductance)


def shunt_rc(freq, impedance, band):
    """Resistance and capacitance of R parallel C fitted to an impedance."""
    freq, (impedance,) = _checked(freq, impedance)
    inside = _band(freq, band)
    f, admittance = freq[inside], 1 / impedance[inside]
    omega = 2 * np.pi * f
    matrix = np.column_stack([np.ones_like(admittance), 1j * omega])
    conductance, capacitance = _solve(matrix, admittance, 1 / np.abs(admittance))
    if not conductance > 0:
        raise ModelError(f"fitted conductance {conductance:g} S is not positive")
    if not capacitance > 0:
        raise ModelError(f"fitted capacitance {capacitance:g} F is not positive")
    _misfit(admittance, conductance + 1j * omega * capacitance, "R parallel C")
    return float(1 / conductance), float(capacitance)


def damped_rl(freq, impedance, band):
    """R, L and the shunt resistance across L, fitted to R + (jwL parallel Rp).

    The follower's output impedance rises from its closed-loop resistance
    like an inductance, and levels off at its open-loop resistance. A bare
    R + jwL would resonate with the load, so L carries its shunt.
    """
    from scipy.optimize import least_squares

    freq, (impedance,) = _checked(freq, impedance)
    inside = _band(freq, band)
    f, z = freq[inside], impedance[inside]
    omega = 2 * np.pi * f

    def model(values):
        resistance, inductance, shunt = np.exp(values)
        return resistance + 1j * omega * inductance * shunt / (shunt + 1j * omega * inductance)

    def residual(values):
        error = model(values) / z - 1
        return np.concatenate([error.real, error.imag])

    resistance = max(float(z[0].real), 1e-3)
    rise = z - resistance
    inductance = float(np.median(np.abs(rise.imag) / omega)) or 1e-9
    shunt = max(float(np.max(np.abs(rise))), resistance)
    start = np.log([resistance, inductance, shunt])
    result = least_squares(residual, start, x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise ModelError(f"R + (jwL parallel Rp) did not converge: {result.message}")
    resistance, inductance, shunt = np.exp(result.x)
    _misfit(z, model(result.x), "R + (jwL parallel Rp)")
    return float(resistance), float(inductance), float(shunt)


def one_pole(freq, response, band):
    """DC gain and pole frequency of gain / (1 + jf/pole), fitted to the magnitude.

    The gain, with its sign, is the response at the lowest frequency. The
    stages of the model follow each other with no loop between them, so the
    magnitude of each sets the bandwidth, and the pole is fitted to it alone:
    |gain/h|^2 - 1 = (f/pole)^2 is linear in 1/pole^2.
    """
    freq, (response,) = _checked(freq, response)
    inside = _band(freq, band)
    gain = float(np.real(response[0]))
    if abs(gain) == 0 or abs(np.imag(response[0])) > 0.1 * abs(gain):
        raise ModelError(f"transfer at {freq[0]:g} Hz is not real: {response[0]:.4g}")
    f, magnitude = freq[inside], np.abs(response[inside])
    rise = (gain / magnitude) ** 2 - 1
    weight = (f / f[-1]) ** 2
    inverse_square = float(np.sum(weight * rise * f ** 2) / np.sum(weight * f ** 4))
    if not inverse_square > 0:
        raise ModelError("transfer does not fall with frequency, so it has no pole in the band")
    pole = float(1 / np.sqrt(inverse_square))
    _misfit(magnitude, np.abs(gain) / np.sqrt(1 + (f / pole) ** 2), "one-pole transfer")
    return gain, pole


def detector_noise(freq, density, y_detector, band):
    """Series voltage and shunt current of the input noise, each white and flicker.

    The input-referred current density is fitted as
    in^2 + kf/f + (en^2 + kfe/f) |y_detector|^2, each term non-negative.
    Returns en, kfe, in and kf.
    """
    from scipy.optimize import nnls

    freq, (density, y_detector) = _checked(freq, density, y_detector)
    if np.any(np.asarray(density).imag != 0) or np.any(np.real(density) <= 0):
        raise ModelError("noise density must be real and positive")
    inside = _band(freq, band)
    f, s = freq[inside], np.real(density[inside]) ** 2
    admittance = np.abs(y_detector[inside]) ** 2
    matrix = np.column_stack([admittance, admittance / f, np.ones_like(f), 1 / f])
    weight = 1 / s
    solution, _ = nnls(matrix * weight[:, None], s * weight)
    series, series_flicker, shunt, shunt_flicker = solution
    terms = (float(np.sqrt(series)), float(series_flicker), float(np.sqrt(shunt)), float(shunt_flicker))
    _misfit(np.sqrt(s), noise_density(f, y_detector[inside], *terms), "input noise")
    return terms


def noise_density(freq, y_detector, en, kfe, inw, kf):
    """Input-referred current density of the fitted terms with a given detector."""
    freq = np.asarray(freq, dtype=float)
    return np.sqrt(inw ** 2 + kf / freq + (en ** 2 + kfe / freq) * np.abs(y_detector) ** 2)


def integrated_rms(freq, density, band=None):
    """Rms of a noise density (per root hertz) integrated over its frequencies.

    With a band, the density must span it, and only the points inside count.
    """
    freq, (density,) = _checked(freq, density)
    if np.any(np.asarray(density).imag != 0) or np.any(np.real(density) < 0):
        raise ModelError("noise density must be real and non-negative")
    if band is not None:
        low, high = band
        # Relative slack for the sweep's own rounding of its end points
        if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
            raise ModelError(f"noise spans {freq[0]:g} to {freq[-1]:g} Hz, "
                             f"not {low:g} to {high:g} Hz")
        inside = _band(freq, (low * (1 - 1e-6), high * (1 + 1e-6)))
        freq, density = freq[inside], density[inside]
    return float(np.sqrt(np.trapezoid(np.real(density) ** 2, freq)))
