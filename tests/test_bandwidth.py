# =============================================================================
# test_bandwidth.py    -3 dB bandwidth
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import MeasureError, raw
from sahtia_meas.bandwidth import bw_3db, x_pole_capacitance, x_time_constant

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
# X time constant and capacitance from two codes
# -----------------------------------------------------------------------------

FOLLOWER = 0.955
BASE_POLES = (25e6, 36e6, 250e6, 265e6)
OTHER_POLES = (40e6, 20e6, 120e6, 530e6)


def x_node_response(resistance, capacitance, poles=BASE_POLES, gain=FOLLOWER):
    response = gain * resistance / (1 + 2j * np.pi * FREQ * resistance * capacitance)
    for pole in poles:
        response = response / (1 + 1j * FREQ / pole)
    return response


@pytest.mark.parametrize("poles", [BASE_POLES, OTHER_POLES])
@pytest.mark.parametrize("capacitance", [300e-15, 450e-15])
def test_x_capacitance_known(poles, capacitance):
    high = x_node_response(16e3, capacitance, poles)
    low = x_node_response(2e3, capacitance, poles)
    k, tau = x_time_constant(FREQ, high, low)
    assert k == pytest.approx(8.0, rel=1e-3)
    assert tau == pytest.approx(16e3 * capacitance, rel=1e-3)
    assert x_pole_capacitance(FREQ, high, low, 16e3) == pytest.approx(capacitance, rel=1e-3)


def test_x_capacitance_differs_between_codes():
    high = x_node_response(16e3, 300e-15)
    low = x_node_response(2e3, 200e-15)
    assert x_pole_capacitance(FREQ, high, low, 16e3) == pytest.approx(300e-15, rel=1e-3)


def test_x_capacitance_from_the_transimpedance_reads_high():
    high = x_node_response(16e3, 300e-15)
    low = x_node_response(2e3, 300e-15)
    result = x_pole_capacitance(FREQ, high, low, abs(high[0]))
    assert result == pytest.approx(300e-15 / FOLLOWER, rel=1e-3)


def test_x_capacitance_larger_means_more():
    small = x_pole_capacitance(FREQ, x_node_response(16e3, 300e-15),
                               x_node_response(2e3, 300e-15), 16e3)
    large = x_pole_capacitance(FREQ, x_node_response(16e3, 450e-15),
                               x_node_response(2e3, 450e-15), 16e3)
    assert large / small == pytest.approx(1.5, rel=1e-3)


def test_x_capacitance_swapped_codes():
    high = x_node_response(16e3, 300e-15)
    low = x_node_response(2e3, 300e-15)
    with pytest.raises(MeasureError, match="less than 1.5"):
        x_time_constant(FREQ, low, high)


def test_x_capacitance_equal_gains():
    with pytest.raises(MeasureError, match="less than 1.5"):
        x_time_constant(FREQ, one_pole(FREQ, 12.5e6), one_pole(FREQ, 25e6))


def test_x_capacitance_other_poles_moved():
    high = x_node_response(16e3, 300e-15, poles=(8e6, 36e6, 250e6, 265e6))
    low = x_node_response(2e3, 300e-15)
    with pytest.raises(MeasureError, match="not that of one RC node"):
        x_time_constant(FREQ, high, low)


@pytest.mark.parametrize("high, low, resistance", [
    (np.where(FREQ > 1e6, np.nan, 1.0), x_node_response(2e3, 300e-15), 16e3),
    (x_node_response(16e3, 300e-15)[:-1], x_node_response(2e3, 300e-15), 16e3),
    (x_node_response(16e3, 300e-15), np.zeros_like(FREQ), 16e3),
    (x_node_response(16e3, 300e-15), x_node_response(2e3, 300e-15), 0.0),
    (x_node_response(16e3, 300e-15), x_node_response(2e3, 300e-15), -16e3),
    (x_node_response(16e3, 300e-15), x_node_response(2e3, 300e-15), float("nan")),
    (x_node_response(16e3, 300e-15), x_node_response(2e3, 300e-15), float("inf")),
])
def test_x_capacitance_bad_input(high, low, resistance):
    with pytest.raises(MeasureError):
        x_pole_capacitance(FREQ, high, low, resistance)


@pytest.mark.parametrize("deck, capacitance", [
    ("x_pole", 300e-15), ("x_pole_other", 450e-15), ("x_pole_string", 300e-15)])
def test_ngspice_x_pole(deck, capacitance):
    high = raw.load(CASES / f"{deck}_16k.raw", ["v(z)", "v(x)"])
    low = raw.load(CASES / f"{deck}_2k.raw", ["v(z)", "v(x)"])
    freq = high["frequency"]
    resistance = abs(high["v(x)"][0])
    assert resistance == pytest.approx(16e3, rel=1e-4)
    assert x_pole_capacitance(freq, high["v(z)"], low["v(z)"], resistance) == pytest.approx(
        capacitance, rel=0.01)
