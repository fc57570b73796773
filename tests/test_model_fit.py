# =============================================================================
# test_model_fit.py    port quantities and fits of the model bench
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_model import ModelError, bench, decks, fit

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(4, 9, 101)
OMEGA = 2 * np.pi * FREQ
FULL = (1e4, 1e9)
PARAMETERS = {"vy": 0.3, "ry": 20, "ly": 25e-9, "beta": 0.99, "fbeta": 250e6, "rx": 16e3, "cx": 280e-15,
              "alpha": 0.95, "falpha": 40e6, "vz": 0.3, "rz": 14, "lz": 480e-9, "rzp": 105,
              "en": 15e-9, "kfe": 1.8e-9, "inw": 30e-12, "kf": 7e-17}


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


def test_noise_density():
    """15 nV/rtHz across 320 pF at 1 MHz is 30.16 pA/rtHz, beside 40 pA/rtHz of shunt noise."""
    density = fit.noise_density([1e6], 1j * 2 * np.pi * 1e6 * 320e-12, 15e-9, 0, 40e-12, 0)
    assert density == pytest.approx([np.hypot(40e-12, 30.159e-12)], rel=1e-4)


def test_noise_fit_predicts_other_detectors():
    """Terms fitted with 320 pF give the integrated noise with 60 pF and 1280 pF."""
    freq = np.logspace(3, 7, 81)
    detector = lambda cdet: 1j * 2 * np.pi * freq * cdet + 2 / (200e3 + 1 / (1j * 2 * np.pi * freq * 22e-15))
    terms = (15e-9, 1.8e-9, 30e-12, 7e-17)
    found = fit.detector_noise(freq, fit.noise_density(freq, detector(320e-12), *terms), detector(320e-12),
                               (1e3, 10e6))
    assert found == pytest.approx(terms, rel=1e-3)
    for cdet in (60e-12, 1280e-12):
        predicted = fit.integrated_rms(freq, fit.noise_density(freq, detector(cdet), *found), (1e3, 10e6))
        actual = fit.integrated_rms(freq, fit.noise_density(freq, detector(cdet), *terms), (1e3, 10e6))
        assert predicted == pytest.approx(actual, rel=1e-4)
    # Series noise grows with the detector, so 1280 pF gives more than 60 pF
    low, high = (fit.integrated_rms(freq, fit.noise_density(freq, detector(cdet), *found))
                 for cdet in (60e-12, 1280e-12))
    assert 4 < high / low < 30


def test_integrated_rms():
    freq = np.linspace(1e3, 10e6, 1001)
    assert fit.integrated_rms(freq, np.full_like(freq, 100e-12)) == pytest.approx(
        100e-12 * np.sqrt(10e6 - 1e3), rel=1e-9)


def test_integrated_rms_in_band():
    freq = np.linspace(1e2, 20e6, 200000)
    assert fit.integrated_rms(freq, np.full_like(freq, 100e-12), (1e3, 10e6)) == pytest.approx(
        100e-12 * np.sqrt(10e6 - 1e3), rel=1e-6)


def test_integrated_rms_short_of_band_fails():
    freq = np.logspace(4, 7, 61)
    with pytest.raises(ModelError, match="not 1000 to 1e\\+07 Hz"):
        fit.integrated_rms(freq, np.full_like(freq, 100e-12), (1e3, 10e6))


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


def copy_noise(folder, transistors, model, cdet="60p"):
    for name, case in ((f"blocks_noise_{cdet}.raw", transistors), (f"model_noise_{cdet}.raw", model)):
        if case is not None:
            (folder / name).write_bytes((CASES / case).read_bytes())


# 4kT/R at 27 C over 1 kHz to 10 MHz
THERMAL_16K = np.sqrt(4 * 1.380649e-23 * 300.15 / 16e3 * (10e6 - 1e3))


@pytest.mark.parametrize("transistors, model, ratio", [
    ("resistor_noise_16k.raw", "resistor_noise_4k.raw", 2.0),
    ("resistor_noise_4k.raw", "resistor_noise_16k.raw", 0.5),
])
def test_noise_check(tmp_path, transistors, model, ratio):
    """Model over transistors from the two raw files, in both orders."""
    copy_noise(tmp_path, transistors, model)
    found = bench.noise_check(tmp_path, ("60p",))["60p"]
    smaller = min(found.values())
    assert smaller == pytest.approx(THERMAL_16K, rel=2e-3)
    assert found["model"] / found["transistors"] == pytest.approx(ratio, rel=1e-3)
    values = bench.figures(PARAMETERS, {"3": {"rx": 16e3, "cx": 300e-15}},
                           {"bw_model": 18e6, "bw_transistors": 18e6, "in_rms": 1e-6,
                            "noise": {"60p": found}})
    assert values["noise_error_60p_pct"] == pytest.approx((ratio - 1) * 100, abs=0.2)
    assert values["in_rms_60p_ua"] == pytest.approx(found["transistors"] * 1e6)
    assert values["in_rms_60p_model_ua"] == pytest.approx(found["model"] * 1e6)


@pytest.mark.parametrize("transistors, model", [
    ("resistor_noise_16k.raw", None),
    (None, "resistor_noise_16k.raw"),
])
def test_missing_noise_raw_fails(tmp_path, transistors, model):
    copy_noise(tmp_path, transistors, model)
    with pytest.raises(ModelError, match="no raw file"):
        bench.noise_check(tmp_path, ("60p",))


def test_garbled_noise_raw_fails(tmp_path):
    copy_noise(tmp_path, "resistor_noise_16k.raw", "resistor_noise_16k.raw")
    path = tmp_path / "model_noise_60p.raw"
    path.write_bytes(path.read_bytes()[:400])
    with pytest.raises(ModelError):
        bench.noise_check(tmp_path, ("60p",))


def test_noise_raw_of_another_analysis_fails(tmp_path):
    copy_noise(tmp_path, "resistor_noise_16k.raw", "one_pole_ac.raw")
    with pytest.raises(ModelError, match="no vector inoise_spectrum"):
        bench.noise_check(tmp_path, ("60p",))


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


# -----------------------------------------------------------------------------
# Compiled model
# -----------------------------------------------------------------------------

def test_model_noise_with_each_detector(tmp_path):
    """The compiled model's input noise follows its terms with each detector of one run."""
    text, outputs = decks.model_noise(CASES / "model_header.spice", CASES / "model_surroundings.spice",
                                      PARAMETERS, 1.8, 3, ("60p", "1280p"))
    decks.run(tmp_path, "model_noise.sp", text, outputs)
    terms = [PARAMETERS[name] for name in ("en", "kfe", "inw", "kf")]
    totals = {}
    for cdet, farads in (("60p", 60e-12), ("1280p", 1280e-12)):
        data = bench.load(tmp_path, f"model_noise_{cdet}.raw", ["inoise_spectrum"])
        freq = data["frequency"]
        expected = fit.noise_density(freq, 1j * 2 * np.pi * freq * farads, *terms)
        assert np.real(data["inoise_spectrum"]) == pytest.approx(expected, rel=1e-3)
        totals[cdet] = bench.integrated(tmp_path, f"model_noise_{cdet}.raw")
        assert totals[cdet] == pytest.approx(fit.integrated_rms(freq, expected), rel=1e-3)
    assert totals["1280p"] > 4 * totals["60p"]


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
