# =============================================================================
# test_bandwidth.py    -3 dB bandwidth
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import MeasureError, raw
from sahtia_meas.bandwidth import bw_3db, x_pole_capacitance

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(3, 9, 121)


def one_pole(freq, pole, gain=1.0):
    return gain / (1 + 1j * freq / pole)


@pytest.mark.parametrize("pole", [12.5e6, 6.25e6, 25e6])
def test_one_pole(pole):
    assert bw_3db(FREQ, one_pole(FREQ, pole, gain=3e3)) == pytest.approx(pole, rel=0.01)


def test_two_equal_poles():
    response = one_pole(FREQ, 12.5e6) ** 2
    expected = 12.5e6 * np.sqrt(np.sqrt(2) - 1)
    assert bw_3db(FREQ, response) == pytest.approx(expected, rel=0.01)


def test_first_fall_is_taken():
    response = one_pole(FREQ, 2e6) + 0.9 * (FREQ > 50e6)
    assert bw_3db(FREQ, response) == pytest.approx(2e6, rel=0.01)


def test_peaking_before_the_fall():
    pole, q = 20e6, 2.0
    s = 1j * FREQ / pole
    response = 1 / (s ** 2 + s / q + 1)
    result = bw_3db(FREQ, response)
    magnitude = abs(1 / ((1j * result / pole) ** 2 + 1j * result / pole / q + 1))
    assert result > pole
    assert 20 * np.log10(magnitude) == pytest.approx(-3.0, abs=0.05)


def test_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        bw_3db(FREQ, one_pole(FREQ, 10e9))


@pytest.mark.parametrize("freq, response", [
    (FREQ[::-1], one_pole(FREQ[::-1], 12.5e6)),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0)),
    (FREQ, np.zeros_like(FREQ)),
    (FREQ[:1], np.ones(1)),
])
def test_bad_input(freq, response):
    with pytest.raises(MeasureError):
        bw_3db(freq, response)


def test_ngspice_one_pole():
    data = raw.load(CASES / "one_pole_ac.raw", ["v(z)"])
    assert bw_3db(data["frequency"], data["v(z)"]) == pytest.approx(12.5e6, rel=0.01)


# -----------------------------------------------------------------------------
# X capacitance from the ratio
# -----------------------------------------------------------------------------

def test_x_capacitance_known():
    # ratio 1/sqrt(2) puts the X pole at the low-gain bandwidth
    capacitance = x_pole_capacitance(2 ** -0.5, 10e6, 16e3)
    assert capacitance == pytest.approx(1 / (2 * np.pi * 16e3 * 10e6), rel=1e-6)


def test_x_capacitance_lower_ratio_means_more():
    assert x_pole_capacitance(0.5, 10e6, 16e3) == pytest.approx(
        np.sqrt(3) / (2 * np.pi * 16e3 * 10e6), rel=1e-6)
    assert x_pole_capacitance(0.5, 10e6, 16e3) > x_pole_capacitance(0.8, 10e6, 16e3)


@pytest.mark.parametrize("ratio, bw, zt", [
    (1.0, 10e6, 16e3), (1.2, 10e6, 16e3), (0.8, 0.0, 16e3), (0.8, 10e6, -1.0),
    (float("nan"), 10e6, 16e3), (0.8, float("inf"), 16e3)])
def test_x_capacitance_bad_input(ratio, bw, zt):
    with pytest.raises(MeasureError):
        x_pole_capacitance(ratio, bw, zt)
