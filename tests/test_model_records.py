# =============================================================================
# test_model_records.py    pulse trains and fit records of the model
# =============================================================================

import json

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
