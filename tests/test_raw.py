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


# -----------------------------------------------------------------------------
# ASCII files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("source, names", [
    ("rc_pulse", ["v(z)", "v(zn)"]),
    ("one_pole_ac", ["v(z)"]),
])
def test_ascii_copy_reads_as_the_binary(source, names):
    binary = raw.load(CASES / f"{source}.raw", names)
    ascii = raw.load(CASES / f"{source}_ascii.raw", names)
    assert (CASES / f"{source}_ascii.raw").read_bytes().count(b"\nValues:\n") == 1
    assert set(ascii) == set(binary)
    for name, values in binary.items():
        assert ascii[name] == pytest.approx(values, rel=1e-12, abs=1e-30)


# -----------------------------------------------------------------------------
# Damaged bodies, made by damage_raw.py
# -----------------------------------------------------------------------------

SWEEPS = ["one_pole_ac", "one_pole_fast_ac", "rc_pulse", "startup_rc", "chain", "chain_train",
          "rc_pulse_ascii", "one_pole_ac_ascii"]
BINARY_ERRORS = {
    "zeroed_half": r"axis of .* (does not rise at point 1 \(0 to 0\)|starts at 0 Hz)",
    "zeroed_block": r"axis of .* does not rise at point \d+",
    "truncated": r"ends after \d+ of the \d+ points in its header and \d+ bytes of the next",
    "short": r"ends after \d+ of the \d+ points in its header$",
}
ASCII_ERRORS = {
    "zeroed_half": "zeroed bytes",
    "zeroed_block": "zeroed bytes",
    "truncated": "ends inside a line of values",
    "short": r"holds \d+ value lines, the \d+ points of \d variables in its header need",
}


def layout(path):
    data = path.read_bytes()
    start = binary_offset(data)
    header = data[:start].decode()
    variables = int(header.split("No. Variables:")[1].split()[0])
    points = int(header.split("No. Points:")[1].split()[0])
    record = variables * (16 if "Flags: complex" in header else 8)
    return data, start, points, record


@pytest.mark.parametrize("damage", BINARY_ERRORS)
@pytest.mark.parametrize("source", SWEEPS)
def test_damaged_sweep(source, damage):
    errors = ASCII_ERRORS if source.endswith("_ascii") else BINARY_ERRORS
    with pytest.raises(MeasureError, match=errors[damage]):
        raw.load(CASES / f"{source}_{damage}.raw", ["v(z)"])


@pytest.mark.parametrize("damage", ["truncated", "short"])
def test_damaged_operating_point(damage):
    with pytest.raises(MeasureError, match="ends after 0 of the 1 point in its header"):
        raw.operating_point(CASES / f"startup_rc_op_{damage}.raw", ["v(z)"])


@pytest.mark.parametrize("source", ["rc_pulse", "one_pole_ac", "chain"])
def test_damaged_copies_are_what_they_say(source):
    data, start, points, record = layout(CASES / f"{source}.raw")
    body = len(data) - start
    assert body == points * record

    for damage in ("zeroed_half", "zeroed_block"):
        damaged = (CASES / f"{source}_{damage}.raw").read_bytes()
        assert len(damaged) == len(data)
        assert damaged[:start] == data[:start]
        assert damaged.count(bytes(2 * record)) >= 1
    assert (CASES / f"{source}_zeroed_half.raw").read_bytes()[start:start + body // 2] == \
        bytes(body // 2)

    truncated = len((CASES / f"{source}_truncated.raw").read_bytes()) - start
    assert truncated % record != 0 and truncated % 8 != 0
    assert 0 < truncated < body
    short = len((CASES / f"{source}_short.raw").read_bytes()) - start
    assert short % record == 0
    assert 0 < short < body


# -----------------------------------------------------------------------------
# Header counts and axes
# -----------------------------------------------------------------------------

def rewritten(tmp_path, source, old, new, tail=b""):
    data = (CASES / source).read_bytes()
    assert data.count(old) == 1
    path = tmp_path / source
    path.write_bytes(data.replace(old, new) + tail)
    return path


@pytest.mark.parametrize("points, message", [
    (b"1433", "ends after 1432 of the 1433 points"),
    (b"1431", "holds 24 bytes after the 1431 points"),
    (b"0", "gives no count"),
    (b"x", "gives no count"),
])
def test_point_count_against_the_body(tmp_path, points, message):
    path = rewritten(tmp_path, "rc_pulse.raw", b"No. Points: 1432", b"No. Points: " + points)
    with pytest.raises(MeasureError, match=message):
        raw.load(path, ["v(z)"])


def test_variable_count_against_the_list(tmp_path):
    path = rewritten(tmp_path, "rc_pulse.raw", b"No. Variables: 3", b"No. Variables: 2")
    with pytest.raises(MeasureError, match="lists 3 variables"):
        raw.load(path, ["v(z)"])


def test_complex_flag_on_a_real_body(tmp_path):
    path = rewritten(tmp_path, "rc_pulse.raw", b"Flags: real", b"Flags: complex")
    with pytest.raises(MeasureError, match="ends after 716 of the 1432 points"):
        raw.load(path, ["v(z)"])


def test_bytes_after_the_last_point(tmp_path):
    path = rewritten(tmp_path, "one_pole_ac.raw", b"Title:", b"Title:", tail=bytes(16))
    with pytest.raises(MeasureError, match="holds 16 bytes after the 121 points"):
        raw.load(path, ["v(z)"])


def test_second_plot(tmp_path):
    data = (CASES / "rc_pulse.raw").read_bytes()
    path = tmp_path / "two_plots.raw"
    path.write_bytes(data + data)
    with pytest.raises(MeasureError, match="bytes after the 1432 points"):
        raw.load(path, ["v(z)"])


def rewritten_table(tmp_path, source, columns, change):
    data = (CASES / source).read_bytes()
    start = binary_offset(data)
    table = np.frombuffer(data[start:], dtype="<f8").reshape(-1, columns).copy()
    change(table)
    path = tmp_path / source
    path.write_bytes(data[:start] + table.tobytes())
    return path


@pytest.mark.parametrize("change, message", [
    (lambda table: table.__setitem__((500, 0), table[499, 0]), "does not rise at point 500"),
    (lambda table: table.__setitem__((900, 0), 0.0), "does not rise at point 900"),
    (lambda table: table.__setitem__((1431, 0), table[1430, 0]), "does not rise at point 1431"),
    (lambda table: table.__setitem__((0, 0), -1e-9), "starts at -1e-09 s"),
    (lambda table: table.__setitem__((700, 0), np.inf), "NaN or infinite"),
])
def test_time_axis(tmp_path, change, message):
    path = rewritten_table(tmp_path, "rc_pulse.raw", 3, change)
    with pytest.raises(MeasureError, match=message):
        raw.load(path, ["v(z)"])


@pytest.mark.parametrize("change, message", [
    (lambda table: table.__setitem__((0, 0), 0.0), "starts at 0 Hz"),
    (lambda table: table.__setitem__((0, 0), -1e3), "starts at -1000 Hz"),
    (lambda table: table.__setitem__((60, 0), table[59, 0]), "does not rise at point 60"),
    (lambda table: table.__setitem__((60, 1), 1.0), "axis .* is not real"),
])
def test_frequency_axis(tmp_path, change, message):
    path = rewritten_table(tmp_path, "one_pole_ac.raw", 4, change)
    with pytest.raises(MeasureError, match=message):
        raw.load(path, ["v(z)"])


def test_garbled_variable_line(tmp_path):
    path = rewritten(tmp_path, "rc_pulse.raw", b"\t1\tv(z)\tvoltage", b"\t7\tv(z)\tvoltage")
    with pytest.raises(MeasureError, match="garbled variable line"):
        raw.load(path, ["v(z)"])


@pytest.mark.parametrize("old, new, message", [
    (b" 5\t", b" 6\t", "garbled line at point 5"),
    (b"\n\t", b"\n\t1.0e", "garbled value at point 0"),
])
def test_garbled_ascii(tmp_path, old, new, message):
    data = (CASES / "rc_pulse_ascii.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    start = data.index(b"Values:\n")
    path.write_bytes(data[:start] + data[start:].replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        raw.load(path, ["v(z)"])
