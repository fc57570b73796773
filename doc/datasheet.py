# =============================================================================
# datasheet.py    datasheet tables from the sign-off runs
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
CODES = {"0": "00", "1": "01", "2": "10", "3": "11"}

CORNER_TEXT = {
    "tt":        "tt, 1.80 V, 27 C",
    "slow_cold": "ss, 1.71 V, -10 C, resistors and capacitors high",
    "slow_hot":  "ss, 1.71 V, 85 C, resistors and capacitors high",
    "fast_hot":  "ff, 1.89 V, 85 C, resistors and capacitors low",
}

SHORT_NAMES = {
    "transimpedance":        "transimpedance error",
    "bandwidth":             "bandwidth, 320 pF",
    "bandwidth_ratio":       "bandwidth at 16 k over 2 k",
    "noise":                 "input noise, 1 kHz to 10 MHz, 16 k",
    "two_photon":            "two photons over one, 16 k",
    "two_photon_mismatch":   "two photons over one, mismatch",
    "recovery":              "recovery to 1%, 16 k",
    "power":                 "idle power",
    "function_typical":      "pulse train, codes that hold",
    "function":              "single photons, codes within 0.6 to 1.2",
    "boost_loop_stability":  "boost loop phase margin",
    "follower_stability":    "follower overshoot, 6 pF",
    "startup":               "start-up after a 10 us ramp",
    "model_agreement":       "model bandwidth against transistors",
    "model_z_resistance":    "model Z resistance",
    "logic_bench":           "decoder bench failures",
    "logic_reset":           "unknown outputs after power-up",
    "flow_violations":       "flow violations",
    "flow_setup_slack":      "setup slack, slow and fast",
    "flow_hold_slack":       "hold slack, slow and fast",
    "bandwidth_1280p":       "bandwidth, 1280 pF",
    "transimpedance_sigma":  "transimpedance sigma over mean",
    "y_resistance":          "Y input resistance, 1 MHz",
    "startup_level":         "Z after the ramp, error",
    "startup_pulse":         "first photon after the ramp",
    "startup_boost_bias":    "boost gate line after the ramp, error",
    "shift_loop_stability":  "shift loop phase margin",
    "supply_rejection":      "10 mV supply ripple as input current",
    "x_offset":              "X offset sigma, 16 k, servo off",
    "noise_margin":          "input noise with margin, 16 k",
    "servo_ambient_ratio":   "servo, two photons over one, 20 uA drawn",
    "servo_ambient_peak":    "servo, single photon, 20 uA drawn",
    "servo_baseline":        "servo, X change for 20 uA drawn",
    "servo_offset":          "servo, X offset sigma, 16 k",
    "servo_loop_unity_gain": "servo loop unity-gain frequency",
    "servo_loop_phase":      "servo loop phase margin",
    "servo_noise":           "servo, input noise, 16 k",
    "servo_transimpedance":  "servo, transimpedance at 100 kHz",
    "servo_power":           "servo, added power",
    "servo_settle":          "servo settling after SERVO rises",
    "servo_startup":         "servo settling after the supply ramp",
    "servo_startup_pulse":   "servo, first photon after settling",
}

# Conditions held inside a bench
BENCH_CONDITIONS = {
    "y_resistance": "code 11",
}

PASSED = {"pass": "passed", "fail": "failed"}
MODEL_FAILED = "failed"
MODEL_ROWS = ["model_agreement", "model_z_resistance"]
LOGIC_ROWS = ["logic_bench", "logic_reset", "flow_violations", "flow_setup_slack", "flow_hold_slack"]
SUPPLY_FIGURES = ["z_per_vdd_1mhz_db", "z_per_vdd_10mhz_db", "ripple_input_1mhz_ua", "ripple_input_10mhz_ua"]
PATH_FIGURES = ["y_10mhz_uv", "g_10mhz_uv", "vry_10mhz_uv", "tail_10mhz_uv", "d_10mhz_uv", "x_10mhz_ua",
                "y_1mhz_uv", "vry_1mhz_uv"]
HEADROOM_FIGURES = ["cg_vds_min_mv", "cascode_vds_min_mv", "shift_source_vsd_min_mv",
                    "fvf_a_over_gate_min_mv", "x_peak_v"]
FOLLOWER_FIGURES = ["overshoot_pct", "peak_ns", "z_step_mv"]
AMBIENT_LEVELS = ["10u", "20u", "30u"]
CURVE_FIGURES = ([f"x_on_{level}_mv" for level in AMBIENT_LEVELS]
                 + [f"x_off_{level}_mv" for level in AMBIENT_LEVELS]
                 + ["range_low_ua", "range_high_ua", "low_corner_hz"])
MODE_FIGURES = ["x_on_mv", "x_hold_mv", "reacquire_us", "down_peak_mv", "up_peak_mv", "x_end_mv"]
SERVO_HEADING = "13. Servo mode"

# Run folders that signoff sim names after --at
SUPPLY_RUN = "{corner}_gain_3.0"
FOLLOWER_RUN = "{corner}_extra_load_9p"
HEADROOM_CORNER = "slow_cold"


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            rows.append(row)
    if not rows:
        raise DatasheetError("no [[spec]] rows in " + ", ".join(str(p) for p in paths))
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: not a signoff values.csv header: {header}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{line}: expected 5 fields, got {len(fields)}")
            row, where, value, unit, _ = fields
            number = number_or_none(value)
            if number is None:
                raise DatasheetError(f"{path}:{line}: value {value!r} is not a number")
            values.setdefault(row, []).append((where, number, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def number_or_none(text):
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def read_printed(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing run log {path}")
    figures = {}
    # echo lines, and ngspice's own meas lines with their from, to or at
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+(?:from|to|at)=.*)?\s*$")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1) in names:
            number = number_or_none(match.group(2))
            if number is None:
                raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)!r}")
            figures[match.group(1)] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: missing {', '.join(missing)}")
    return figures


def read_corner_runs(folder, bench, run, names):
    found = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / bench / run.format(corner=corner) / "run.log"
        if not log.is_file():
            raise DatasheetError(f"missing {bench} run at {corner}, {log}")
        found[corner] = read_printed(log, names)
    return found


def read_supply(folder):
    return read_corner_runs(folder, "supply_rejection", SUPPLY_RUN, SUPPLY_FIGURES + PATH_FIGURES)


def read_follower(folder):
    return read_corner_runs(folder, "follower_step", FOLLOWER_RUN, FOLLOWER_FIGURES)


def read_servo(folder):
    return {
        "values": read_values(Path(folder) / "spec" / "values.csv"),
        "curves": read_corner_runs(folder, "servo_curves", "{corner}", CURVE_FIGURES),
        "modes": read_corner_runs(folder, "servo_modes", "{corner}", MODE_FIGURES),
    }


def read_headroom(path):
    return read_printed(path, HEADROOM_FIGURES)


def x_offset_sigma(values):
    entries = [entry for entry in values.get("x_offset", [])
               if split_where(entry[0])[0] == HEADROOM_CORNER]
    if not entries:
        raise DatasheetError(f"no x_offset value at {HEADROOM_CORNER}")
    return max(entries, key=lambda entry: entry[1])[1]


def follower_overshoot(rows, values):
    row = next((row for row in rows if row["name"] == "follower_stability"), None)
    if row is None:
        raise DatasheetError("no follower_stability row in the limits")
    found = {}
    for corner in CORNERS:
        entries = [entry for entry in values.get("follower_stability", [])
                   if split_where(entry[0])[0] == corner]
        if not entries:
            raise DatasheetError(f"no follower_stability value at {corner}")
        found[corner] = worst(row, entries)[1]
    return found


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing model sweep {path}")
    model = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        needed = {"corner", "code", "cdet_pf", "bw_mhz"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, need {sorted(needed)}")
        for line in reader:
            try:
                key = (line["corner"], str(int(line["code"])), float(line["cdet_pf"]))
                # The sweep records a failed point with no figure and a note.
                if line["bw_mhz"] == "" and line.get("note"):
                    model[key] = MODEL_FAILED
                else:
                    model[key] = float(line["bw_mhz"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {line}") from None
    if not model:
        raise DatasheetError(f"{path}: no sweep points")
    return model


def read_area(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing core report {path}")
    report = json.loads(path.read_text())
    area = report.get("figures", {}).get("vcii_core.area_um2")
    if area is None:
        raise DatasheetError(f"{path}: no vcii_core.area_um2")
    if report.get("verdict") not in ("PASS", "OPEN"):
        raise DatasheetError(f"{path}: verdict {report.get('verdict')}, not a whole run")
    checks = report.get("checks", {})
    status = {name: checks[name]["status"] for name in ("drc", "lvs") if name in checks}
    if set(status) != {"drc", "lvs"}:
        raise DatasheetError(f"{path}: DRC or LVS check missing")
    return {"area": area, "verdict": report.get("verdict"), **status}


def read_crossings(folder):
    found = {}
    for name in ("crossings", "mismatch"):
        path = Path(folder) / f"{name}.json"
        if not path.is_file():
            raise DatasheetError(f"missing crossing record {path}")
        found[name] = json.loads(path.read_text())
    return found


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def split_where(where):
    parts = where.replace(",", " ,").split()
    corner = parts[0]
    rest = " ".join(parts[1:]).replace(" ,", ",")
    return corner, rest


def condition_key(rest):
    # signoff sim --at writes a gain of 3 as 3.0
    rest = re.sub(r"gain=(\d)\.0(?!\d)", r"gain=\1", rest)
    plain = re.sub(r",?\s*\bsample \d+\b", "", rest).strip()
    return plain, plain != rest


def condition_text(rest):
    text = rest
    text = re.sub(r"gain=(\d)", lambda m: "code " + CODES[m.group(1)], text)
    text = re.sub(r"cdet=(\d+)p", r"\1 pF", text)
    text = text.replace("sigma/mean", "sigma over mean")
    return text


def joined(*parts):
    return ", ".join(part for part in parts if part)


def samples_text(schematic_count, extracted_count):
    counts = sorted({count for count in (schematic_count, extracted_count) if count})
    if len(counts) == 1:
        return f"worst of {counts[0]} samples"
    return f"worst of {schematic_count} samples in the schematic and {extracted_count} extracted"


def corners_text(row, corner):
    corners = row.get("corners", CORNERS)
    if corner in corners:
        return ""
    return "run at " + " and ".join(corners) + " only"


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else 0.0


def worst(row, entries):
    if not entries:
        return None
    return min(entries, key=lambda entry: margin(row, entry[1]))


def limit_text(row):
    unit = row.get("unit", "")
    unit = " " + unit if unit and unit != "%" else unit
    if "min" in row and "max" in row:
        return f"{fmt(row['min'])} to {fmt(row['max'])}{unit}"
    if "min" in row:
        return f"at least {fmt(row['min'])}{unit}"
    if "max" in row:
        return f"at most {fmt(row['max'])}{unit}"
    return "reported"


def fmt(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    if magnitude >= 0.01:
        return f"{value:.4g}"
    return f"{value:.3g}"


def entries_at(values, name, corner):
    found = {}
    for where, number, unit in values.get(name, []):
        where_corner, rest = split_where(where)
        if where_corner != corner:
            continue
        found.setdefault(condition_key(rest), []).append((where, number, unit))
    return found


def model_text(value):
    if value is None:
        return ""
    return value if value == MODEL_FAILED else fmt(value)


def model_value(model, name, corner, rest):
    if model is None:
        return None
    if name in ("bandwidth", "bandwidth_1280p"):
        code = re.search(r"gain=(\d)", rest)
        cdet = 1280.0 if name == "bandwidth_1280p" else 320.0
        return model.get((corner, code.group(1), cdet)) if code else None
    if name == "bandwidth_ratio":
        high = model.get((corner, "3", 320.0))
        low = model.get((corner, "0", 320.0))
        if MODEL_FAILED in (high, low):
            return MODEL_FAILED
        return high / low if high and low else None
    return None


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def table(caption, header, lines):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + (line[0] or " "))
        for cell in line[1:]:
            out.append("     - " + (cell if cell != "" else " "))
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def characteristics(rows, schematic, extracted, model, corner):
    lines = []
    for row in rows:
        name = row["name"]
        if name in LOGIC_ROWS or name in MODEL_ROWS:
            continue
        label = SHORT_NAMES.get(name, name)
        if row.get("stretch"):
            label += " (stretch)"
        from_extracted = entries_at(extracted, name, corner)
        from_schematic = entries_at(schematic, name, corner)
        conditions = list(dict.fromkeys(list(from_extracted) + list(from_schematic)))
        if not conditions:
            lines.append([label, corners_text(row, corner), limit_text(row), "not run", "not run",
                          model_text(model_value(model, name, corner, "")), row.get("unit", "")])
            continue
        for key in conditions:
            rest, per_sample = key
            picked_extracted = worst(row, from_extracted.get(key, []))
            picked_schematic = worst(row, from_schematic.get(key, []))
            unit = (picked_extracted or picked_schematic)[2]
            condition = joined(BENCH_CONDITIONS.get(name, ""), condition_text(rest))
            if per_sample:
                condition = joined(condition, samples_text(len(from_schematic.get(key, [])),
                                                           len(from_extracted.get(key, []))))
            model_figure = model_value(model, name, corner, rest)
            lines.append([
                label, condition, limit_text(row),
                fmt(picked_schematic[1]) if picked_schematic else "not run",
                fmt(picked_extracted[1]) if picked_extracted else "not run",
                model_text(model_figure),
                unit,
            ])
    return lines


def logic_lines(rows, extracted):
    lines = []
    for row in rows:
        if row["name"] not in LOGIC_ROWS:
            continue
        entries = extracted.get(row["name"], [])
        picked = worst(row, entries)
        lines.append([SHORT_NAMES[row["name"]], limit_text(row),
                      fmt(picked[1]) if picked else "not run", row.get("unit", "")])
    return lines


def model_lines(rows, extracted):
    lines = []
    for row in rows:
        if row["name"] not in MODEL_ROWS:
            continue
        for corner in CORNERS:
            picked = worst(row, [entry for entry in extracted.get(row["name"], [])
                                 if split_where(entry[0])[0] == corner])
            lines.append([SHORT_NAMES[row["name"]], corner, limit_text(row),
                          fmt(picked[1]) if picked else "not run", row.get("unit", "")])
    return lines


def crossing_lines(record):
    lines = []
    for key, result in sorted(record["crossings"]["results"].items()):
        bench, corner = key.split(" ", 1)
        misses, verdicts = result[0], result[1]
        met = sum(1 for verdict in verdicts if verdict[1] == "met")
        lines.append([corner, bench, f"{met} of {len(verdicts)}", str(misses)])
    return lines


def mismatch_lines(record):
    lines = []
    for key, result in sorted(record["mismatch"]["results"].items()):
        bench, corner = key.split(" ", 1)
        for row, verdict, _, text in result[1]:
            lines.append([f"{bench}, {corner}", row, verdict, text])
    return lines


def supply_block(supply):
    out = ["The following table gives Z over VDD at 16 kOhm and the input current that 10 mV of ripple "
           "on VDD stands for at 1 and 10 MHz, from ``signoff sim signoff/sahtia.toml supply_rejection`` "
           "with ``--at gain=3`` at each corner on the extracted core.", ""]
    out += table(
        "Supply ripple as input current",
        ["Corner", "Z/VDD at 1 MHz (dB)", "Z/VDD at 10 MHz (dB)",
         "10 mV at 1 MHz (uA at Y)", "10 mV at 10 MHz (uA at Y)"],
        [[corner,
          f"{supply[corner]['z_per_vdd_1mhz_db']:+.1f}",
          f"{supply[corner]['z_per_vdd_10mhz_db']:+.1f}",
          f"{supply[corner]['ripple_input_1mhz_ua']:.2f}",
          f"{supply[corner]['ripple_input_10mhz_ua']:.2f}"] for corner in CORNERS])
    out += ["The following table follows 10 mV of ripple on VDD along the path at 10 MHz in the same runs. "
            "It gives the ripple at Y, at the common-gate gate G, at the boost reference VRY, at the boost "
            "tail and at the mirror input D, and the current that the ripple injects at X. The last two "
            "columns give Y and VRY at 1 MHz.", ""]
    out += table(
        "Supply ripple along the path",
        ["Corner", "Y (uV)", "G (uV)", "VRY (uV)", "Boost tail (uV)", "D (uV)", "Into X (uA)",
         "Y at 1 MHz (uV)", "VRY at 1 MHz (uV)"],
        [[corner] + [fmt(supply[corner][name]) for name in PATH_FIGURES] for corner in CORNERS])
    return out


def headroom_block(headroom, sigma):
    shift = 3 * sigma
    unmoved = "not moved by X"
    lines = [
        ["common-gate drain to source", fmt(headroom["cg_vds_min_mv"]), unmoved, "mV"],
        ["cascode drain to source", fmt(headroom["cascode_vds_min_mv"]), unmoved, "mV"],
        ["shift source, source to drain", fmt(headroom["shift_source_vsd_min_mv"]),
         fmt(headroom["shift_source_vsd_min_mv"] - shift), "mV"],
        ["follower drain over its gate", fmt(headroom["fvf_a_over_gate_min_mv"]),
         fmt(headroom["fvf_a_over_gate_min_mv"] - shift), "mV"],
        ["X at its peak", fmt(headroom["x_peak_v"]), fmt(headroom["x_peak_v"] + shift / 1000), "V"],
    ]
    out = [f"The following table gives the least margin of each node during two coincident photons at "
           f"16 kOhm at {HEADROOM_CORNER}, from the two_photon bench of the extracted run of section 4, "
           f"and the X peak. Beside each it gives the figure with the X offset three sigmas high, "
           f"{fmt(shift)} mV for the X offset sigma of {fmt(sigma)} mV in the row ``x_offset``. The shift "
           f"node sits a fixed shift above X, so the shift source and the follower's drain over its gate "
           f"lose the X offset one for one. The common-gate and cascode margins lie on the input side of "
           f"the mirror, and the X offset does not move them.", ""]
    out += table(f"Headroom at {HEADROOM_CORNER}",
                 ["Node", "Two-photon peak", "With X three sigmas high", "Unit"], lines)
    return out


def follower_block(overshoot, follower):
    out = ["The following table gives the step response of Z at each corner on the extracted core, with "
           "the 6 pF of the row ``follower_stability`` and with 9 pF more, 15 pF in all, from "
           "``signoff sim signoff/sahtia.toml follower_step`` with ``--at extra_load=9p``.", ""]
    out += table(
        "Follower step response",
        ["Corner", "Overshoot, 6 pF (%)", "Overshoot, 15 pF (%)", "Peak after the step, 15 pF (ns)",
         "Z step, 15 pF (mV)"],
        [[corner, fmt(overshoot[corner])] + [fmt(follower[corner][name]) for name in FOLLOWER_FIGURES]
         for corner in CORNERS])
    return out


def servo_row_lines(rows, values):
    lines = []
    for row in rows:
        if not row["name"].startswith("servo_"):
            continue
        cells = []
        for corner in CORNERS:
            entries = [entry for entry in values.get(row["name"], [])
                       if split_where(entry[0])[0] == corner]
            picked = worst(row, entries)
            cells.append(fmt(picked[1]) if picked else "not run")
        if cells == ["not run"] * len(CORNERS):
            raise DatasheetError(f"servo row {row['name']} has no value at any corner")
        lines.append([row["name"], limit_text(row)] + cells + [row.get("unit", "")])
    if not lines:
        raise DatasheetError("no servo rows in the limits")
    return lines


def servo_block(rows, servo):
    out = ["The following table gives the worst figure of each servo row at each corner, from "
           "``make datasheet-servo`` (``signoff sim signoff/sahtia.toml`` on the servo benches, with the "
           "drawn and extracted core and every other block as its schematic). A row runs at the corners "
           "and codes that it names, and a corner that it leaves out says not run.", ""]
    out += table("Servo rows", ["Row", "Limit"] + CORNERS + ["Unit"],
                 servo_row_lines(rows, servo["values"]))
    curves = servo["curves"]
    out += ["The following table gives V(X) minus VREF at 16 kOhm against the DC current drawn from Y, "
            "with the servo on and off, from DC sweeps of the ``servo_curves`` bench in the same runs. "
            "Without the servo, X moves by R_gain times the current. The last two columns give the "
            "servo's correction range, the currents between which X stays within 5 mV of VREF, "
            "a negative current flowing into Y.", ""]
    out += table(
        "X against ambient current, 16 kOhm",
        ["Corner"] + [f"On, {level}A (mV)" for level in AMBIENT_LEVELS]
        + [f"Off, {level}A (mV)" for level in AMBIENT_LEVELS] + ["Range from (uA)", "Range to (uA)"],
        [[corner] + [fmt(curves[corner][f"x_on_{level}_mv"]) for level in AMBIENT_LEVELS]
         + [fmt(curves[corner][f"x_off_{level}_mv"]) for level in AMBIENT_LEVELS]
         + [fmt(curves[corner]["range_low_ua"]), fmt(curves[corner]["range_high_ua"])]
         for corner in CORNERS])
    out += ["The servo turns the transimpedance into a band-pass. The following table gives its "
            "low-frequency corner at 16 kOhm with 20 uA drawn from Y, where the transimpedance falls to "
            "0.707 of its value at 100 kHz, from the AC run of the same bench.", ""]
    out += table("Low-frequency corner, 16 kOhm, 20 uA drawn",
                 ["Corner", "Corner frequency (Hz)"],
                 [[corner, fmt(curves[corner]["low_corner_hz"])] for corner in CORNERS])
    modes = servo["modes"]
    out += ["The following table gives X during the mode changes of the ``servo_modes`` bench at 16 kOhm "
            "with 20 uA drawn from Y. SERVO falls at 100 us and rises at 400 us, and the code steps from 11 "
            "to 00 at 1.2 ms and back at 1.6 ms. The reacquire time runs from SERVO's rise until X stays "
            "within 5 mV of VREF, and the last column gives X 0.3 to 0.4 ms after the code returns to 11.",
            ""]
    out += table(
        "Mode changes, 16 kOhm, 20 uA drawn",
        ["Corner", "X, servo on (mV)", "X, SERVO low (mV)", "Reacquire (us)",
         "Peak after 11 to 00 (mV)", "Peak after 00 to 11 (mV)", "X at the end (mV)"],
        [[corner] + [fmt(modes[corner][name]) for name in MODE_FIGURES] for corner in CORNERS])
    return out


def replace_section(text, heading_text, new_lines):
    lines = text.splitlines()
    if heading_text not in lines:
        return "\n".join(lines).rstrip() + "\n\n" + "\n".join(new_lines).rstrip() + "\n"
    start = lines.index(heading_text)
    end = len(lines)
    for index in range(start + 2, len(lines) - 1):
        if re.fullmatch(r"\d+\. .+", lines[index]) and re.fullmatch(r"=+", lines[index + 1]):
            end = index
            break
    return "\n".join(lines[:start] + new_lines + lines[end:]).rstrip() + "\n"


def servo_section(inputs):
    rows = read_rows(inputs["limits"])
    servo = read_servo(inputs["servo"])
    template = Path(inputs["template"]).read_text().splitlines()
    if SERVO_HEADING not in template:
        raise DatasheetError(f"no section {SERVO_HEADING!r} in the template")
    start = template.index(SERVO_HEADING)
    section = template[start:]
    for index in range(start + 2, len(template) - 1):
        if re.fullmatch(r"\d+\. .+", template[index]) and re.fullmatch(r"=+", template[index + 1]):
            section = template[start:index]
            break
    return block(section, {"servo": servo_block(rows, servo)})


def block(template_lines, blocks):
    out = []
    for line in template_lines:
        match = re.fullmatch(r"\{\{(\w+)\}\}", line.strip())
        if match:
            name = match.group(1)
            if name not in blocks:
                raise DatasheetError(f"template names an unknown block {name}")
            out += blocks[name]
        else:
            out.append(line)
    return out


def build(inputs):
    rows = read_rows(inputs["limits"])
    extracted = read_values(inputs["extracted"])
    schematic = read_values(inputs["schematic"])
    model = read_model(inputs["model"])
    supply = read_supply(inputs["supply"])
    headroom = read_headroom(inputs["headroom"])
    follower = read_follower(inputs["follower"])
    area = read_area(inputs["area"])
    crossings = read_crossings(inputs["crossings"])
    servo = read_servo(inputs["servo"])

    blocks = {}
    corner_tables = []
    for number, corner in enumerate(CORNERS, start=1):
        corner_tables += heading(f"4.{number} {corner}", "-")
        corner_tables += [f"The following table gives the rows at {corner} ({CORNER_TEXT[corner]}).", ""]
        corner_tables += table(f"Rows at {corner}",
                               ["Characteristic", "Condition", "Limit", "Schematic", "Extracted",
                                "Model", "Unit"],
                               characteristics(rows, schematic, extracted, model, corner))
    blocks["characteristics"] = corner_tables
    blocks["model"] = table("Model rows", ["Figure", "Corner", "Limit", "Result", "Unit"],
                            model_lines(rows, extracted))
    blocks["logic"] = table("Gain logic", ["Figure", "Limit", "Result", "Unit"],
                            logic_lines(rows, extracted))
    blocks["area"] = [
        f"The drawn core measures {area['area']:,.0f} um2 (``vcii_core.area_um2``). In the same run "
        f"DRC {PASSED.get(area['drc'], area['drc'])}, LVS {PASSED.get(area['lvs'], area['lvs'])} "
        f"and the configuration ended SIGNOFF {area['verdict']}.",
        "",
    ]
    blocks["supply"] = supply_block(supply)
    blocks["headroom"] = headroom_block(headroom, x_offset_sigma(extracted))
    blocks["follower"] = follower_block(follower_overshoot(rows, extracted), follower)
    blocks["servo"] = servo_block(rows, servo)
    blocks["crossings"] = table("Crossings", ["Crossing", "Bench", "Rows met", "Misses"],
                                crossing_lines(crossings))
    blocks["mismatch"] = table("Mismatch runs", ["Run", "Row", "Verdict", "Worst sample"],
                               mismatch_lines(crossings))

    template = Path(inputs["template"]).read_text().splitlines()
    return "\n".join(block(template, blocks)).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet")
    parser.add_argument("--extracted", default="build/signoff/sahtia/spec/values.csv")
    parser.add_argument("--schematic", default="build/signoff/datasheet_schematic/spec/values.csv")
    parser.add_argument("--model", default="build/model/sweep.csv")
    parser.add_argument("--supply", default="build/signoff/datasheet_supply")
    parser.add_argument("--headroom", default=f"build/signoff/sahtia/spec/two_photon/{HEADROOM_CORNER}/run.log")
    parser.add_argument("--follower", default="build/signoff/datasheet_follower")
    parser.add_argument("--area", default="build/signoff/vcii_core/report.json")
    parser.add_argument("--crossings", default="build/crossings")
    parser.add_argument("--servo", default="build/signoff/datasheet_servo")
    parser.add_argument("--section", choices=["servo"],
                        help="rewrite only this section of the existing datasheet")
    parser.add_argument("--output", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    inputs = {
        "limits": [ROOT / "signoff/sahtia.limits.toml", ROOT / "signoff/sahtia.toml"],
        "extracted": args.extracted,
        "schematic": args.schematic,
        "model": args.model,
        "supply": args.supply,
        "headroom": args.headroom,
        "follower": args.follower,
        "area": args.area,
        "crossings": args.crossings,
        "servo": args.servo,
        "template": ROOT / "doc/datasheet.rst.in",
    }
    try:
        if args.section == "servo":
            text = replace_section(Path(args.output).read_text(), SERVO_HEADING, servo_section(inputs))
        else:
            text = build(inputs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
