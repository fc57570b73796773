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
        "area": CASE / "report.json",
        "crossings": CASE / "crossings",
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
    log = supply / "spec" / "supply_rejection" / "slow_hot" / "run.log"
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
