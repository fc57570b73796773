# =============================================================================
# test_datasheet.py    datasheet generator on known runs
# =============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASE = Path(__file__).parent / "cases" / "datasheet"


def inputs(**changes):
    base = {
        "limits": [CASE / "limits.toml"],
        "extracted": CASE / "extracted.csv",
        "schematic": CASE / "schematic.csv",
        "model": CASE / "model.csv",
        "supply": CASE / "supply",
        "headroom": CASE / "two_photon_slow_cold.log",
        "follower": CASE / "follower",
        "area": CASE / "report.json",
        "crossings": CASE / "crossings",
        "servo": CASE / "servo",
        "template": CASE / "template.rst",
    }
    base.update(changes)
    return base


def table_line(text, first, second):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {first}" and lines[index + 1] == f"     - {second}":
            return [cell.strip().lstrip("*").strip()[2:] for cell in lines[index:index + 7]]
    raise AssertionError(f"no line {first}, {second}")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_columns_at_tt():
    text = datasheet.build(inputs())
    assert table_line(text, "bandwidth, 320 pF", "code 11") == [
        "bandwidth, 320 pF", "code 11", "at least 10 MHz", "13.5", "12.5", "12", "MHz"]
    assert table_line(text, "transimpedance error", "code 00")[3:5] == ["-2.5", "-3.5"]


def test_ratio_from_model():
    model = {("tt", "3", 320.0): 12.0, ("tt", "0", 320.0): 16.0}
    assert datasheet.model_value(model, "bandwidth_ratio", "tt", "") == pytest.approx(0.75)
    assert datasheet.model_value(model, "bandwidth", "tt", "gain=3") == 12.0
    assert datasheet.model_value(model, "bandwidth_1280p", "tt", "cdet=1280p gain=3") is None


def test_other_blocks():
    text = datasheet.build(inputs())
    assert "16,072 um2" in text and "DRC passed, LVS passed" in text
    assert "   * - tt\n     - -14.5\n     - +2.8\n     - 0.12\n     - 1.50" in text
    assert "     - 1 of 1\n" not in text and "     - 2 of 2\n" in text
    assert "1.93 at slow_hot sample 24" in text
    assert "decoder bench failures" in text


def test_model_rows_in_their_own_table():
    text = datasheet.build(inputs())
    corners = text.split("Rows at tt")[1].split("Model rows")[0]
    assert "model bandwidth" not in corners
    model = text.split("Model rows")[1]
    assert table_line(model, "model bandwidth against transistors", "tt")[3] == "1.5"
    assert table_line(model, "model bandwidth against transistors", "fast_hot")[3] == "-2.25"
    assert table_line(model, "model bandwidth against transistors", "slow_hot")[3] == "not run"


def test_unmeasured_corner_says_not_run():
    text = datasheet.build(inputs())
    slow_hot = text.split("Rows at slow_hot")[1].split("Rows at fast_hot")[0]
    assert table_line(slow_hot, "bandwidth, 320 pF", "code 11")[3:6] == ["not run", "11.25", "11"]


# -----------------------------------------------------------------------------
# Worst of several, both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_min_only(order):
    row = {"min": 10}
    entries = [("a", 12.0, ""), ("b", 11.0, "")][::order]
    assert datasheet.worst(row, entries)[1] == 11.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_max_only(order):
    row = {"max": 1}
    entries = [("a", 0.8, ""), ("b", 0.9, "")][::order]
    assert datasheet.worst(row, entries)[1] == 0.9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_takes_nearest_edge(order):
    row = {"min": -20, "max": 20}
    entries = [("a", 15.0, ""), ("b", -17.0, "")][::order]
    assert datasheet.worst(row, entries)[1] == -17.0


# -----------------------------------------------------------------------------
# Missing or garbled inputs
# -----------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(extracted=tmp_path / "none.csv"))


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nbandwidth,tt gain=0,fast,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(extracted=bad))
    bad.write_text("name,value\nbandwidth,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(extracted=bad))


def test_supply_figure_missing_fails(tmp_path):
    supply = tmp_path / "supply"
    shutil.copytree(CASE / "supply", supply)
    log = supply / "spec" / "supply_rejection" / "slow_hot_gain_3.0" / "run.log"
    log.write_text(log.read_text().replace("ripple_input_10mhz_ua = 2.0\n", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(supply=supply))


def test_failed_model_point_shows_failed(tmp_path):
    sweep = tmp_path / "model.csv"
    sweep.write_text("corner,code,cdet_pf,bw_mhz,zt_kohm,note\n"
                     "tt,0,320,19.0,2.0,\n"
                     "tt,3,320,,,ngspice stopped\n")
    text = datasheet.build(inputs(model=sweep))
    assert table_line(text, "bandwidth, 320 pF", "code 11")[5] == "failed"
    assert table_line(text, "bandwidth, 320 pF", "code 00")[5] == "19"


def test_empty_model_figure_without_note_fails(tmp_path):
    sweep = tmp_path / "model.csv"
    sweep.write_text("corner,code,cdet_pf,bw_mhz,zt_kohm,note\ntt,3,320,,,\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(model=sweep))


def test_model_columns_checked(tmp_path):
    bad = tmp_path / "model.csv"
    bad.write_text("corner,code,bw_mhz\ntt,0,19\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(model=bad))


def test_partial_core_run_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text((CASE / "report.json").read_text().replace("PASS", "PARTIAL"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(area=report))


def test_unknown_template_block_fails(tmp_path):
    template = tmp_path / "template.rst"
    template.write_text("{{characteristics}}\n{{nothing}}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(template=template))


# -----------------------------------------------------------------------------
# Rows with a statistic, samples or corners
# -----------------------------------------------------------------------------

def section(text, start, end=None):
    part = text.split(start)[1]
    return part.split(end)[0] if end else part


def test_statistic_row_gives_its_statistic():
    text = datasheet.build(inputs())
    tt = section(text, "Rows at tt", "Rows at slow_cold")
    assert table_line(tt, "X offset sigma, 16 k, servo off", "code 11, sigma of 30 samples") == [
        "X offset sigma, 16 k, servo off", "code 11, sigma of 30 samples", "at most 20 mV",
        "9.25", "9.5", "", "mV"]
    slow_cold = section(text, "Rows at slow_cold", "Rows at slow_hot")
    assert table_line(slow_cold, "X offset sigma, 16 k, servo off",
                      "code 11, sigma of 30 samples")[3:5] == ["not run", "11.25"]
    assert "worst of" not in text.split("sigma of 30 samples")[1].split("\n")[0]


def test_bench_condition_named():
    text = datasheet.build(inputs())
    tt = section(text, "Rows at tt", "Rows at slow_cold")
    assert table_line(tt, "Y input resistance, 1 MHz (stretch)", "code 11") == [
        "Y input resistance, 1 MHz (stretch)", "code 11", "at most 40 Ohm", "14.25", "13.5", "", "Ohm"]
    slow_cold = section(text, "Rows at slow_cold", "Rows at slow_hot")
    assert table_line(slow_cold, "Y input resistance, 1 MHz (stretch)", " ")[3:5] == ["not run", "not run"]


def test_row_outside_its_corners_says_not_run():
    text = datasheet.build(inputs())
    slow_hot = section(text, "Rows at slow_hot", "Rows at fast_hot")
    assert table_line(slow_hot, "X offset sigma, 16 k, servo off", "run at tt and slow_cold only")[3:5] == [
        "not run", "not run"]
    slow_cold = section(text, "Rows at slow_cold", "Rows at slow_hot")
    assert table_line(slow_cold, "input noise with margin, 16 k (stretch)", " ")[2:5] == [
        "at most 0.75 uA", "not run", "not run"]


def test_sample_rows_count_their_samples():
    text = datasheet.build(inputs())
    assert table_line(text, "two photons over one, mismatch", "worst of 2 samples")[3:5] == ["not run", "1.93"]
    assert datasheet.samples_text(10, 10) == "worst of 10 samples"
    assert datasheet.samples_text(0, 30) == "worst of 30 samples"
    assert datasheet.samples_text(5, 10) == "worst of 5 samples in the schematic and 10 extracted"


def test_condition_keys():
    assert datasheet.condition_key("gain=3.0, sigma of 30 samples") == ("gain=3, sigma of 30 samples", False)
    assert datasheet.condition_key("sample 12") == ("", True)
    assert datasheet.condition_key("gain=2 sample 3") == ("gain=2", True)
    assert datasheet.condition_text("gain=0, sigma/mean of 30 samples") == "code 00, sigma over mean of 30 samples"


# -----------------------------------------------------------------------------
# Supply, headroom and follower sections
# -----------------------------------------------------------------------------

def table_rows(text, caption):
    lines = text.split(f".. list-table:: {caption}\n")[1].split("\n\n", 1)[1].split("\n\n")[0].splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - "):
            rows[-1].append(line[7:].strip())
    return rows


def changed_copy(tmp_path, name, relative, old, new):
    folder = tmp_path / name
    shutil.copytree(CASE / name, folder)
    log = folder / relative
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    return folder


def test_supply_tables():
    text = datasheet.build(inputs())
    rows = table_rows(text, "Supply ripple along the path")
    assert rows[0] == ["Corner", "Y (uV)", "G (uV)", "VRY (uV)", "Boost tail (uV)", "D (uV)", "Into X (uA)",
                       "Y at 1 MHz (uV)", "VRY at 1 MHz (uV)"]
    assert rows[1] == ["tt", "5.5", "132", "6.25", "281", "9,888", "0.175", "32", "29"]
    assert rows[4][0] == "fast_hot" and rows[4][3] == "8.5"
    assert table_rows(text, "Supply ripple as input current")[2] == ["slow_cold", "-12.0", "+6.0", "0.25", "2.00"]


def test_supply_missing_corner_fails(tmp_path):
    supply = tmp_path / "supply"
    shutil.copytree(CASE / "supply", supply)
    # A run folder without the --at suffix is not the run at gain 3.
    runs = supply / "spec" / "supply_rejection"
    (runs / "fast_hot_gain_3.0").rename(runs / "fast_hot")
    with pytest.raises(datasheet.DatasheetError, match="fast_hot"):
        datasheet.build(inputs(supply=supply))


def test_supply_path_figure_missing_fails(tmp_path):
    supply = changed_copy(tmp_path, "supply", "spec/supply_rejection/tt_gain_3.0/run.log",
                          "vry_1mhz_uv = 29.0\n", "")
    with pytest.raises(datasheet.DatasheetError, match="vry_1mhz_uv"):
        datasheet.build(inputs(supply=supply))


@pytest.mark.parametrize("garbled", ["1.3e", "nan", "inf"])
def test_supply_garbled_figure_fails(tmp_path, garbled):
    supply = changed_copy(tmp_path, "supply", "spec/supply_rejection/slow_cold_gain_3.0/run.log",
                          "g_10mhz_uv = 133.0", f"g_10mhz_uv = {garbled}")
    with pytest.raises(datasheet.DatasheetError, match="g_10mhz_uv"):
        datasheet.build(inputs(supply=supply))


def test_headroom_table():
    text = datasheet.build(inputs())
    assert table_rows(text, "Headroom at slow_cold") == [
        ["Node", "Two-photon peak", "With X three sigmas high", "Unit"],
        ["common-gate drain to source", "148.8", "not moved by X", "mV"],
        ["cascode drain to source", "118.5", "not moved by X", "mV"],
        ["shift source, source to drain", "244.5", "210.8", "mV"],
        ["follower drain over its gate", "-98.25", "-132", "mV"],
        ["X at its peak", "1.097", "1.131", "V"],
    ]
    assert "33.75 mV for the X offset sigma of 11.25 mV" in text


def test_headroom_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing run log"):
        datasheet.build(inputs(headroom=tmp_path / "run.log"))


def test_headroom_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASE / "two_photon_slow_cold.log").read_text().replace("cascode_vds_min_mv = 118.5\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="cascode_vds_min_mv"):
        datasheet.build(inputs(headroom=log))


def test_headroom_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASE / "two_photon_slow_cold.log").read_text().replace("x_peak_v = 1.097", "x_peak_v = 1,097"))
    with pytest.raises(datasheet.DatasheetError, match="x_peak_v"):
        datasheet.build(inputs(headroom=log))


def test_headroom_without_x_offset_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in (CASE / "extracted.csv").read_text().splitlines(keepends=True)
                              if not line.startswith('x_offset,"slow_cold')))
    with pytest.raises(datasheet.DatasheetError, match="x_offset"):
        datasheet.build(inputs(extracted=values))


def test_garbled_x_offset_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "extracted.csv").read_text().replace("samples\",11.25", "samples\",11.2.5"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(extracted=values))


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_larger_x_offset(order):
    entries = [("slow_cold gain=3, sigma of 30 samples", 11.0, "mV"),
               ("slow_cold gain=2, sigma of 30 samples", 12.5, "mV"),
               ("tt gain=3, sigma of 30 samples", 14.0, "mV")]
    assert datasheet.x_offset_sigma({"x_offset": entries[::order]}) == 12.5


def test_follower_table():
    text = datasheet.build(inputs())
    assert table_rows(text, "Follower step response") == [
        ["Corner", "Overshoot, 6 pF (%)", "Overshoot, 15 pF (%)", "Peak after the step, 15 pF (ns)",
         "Z step, 15 pF (mV)"],
        ["tt", "2.5", "3.25", "7", "9.75"],
        ["slow_cold", "0.25", "0.5", "6", "11"],
        ["slow_hot", "1.25", "1.5", "6.5", "10.5"],
        ["fast_hot", "4.5", "6.25", "7.5", "9.25"],
    ]


def test_follower_missing_corner_fails(tmp_path):
    follower = tmp_path / "follower"
    shutil.copytree(CASE / "follower", follower)
    runs = follower / "spec" / "follower_step"
    (runs / "slow_hot_extra_load_9p").rename(runs / "slow_hot")
    with pytest.raises(datasheet.DatasheetError, match="slow_hot"):
        datasheet.build(inputs(follower=follower))


def test_follower_missing_figure_fails(tmp_path):
    follower = changed_copy(tmp_path, "follower", "spec/follower_step/tt_extra_load_9p/run.log",
                            "peak_ns = 7.0\n", "")
    with pytest.raises(datasheet.DatasheetError, match="peak_ns"):
        datasheet.build(inputs(follower=follower))


def test_follower_garbled_figure_fails(tmp_path):
    follower = changed_copy(tmp_path, "follower", "spec/follower_step/fast_hot_extra_load_9p/run.log",
                            "z_step_mv = 9.25", "z_step_mv = 9.25mV")
    with pytest.raises(datasheet.DatasheetError, match="z_step_mv"):
        datasheet.build(inputs(follower=follower))


def test_follower_without_6pf_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "extracted.csv").read_text().replace("follower_stability,fast_hot,4.5,%,schematic\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="fast_hot"):
        datasheet.build(inputs(extracted=values))


@pytest.mark.parametrize("order", [1, -1])
def test_follower_takes_larger_overshoot(order):
    rows = [{"name": "follower_stability", "max": 20}]
    entries = [(f"{corner} ", 1.0, "%") for corner in datasheet.CORNERS]
    entries += [("tt extra_load=0", 3.5, "%"), ("tt", 2.0, "%")][::order]
    assert datasheet.follower_overshoot(rows, {"follower_stability": entries})["tt"] == 3.5


# -----------------------------------------------------------------------------
# Servo section
# -----------------------------------------------------------------------------

def servo_table_line(text, first):
    lines = text.splitlines()
    start = lines.index(".. list-table:: Servo rows")
    for index, line in enumerate(lines[start:], start=start):
        if line == f"   * - {first}":
            return [cell.strip().lstrip("*").strip()[2:] for cell in lines[index:index + 7]]
    raise AssertionError(f"no line {first}")


def test_servo_rows_worst_at_each_corner():
    text = datasheet.build(inputs())
    assert servo_table_line(text, "servo_baseline") == [
        "servo_baseline", "-5 to 5 mV", "0.3", "0.45", "-0.6", "0.25", "mV"]
    assert servo_table_line(text, "servo_power")[2:6] == ["0.04", "not run", "not run", "not run"]


def test_servo_rows_in_both_orders(tmp_path):
    folder = tmp_path / "servo"
    shutil.copytree(CASE / "servo", folder)
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    (folder / "spec" / "values.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    text = datasheet.build(inputs(servo=folder))
    assert servo_table_line(text, "servo_baseline")[2:6] == ["0.3", "0.45", "-0.6", "0.25"]


def test_servo_curves_and_modes():
    text = datasheet.build(inputs())
    assert "   * - slow_cold\n     - 0.6\n     - 0.8\n     - 2\n     - 161\n     - 321\n     - 481\n" \
           "     - -10\n     - 29" in text
    assert "   * - fast_hot\n     - 630\n" in text
    assert "   * - slow_hot\n     - 0.9\n     - 332\n     - 602\n     - 7\n     - 10\n     - 3.1\n" in text


def test_servo_log_missing_fails(tmp_path):
    folder = tmp_path / "servo"
    shutil.copytree(CASE / "servo", folder)
    (folder / "spec" / "servo_modes" / "fast_hot" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(servo=folder))


def test_servo_figure_garbled_fails(tmp_path):
    folder = tmp_path / "servo"
    shutil.copytree(CASE / "servo", folder)
    log = folder / "spec" / "servo_curves" / "tt" / "run.log"
    log.write_text(log.read_text().replace("low_corner_hz = 600", "low_corner_hz = nan"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(servo=folder))


def test_servo_row_never_run_fails(tmp_path):
    folder = tmp_path / "servo"
    shutil.copytree(CASE / "servo", folder)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("servo_power")))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(inputs(servo=folder))


def test_servo_section_replaced_alone():
    old = "Head\n\n12. Other\n=========\n\nkeep\n\n13. Servo mode\n==============\n\nold\n\n" \
          "14. Last\n========\n\ntail\n"
    new = datasheet.replace_section(old, "13. Servo mode", ["13. Servo mode", "==============", "", "new", ""])
    assert "old" not in new
    assert new.index("keep") < new.index("new") < new.index("tail")


def test_servo_section_appended_when_absent():
    old = "Head\n\n12. Other\n=========\n\nkeep\n"
    new = datasheet.replace_section(old, "13. Servo mode", ["13. Servo mode", "==============", "", "new"])
    assert new.endswith("keep\n\n13. Servo mode\n==============\n\nnew\n")


def test_servo_section_from_template():
    lines = datasheet.servo_section(inputs())
    assert lines[0] == "13. Servo mode"
    assert any(line.startswith(".. list-table:: Servo rows") for line in lines)


def test_servo_section_needs_its_heading(tmp_path):
    template = tmp_path / "template.rst"
    template.write_text("{{servo}}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.servo_section(inputs(template=template))


def test_meas_lines_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x_hold_mv           =  3.297703e+02 from=  3.500000e-04 to=  4.000004e-04\n"
                   "down_peak_mv        =  3.241148e+00 at=  1.200006e-03\n"
                   "reacquire_us = 600.188\n")
    assert datasheet.read_printed(log, ["x_hold_mv", "down_peak_mv", "reacquire_us"]) == \
        {"x_hold_mv": 329.7703, "down_peak_mv": 3.241148, "reacquire_us": 600.188}


def test_meas_line_with_other_text_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x_hold_mv = 3.2 failed\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_printed(log, ["x_hold_mv"])
