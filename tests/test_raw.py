# =============================================================================
# test_raw.py    raw file reading and its failures
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import MeasureError, raw

CASES = Path(__file__).parent / "cases"


def binary_offset(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


# -----------------------------------------------------------------------------
# Good files
# -----------------------------------------------------------------------------

def test_ac_sweep_is_complex_on_a_real_axis():
    data = raw.load(CASES / "one_pole_ac.raw", ["v(z)"])
    assert set(data) == {"frequency", "v(z)"}
    assert data["frequency"].dtype == float
    assert np.iscomplexobj(data["v(z)"])
    assert data["frequency"][0] == pytest.approx(1e3)
    assert data["frequency"][-1] == pytest.approx(1e9)
    assert abs(data["v(z)"][0]) == pytest.approx(1.0, abs=1e-6)


def test_transient_is_real():
    data = raw.load(CASES / "rc_pulse.raw", ["v(z)", "V(ZN)"])
    assert set(data) == {"time", "v(z)", "V(ZN)"}
    assert data["time"][-1] == pytest.approx(700e-9)
    assert not np.iscomplexobj(data["v(z)"])
    assert data["v(z)"].max() > 0.04
    assert data["V(ZN)"].min() < -0.04


# -----------------------------------------------------------------------------
# Bad files
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        raw.load(tmp_path / "absent.raw", ["v(z)"])


def test_missing_vector():
    with pytest.raises(MeasureError, match="no vector v\\(y\\)"):
        raw.load(CASES / "rc_pulse.raw", ["v(y)"])


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_file(tmp_path, keep):
    data = (CASES / "rc_pulse.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(MeasureError):
        raw.load(path, ["v(z)"])


def test_truncated_header(tmp_path):
    path = tmp_path / "header.raw"
    path.write_bytes((CASES / "rc_pulse.raw").read_bytes()[:120])
    with pytest.raises(MeasureError):
        raw.load(path, ["v(z)"])


def test_overwritten_header(tmp_path):
    data = bytearray((CASES / "rc_pulse.raw").read_bytes())
    data[:200] = b"#" * 200
    path = tmp_path / "garbled.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(MeasureError):
        raw.load(path, ["v(z)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError):
        raw.load(path, ["v(z)"])


def test_nan_in_vector(tmp_path):
    data = (CASES / "rc_pulse.raw").read_bytes()
    start = binary_offset(data)
    table = np.frombuffer(data[start:], dtype="<f8").reshape(-1, 3).copy()
    table[100, 1] = np.nan
    path = tmp_path / "nan.raw"
    path.write_bytes(data[:start] + table.tobytes())
    with pytest.raises(MeasureError, match="NaN"):
        raw.load(path, ["v(z)"])
    assert raw.load(path, ["v(zn)"])["v(zn)"].size == table.shape[0]
