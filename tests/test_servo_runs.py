# =============================================================================
# test_servo_runs.py    servo record on known runs
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import servo_runs  # noqa: E402

SIM_LINE = "Not a sign-off. Schematic of {}; runs in build/signoff/x/spec\n"


def write_run(folder, corner, code, servo, peak, level, ratio):
    run = folder / "spec" / "servo_ambient" / f"{corner}_gain_{code}.0_servo_{servo}.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"peak_ratio = {peak}\nx_level_mv = {level}\n")
    (run / "post.log").write_text(f"ratio = {ratio}\n")


def ambient_folder(tmp_path, monkeypatch, values, skip=None):
    folder = tmp_path / "servo_ambient"
    for corner in servo_runs.CORNERS:
        for code in servo_runs.CODES:
            for servo in (0, 1):
                if (corner, code, servo) == skip:
                    continue
                peak, level, ratio = values(corner, code, servo)
                write_run(folder, corner, code, servo, peak, level, ratio)
    (tmp_path / "servo_ambient.log").write_text(
        SIM_LINE.format("bias_tree, gain_decode, switch_driver, baseline_servo"))
    monkeypatch.setattr(servo_runs, "AMBIENT", folder)
    return folder


def plain(corner, code, servo):
    return 1.0, (40 * 2 ** code if servo == 0 else 4.0), 2.0


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def test_figures_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: other\nperiods = 14990\nmean_shift_mv = 59.0\n")
    assert servo_runs.read_figures(log, ["periods", "mean_shift_mv"]) == \
        {"periods": 14990, "mean_shift_mv": 59.0}


@pytest.mark.parametrize("text, message", [
    ("periods = 14990\n", "missing mean_shift_mv"),
    ("periods = 14990\nmean_shift_mv = nan\n", "mean_shift_mv is nan"),
    ("periods = 14990\nmean_shift_mv = 5x\n", "mean_shift_mv is '5x'"),
    ("periods = 1\nperiods = 2\nmean_shift_mv = 1\n", "printed twice"),
])
def test_bad_figures(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(servo_runs.RecordError, match=message):
        servo_runs.read_figures(log, ["periods", "mean_shift_mv"])


def test_missing_log(tmp_path):
    with pytest.raises(servo_runs.RecordError, match="missing log"):
        servo_runs.read_figures(tmp_path / "post.log", ["periods"])


def test_netlist_named_by_signoff(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(SIM_LINE.format("bias_tree, vcii_core, baseline_servo"))
    assert servo_runs.netlist(log) == "schematic"
    log.write_text(SIM_LINE.format("bias_tree, switch_driver, baseline_servo"))
    assert servo_runs.netlist(log) == "extracted core"
    log.write_text("servo_train tt: periods=14990\n")
    with pytest.raises(servo_runs.RecordError, match="did not name its netlists"):
        servo_runs.netlist(log)


# -----------------------------------------------------------------------------
# Ambient runs
# -----------------------------------------------------------------------------

def test_every_ambient_run_is_needed(tmp_path, monkeypatch):
    ambient_folder(tmp_path, monkeypatch, plain, skip=("slow_hot", 2, 1))
    with pytest.raises(servo_runs.RecordError, match="missing: slow_hot code 10 servo 1$"):
        servo_runs.read_ambient()


def test_unexpected_ambient_run(tmp_path, monkeypatch):
    folder = ambient_folder(tmp_path, monkeypatch, plain)
    write_run(folder, "nokit", 0, 0, 1.0, 40.0, 2.0)
    with pytest.raises(servo_runs.RecordError, match="unexpected servo_ambient run"):
        servo_runs.read_ambient()


@pytest.mark.parametrize("low, high", [("tt", "fast_hot"), ("fast_hot", "tt")])
def test_ambient_extremes_in_both_orders(tmp_path, monkeypatch, low, high):
    def values(corner, code, servo):
        peak = {low: 0.7, high: 1.1}.get(corner, 1.0) if servo and code == 1 else 1.0
        level = {low: 1.0, high: -4.5}.get(corner, 2.0) if servo and code == 2 else 2.0
        return peak, (level if servo else 40 * 2 ** code), 2.0

    ambient_folder(tmp_path, monkeypatch, values)
    found = servo_runs.read_ambient()
    assert found["netlist"] == "extracted core"
    text = "\n".join(servo_runs.ambient_section(found))
    assert f"from 0.700 ({low}, code 01) to 1.100 ({high}, code 01)" in text
    assert f"within 4.50 mV of VREF ({high}, code 10)" in text
    assert "1.00 to 1.00 times the nominal gain resistor" in text


# -----------------------------------------------------------------------------
# Train text
# -----------------------------------------------------------------------------

def test_held_text_follows_the_figures():
    final = {"means": 0.060, "befores": -0.020, "sense": 0.002}
    lower = {"mean_shift_settled_mv": 59.4, "before_shift_settled_mv": -21.9}
    text = servo_runs.held_text(lower, final)
    assert "sat +2.00 mV from VREF, 22.0 mV above" in text
    assert "58.0 mV below X's mean" in text
    assert "holds the lower part of X's waveform" in text

    mean_held = {"mean_shift_settled_mv": 1.0, "before_shift_settled_mv": -80.0}
    final = {"means": 0.003, "befores": -0.078, "sense": 0.002}
    text = servo_runs.held_text(mean_held, final)
    assert "lower part" not in text
    assert "The mean settles 1.0 mV from the DC level" in text


def test_limit_verdict_in_both_signs():
    assert servo_runs.verdict(4.9) == servo_runs.verdict(-4.9) == "within"
    assert servo_runs.verdict(5.1) == servo_runs.verdict(-5.1) == "outside"


# -----------------------------------------------------------------------------
# Settling at code 00
# -----------------------------------------------------------------------------

def settle_folder(tmp_path, monkeypatch, times, skip=None, name="{corner}_amb_{ambient}_gain_0.0"):
    folder = tmp_path / "servo_settle_code00"
    for corner in servo_runs.CORNERS:
        for ambient in servo_runs.AMBIENTS:
            if (corner, ambient) == skip:
                continue
            run = folder / "spec" / "servo_settle" / name.format(corner=corner, ambient=ambient)
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"settle_us = {times(corner, ambient)}\n")
            (run / "run.log").write_text("Total analysis time (seconds) = 95.2\n")
    (tmp_path / "servo_settle_code00.log").write_text(
        SIM_LINE.format("bias_tree, gain_decode, switch_driver, baseline_servo"))
    monkeypatch.setattr(servo_runs, "SETTLE", folder)
    return folder


def test_settle_runs_read_with_verdicts(tmp_path, monkeypatch):
    settle_folder(tmp_path, monkeypatch, lambda corner, ambient: 2100.0 if ambient == "20u" else 450.0)
    settle = servo_runs.read_settle()
    assert settle["runs"]["slow_hot", "20u"]["settle_us"] == 2100.0
    assert settle["netlist"] == "extracted core"
    text = "\n".join(servo_runs.settle_section(settle))
    rows = [line.split() for line in text.splitlines() if line.strip().startswith("tt ")]
    assert rows == [["tt", "0", "450.0", "met", "95"], ["tt", "20uA", "2100.0", "missed", "95"]]


@pytest.mark.parametrize("name", ["{corner}_gain_0_amb_{ambient}", "{corner}_amb_{ambient}.0_gain_0.0"])
def test_settle_run_names_in_either_order(tmp_path, monkeypatch, name):
    # signoff sim writes an ambient of 0 as 0.0 and keeps 20u as it is
    settle_folder(tmp_path, monkeypatch, lambda corner, ambient: 500.0,
                  name=name.replace("{ambient}.0", "{ambient}"))
    runs = tmp_path / "servo_settle_code00" / "spec" / "servo_settle"
    for run in runs.iterdir():
        run.rename(run.with_name(run.name.replace("_amb_0_", "_amb_0.0_")))
    assert len(servo_runs.read_settle()["runs"]) == 8


def test_every_settle_run_is_needed(tmp_path, monkeypatch):
    settle_folder(tmp_path, monkeypatch, lambda corner, ambient: 500.0, skip=("fast_hot", "0"))
    with pytest.raises(servo_runs.RecordError, match="fast_hot 0A"):
        servo_runs.read_settle()


def test_settle_at_code_11_is_not_taken(tmp_path, monkeypatch):
    settle_folder(tmp_path, monkeypatch, lambda corner, ambient: 500.0,
                  name="{corner}_amb_{ambient}_gain_3.0")
    with pytest.raises(servo_runs.RecordError, match="unexpected"):
        servo_runs.read_settle()


def test_settle_section_when_not_run():
    assert "Not run" in "\n".join(servo_runs.settle_section(None))
