# =============================================================================
# test_model_records.py    pulse trains and fit records of the model
# =============================================================================

import json
import re

import numpy as np
import pytest

from sahtia_meas import MeasureError
from sahtia_model import ModelError, records


def test_overlapping_pulses_add():
    times, current = map(np.array, zip(*records.pulse_points([100e-9, 110e-9], 400e-9)))
    level = lambda time: np.interp(time, times, current)
    assert level(105e-9) == pytest.approx(16e-6)
    assert level(120e-9) == pytest.approx(32e-6)
    assert level(135e-9) == pytest.approx(16e-6)
    assert level(300e-9) == 0


def test_heights_over_the_level_before():
    time = np.linspace(0, 1e-6, 10001)
    voltage = 0.3 + 0.2 * ((time > 200e-9) & (time < 250e-9)) - 0.1 * (time > 600e-9)
    assert records.heights(time, voltage, [(200e-9, 1), (600e-9, 2)]) == pytest.approx([0.2, 0.0], abs=1e-9)


def test_heights_outside_the_run_fail():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        records.heights(time, np.zeros_like(time), [(0.99e-6, 1)])


def test_random_train_is_repeatable():
    first, second = records.random_train(), records.random_train()
    assert first == second
    assert 150 < len(first[0]) < 250


def test_missing_fit_fails(tmp_path):
    with pytest.raises(ModelError, match="no fit for tt"):
        records.fitted(tmp_path, "tt")


def test_garbled_fit_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"vdd": 1.8, "parameters": {}}))
    with pytest.raises(ModelError, match="unreadable"):
        records.fitted(tmp_path, "tt")


def saved_runs(folder, figures):
    runs = folder / "runs"
    fit = runs / "spec" / "model" / "tt"
    fit.mkdir(parents=True)
    (fit / "model.json").write_text(json.dumps({"vdd": 1.8, "parameters": {}, "ports": {},
                                                "figures": figures}))
    for name in ("header.spice", "harness_flat.inc"):
        (fit / name).write_text("* case\n")
    entry = {"single_mv": 235.6, "double_mv": 471.2, "ratio": 2.0, "arrivals": 190,
             "random_single_mv": 235.6, "random_double_mv": 471.2, "piled_up_pct": 40.0}
    train = folder / "train.json"
    train.write_text(json.dumps({"runs": str(runs), "seed": 20240, "corners": {"tt": entry}}))
    return runs, train


def test_record_gives_noise_comparison(tmp_path):
    runs, train = saved_runs(tmp_path, {"noise_error_60p_pct": 17.262, "noise_error_1280p_pct": -0.5789,
                                        "in_rms_60p_ua": 0.17118})
    text = records.record(runs, tmp_path / "no_sweep.csv", train, tmp_path / "model_runs.rst").read_text()
    rows = {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line) for line in text.splitlines())}
    assert rows["input noise, 60 pF, model error (%)"] == ["17.26", "not run", "not run", "not run"]
    assert rows["input noise, 1280 pF, model error (%)"][0] == "-0.5789"
    assert rows["input noise, 60 pF, transistors (uA)"][0] == "0.1712"
    assert "16 kOhm with 60 pF and 1280 pF detectors, which the fit did not see" in text


def test_record_says_ratio_is_two_by_construction(tmp_path):
    runs, train = saved_runs(tmp_path, {})
    text = records.record(runs, tmp_path / "no_sweep.csv", train, tmp_path / "model_runs.rst").read_text()
    section = text[text.index("3. Pulse trains"):]
    assert "two-photon ratio is exactly 2 by construction" in " ".join(section.split())
    assert "2.000" in section
