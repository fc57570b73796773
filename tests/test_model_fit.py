# =============================================================================
# test_model_fit.py    port quantities and fits of the model bench
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_model import ModelError, bench, fit

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(4, 9, 101)
OMEGA = 2 * np.pi * FREQ
FULL = (1e4, 1e9)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_series_rl():
    assert fit.series_rl(FREQ, 19 + 1j * OMEGA * 25e-9, FULL) == pytest.approx((19, 25e-9), rel=1e-6)


def test_shunt_rc():
    impedance = 8.2e3 / (1 + 1j * OMEGA * 8.2e3 * 280e-15)
    assert fit.shunt_rc(FREQ, impedance, FULL) == pytest.approx((8.2e3, 280e-15), rel=1e-6)


def test_damped_rl():
    inductance, shunt = 480e-9, 105.0
    impedance = 14 + 1j * OMEGA * inductance * shunt / (shunt + 1j * OMEGA * inductance)
    assert fit.damped_rl(FREQ, impedance, (1e5, 1e8)) == pytest.approx((14, inductance, shunt), rel=1e-3)


@pytest.mark.parametrize("gain, pole", [(0.955, 40e6), (0.999, 250e6), (-0.955, 40e6)])
def test_one_pole_keeps_gain_and_sign(gain, pole):
    result = fit.one_pole(FREQ, gain / (1 + 1j * FREQ / pole), (1e5, 3e8))
    assert result == pytest.approx((gain, pole), rel=1e-3)


def test_noise_terms():
    admittance = 1j * OMEGA * 320e-12
    series, series_flicker, shunt, shunt_flicker = 15e-9, 1.8e-9, 40e-12, 7e-17
    density = np.sqrt(shunt ** 2 + shunt_flicker / FREQ
                      + (series ** 2 + series_flicker / FREQ) * np.abs(admittance) ** 2)
    result = fit.detector_noise(FREQ, density, admittance, FULL)
    assert result == pytest.approx((series, series_flicker, shunt, shunt_flicker), rel=1e-3)


def test_integrated_rms():
    freq = np.linspace(1e3, 10e6, 1001)
    assert fit.integrated_rms(freq, np.full_like(freq, 100e-12)) == pytest.approx(
        100e-12 * np.sqrt(10e6 - 1e3), rel=1e-9)


def test_ports_from_sweeps():
    """The conveyor's own Y impedance and beta from the node voltages of one sweep."""
    z_y, beta, z_x = 19 + 1j * OMEGA * 25e-9, 0.99 / (1 + 1j * FREQ / 250e6), 8e3 + 0j
    y_detector = 1j * OMEGA * 320e-12
    drawn = 1 / (1 + z_y * y_detector)
    v_y = -z_y * drawn
    found, found_drawn = fit.y_impedance(v_y, y_detector)
    assert found == pytest.approx(z_y, rel=1e-9)
    assert fit.current_transfer(beta * drawn * z_x, found_drawn, z_x) == pytest.approx(beta, rel=1e-9)


def test_z_port_from_sweeps():
    z_z, alpha, y_load = 14 + 1j * OMEGA * 0.4e-6, 0.95 / (1 + 1j * FREQ / 40e6), 1j * OMEGA * 6e-12
    pushed = 1 / (1 / z_z + y_load)
    loaded = alpha / (1 + z_z * y_load)
    found = fit.z_impedance(pushed, y_load)
    assert found == pytest.approx(z_z, rel=1e-9)
    assert fit.voltage_transfer(np.ones_like(FREQ), loaded, found, y_load) == pytest.approx(alpha, rel=1e-9)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_misfit_fails():
    two_poles = 1 / (1 + 1j * FREQ / 20e6) ** 2
    with pytest.raises(ModelError, match="misses its data"):
        fit.one_pole(FREQ, two_poles, FULL)


def test_rising_transfer_fails():
    with pytest.raises(ModelError, match="no pole"):
        fit.one_pole(FREQ, 1 + 1j * FREQ / 1e8, (1e5, 1e8))


def test_negative_resistance_fails():
    with pytest.raises(ModelError, match="not positive"):
        fit.series_rl(FREQ, -19 + 1j * OMEGA * 25e-9, FULL)


@pytest.mark.parametrize("freq, response", [
    (FREQ[::-1], np.ones(FREQ.size)),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0)),
    (FREQ[:50], np.ones(FREQ.size)),
])
def test_bad_arrays_fail(freq, response):
    with pytest.raises(ModelError):
        fit.shunt_rc(freq, response, FULL)


def test_band_without_points_fails():
    with pytest.raises(ModelError, match="fewer than four"):
        fit.series_rl(FREQ, 19 + 0 * FREQ, (2e9, 3e9))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ModelError, match="no raw file"):
        bench.extract(tmp_path)


def test_garbled_raw_fails(tmp_path):
    for name in ("blocks_op.raw", "blocks_y.raw"):
        (tmp_path / name).write_bytes((CASES / "one_pole_ac.raw").read_bytes()[:300])
    with pytest.raises(ModelError):
        bench.extract(tmp_path)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


# -----------------------------------------------------------------------------
# Compiled model
# -----------------------------------------------------------------------------

def test_model_transfer(tmp_path):
    """Current drawn out of Y raises X and Z by beta rx and alpha beta rx."""
    import shutil
    import subprocess

    from sahtia_meas import raw
    from sahtia_meas.bandwidth import bw_3db

    deck = (CASES / "vcii_model.sp").read_text().replace(
        "../../build/model/vcii.osdi", str(Path(__file__).resolve().parents[1] / "build/model/vcii.osdi"))
    (tmp_path / "vcii_model.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", "vcii_model.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:]
    data = raw.load(tmp_path / "vcii_model.raw", ["v(z)", "v(x)", "v(y)"])
    assert data["v(x)"][0].real == pytest.approx(0.99 * 8e3, rel=1e-3)
    assert data["v(z)"][0].real == pytest.approx(0.95 * 0.99 * 8e3, rel=1e-3)
    assert data["v(y)"][0].real == pytest.approx(-20, rel=1e-3)

    # Y pole of 20 Ohm with 320 pF, X pole, follower pole and Z port in turn
    expected = np.abs(0.99 * 0.95 * 8e3 / (1 + (20 + 1j * OMEGA * 25e-9) * 1j * OMEGA * 320e-12)
                      / (1 + 1j * FREQ / 250e6) / (1 + 1j * OMEGA * 8e3 * 280e-15)
                      / (1 + 1j * FREQ / 40e6))
    z_z = 14 + 1j * OMEGA * 480e-9 * 105 / (105 + 1j * OMEGA * 480e-9)
    expected = expected / np.abs(1 + z_z * 1j * OMEGA * 6e-12)
    assert bw_3db(data["frequency"], data["v(z)"]) == pytest.approx(bw_3db(FREQ, expected), rel=0.01)
