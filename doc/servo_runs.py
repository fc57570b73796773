# =============================================================================
# servo_runs.py    servo records outside CI, written to servo_runs.rst
# =============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sahtia_meas import MeasureError, raw  # noqa: E402
from sahtia_meas.train import before_pulse, period_means, whole_periods  # noqa: E402

BUILD = ROOT / "build" / "signoff"
TRAIN = BUILD / "servo_train"
AMBIENT = BUILD / "servo_ambient"
SETTLE = BUILD / "servo_settle_code00"
RECORD = ROOT / "doc" / "servo_runs.rst"
TRAIN_PLOT = ROOT / "doc" / "servo_train_tt.png"

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
CODES = [0, 1, 2, 3]
LIMIT_MV = 5.0

# Commands of the make targets
TRAIN_COMMAND = ("signoff sim signoff/sahtia.toml servo_train --corner tt --schematic "
                 "--at gain=3 -j 1 --out build/signoff/servo_train")
AMBIENT_COMMAND = ("signoff sim signoff/sahtia.toml servo_ambient "
                   "--corner tt,slow_cold,slow_hot,fast_hot --at gain=0,1,2,3 --at servo=0,1 "
                   "--out build/signoff/servo_ambient")

SETTLE_COMMAND = ("signoff sim signoff/sahtia.toml servo_settle "
                  "--corner tt,slow_cold,slow_hot,fast_hot --at gain=0 --at amb=0,20u "
                  "--out build/signoff/servo_settle_code00")
SETTLE_LIMIT_US = 2000.0
AMBIENTS = ["0", "20u"]

# Train bench, as benches/servo_train.sp and its post line set it
TRAIN_START = 1e-6
TRAIN_PERIOD = 100e-9
TRAIN_VECTORS = ["v(xh.xdut.x)", "v(xh.xdut.xf)", "v(xh.vref)", "v(xh.xdut.xservo.vc)"]
TRAIN_FIGURES = ["periods", "dc_current_ua", "train_current_ua", "current_error_pct", "x_dc_mv",
                 "mean_shift_mv", "before_shift_mv", "mean_shift_settled_mv",
                 "before_shift_settled_mv", "settling_left_mv", "tau_us", "control_shift_mv",
                 "control_shift_settled_mv", "control_drift_mv_per_ms", "mean_drift_mv_per_ms",
                 "before_drift_mv_per_ms", "final_from_us", "fit_from_us"]
AMBIENT_RUN = re.compile(r"^(\w+?)_gain_(\d+)(?:\.0)?_servo_(\d+)(?:\.0)?$")
AMBIENT_FIGURES = ["peak_ratio", "x_level_mv"]
SETTLE_RUN = re.compile(r"^(\w+?)_(?:amb_(0|20u)(?:\.0)?_gain_0(?:\.0)?|gain_0(?:\.0)?_amb_(0|20u)(?:\.0)?)$")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
POINTS = re.compile(r"^No\. of Data Rows : (\d+)")
CELLS = re.compile(r"Schematic of ([\w, ]+); runs in")


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_figures(path, names):
    """Named 'name = number' lines of a log; every name must be there once."""
    if not path.is_file():
        raise RecordError(f"missing log {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}: {match.group(1)} is {match.group(2)}")
        if match.group(1) in found:
            raise RecordError(f"{path}: {match.group(1)} is printed twice")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return found


def read_single(path, pattern, what):
    if not path.is_file():
        raise RecordError(f"missing log {path}")
    values = [match.group(1) for line in path.read_text().splitlines()
              if (match := pattern.match(line))]
    if len(values) != 1:
        raise RecordError(f"{path}: {len(values)} lines give the {what}, one expected")
    return float(values[0])


def netlist(sim_log):
    """'schematic' or 'extracted core', from the cells that signoff sim named."""
    if not sim_log.is_file():
        raise RecordError(f"missing signoff sim output {sim_log}")
    text = sim_log.read_text()
    match = CELLS.search(text)
    if not match:
        raise RecordError(f"{sim_log}: signoff sim did not name its netlists")
    cells = [cell.strip() for cell in match.group(1).split(",")]
    return "schematic" if "vcii_core" in cells else "extracted core"


def run_folders(folder, bench):
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"missing run folder {runs}")
    return sorted(path for path in runs.iterdir() if path.is_dir())


def read_train():
    folders = run_folders(TRAIN, "servo_train")
    if len(folders) != 1:
        raise RecordError(f"{len(folders)} servo_train runs in {TRAIN}, one expected")
    run = folders[0]
    result = {
        "run": run.name,
        "figures": read_figures(run / "post.log", TRAIN_FIGURES),
        "cpu_s": read_single(run / "run.log", CPU, "analysis time"),
        "points": int(read_single(run / "run.log", POINTS, "point count")),
        "netlist": netlist(TRAIN.with_suffix(".log")),
    }
    try:
        data = raw.load(run / "servo_train.raw", TRAIN_VECTORS)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    result["data"] = data
    result["series"] = train_series(data)
    tail = result["series"]["centres"] >= result["figures"]["final_from_us"] * 1e-6
    result["final"] = {name: float(np.mean(values[tail])) for name, values
                       in result["series"].items() if name != "centres"}
    return result


def train_series(data):
    """Each period's mean of X and XF and X before its pulse, against VREF."""
    t = data["time"]
    ref = data["v(xh.vref)"]
    try:
        count = whole_periods(t, TRAIN_START, TRAIN_PERIOD)
        series = {
            "means": period_means(t, data["v(xh.xdut.x)"] - ref, TRAIN_START, TRAIN_PERIOD, count),
            "befores": before_pulse(t, data["v(xh.xdut.x)"] - ref, TRAIN_START, TRAIN_PERIOD,
                                    count),
            "sense": period_means(t, data["v(xh.xdut.xf)"] - ref, TRAIN_START, TRAIN_PERIOD,
                                  count),
        }
    except MeasureError as error:
        raise RecordError(f"servo_train periods: {error}") from None
    series["centres"] = TRAIN_START + (np.arange(count) + 0.5) * TRAIN_PERIOD
    return series


def read_ambient():
    found = {}
    for run in run_folders(AMBIENT, "servo_ambient"):
        match = AMBIENT_RUN.match(run.name)
        if not match or match.group(1) not in CORNERS:
            raise RecordError(f"unexpected servo_ambient run {run}")
        corner, code, servo = match.group(1), int(match.group(2)), int(match.group(3))
        figures = read_figures(run / "run.log", AMBIENT_FIGURES)
        figures.update(read_figures(run / "post.log", ["ratio"]))
        found[corner, code, servo] = figures
    missing = [f"{corner} code {code:02b} servo {servo}" for corner in CORNERS
               for code in CODES for servo in (0, 1) if (corner, code, servo) not in found]
    if missing:
        raise RecordError(f"servo_ambient runs missing: {', '.join(missing)}")
    return {"runs": found, "netlist": netlist(AMBIENT.with_suffix(".log"))}


def read_settle():
    found = {}
    for run in run_folders(SETTLE, "servo_settle"):
        match = SETTLE_RUN.match(run.name)
        if not match or match.group(1) not in CORNERS:
            raise RecordError(f"unexpected servo_settle run {run}")
        corner, ambient = match.group(1), match.group(2) or match.group(3)
        figures = read_figures(run / "post.log", ["settle_us"])
        figures["cpu_s"] = read_single(run / "run.log", CPU, "analysis time")
        found[corner, ambient] = figures
    missing = [f"{corner} {ambient}A" for corner in CORNERS for ambient in AMBIENTS
               if (corner, ambient) not in found]
    if missing:
        raise RecordError(f"servo_settle runs missing: {', '.join(missing)}")
    return {"runs": found, "netlist": netlist(SETTLE.with_suffix(".log"))}


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def train_plot(train):
    data = train["data"]
    t = data["time"]
    series = train["series"]
    centres = series["centres"] * 1e3
    dc = train["figures"]["x_dc_mv"]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), dpi=90, sharex=True)
    top.plot(centres, series["means"] * 1e3, lw=0.9, label="mean of X over each period")
    top.plot(centres, series["befores"] * 1e3, lw=0.9, label="X before each pulse")
    top.plot(centres, series["sense"] * 1e3, lw=0.9, label="mean of XF over each period")
    top.axhline(dc, color="black", lw=0.8, label="X under the same mean as DC")
    top.axhspan(dc - LIMIT_MV, dc + LIMIT_MV, color="grey", alpha=0.25, lw=0,
                label="within 5 mV of DC")
    top.set_ylabel("V - VREF (mV)")
    top.set_ylim(-100, 130)
    top.legend(fontsize=7, loc="upper left", ncol=2)
    top.grid(True, lw=0.3)
    bottom.plot(t * 1e3, data["v(xh.xdut.xservo.vc)"] * 1e3, lw=0.9)
    bottom.axvline(train["figures"]["final_from_us"] / 1e3, color="grey", lw=0.6, ls=":")
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("integrator node (mV)")
    bottom.grid(True, lw=0.3)
    top.set_title(f"10 MHz single photons against the same mean as DC, 16 kOhm, "
                  f"{train['netlist']}, tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(TRAIN_PLOT)
    plt.close(fig)


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def fmt(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) >= 1 else f"{value:.{digits - 1}g}"


def table(caption, header, lines):
    widths = [max(len(str(row[i])) for row in [header] + lines) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [f".. table:: {caption}", ""]
    out.append("   " + rule)
    out.append("   " + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)))
    out.append("   " + rule)
    for row in lines:
        out.append("   " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    out.append("   " + rule)
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def verdict(value):
    return "within" if abs(value) <= LIMIT_MV else "outside"


def held_text(f, final):
    """What the servo holds, from the settled shifts and the final XF."""
    mean, before = f["mean_shift_settled_mv"], f["before_shift_settled_mv"]
    sense = final["sense"] * 1e3
    above = (final["sense"] - final["befores"]) * 1e3
    below = (final["means"] - final["sense"]) * 1e3
    text = (f"Over the final periods XF, the integrator's input behind the sense device XMSX, "
            f"sat {sense:+.2f} mV from VREF, {above:.1f} mV above X's level before the pulses "
            f"and {below:.1f} mV below X's mean. ")
    if abs(before) < abs(mean) and 0 < above < below:
        return text + (
            f"So the servo holds the lower part of X's waveform rather than its mean, and the "
            f"mean settles {abs(mean):.1f} mV from the DC level against {abs(before):.1f} mV "
            f"for the level before the pulses. In weak inversion XMSX carries no more than about "
            f"its replica's 12.5 nA however far a pulse lifts X above XF, but a current that "
            f"grows exponentially as X falls below XF, so the mean of its current is zero only "
            f"with XF near the bottom of X's waveform.")
    return text + (f"The mean settles {abs(mean):.1f} mV from the DC level and the level before "
                   f"the pulses {abs(before):.1f} mV from it.")


def train_section(train):
    lines = heading("1. Photon train against the same mean as DC", "=")
    if train is None:
        return lines + ["Not run. ``make servo-train`` makes it.", ""]
    f = train["figures"]
    pulse_mean = f["mean_shift_mv"] - f["before_shift_mv"]
    minutes = train["cpu_s"] / 60
    lines += [
        f"The bench ``benches/servo_train.sp`` fires one cell of the detector model every "
        f"100 ns, each a 16 uA pulse with 1 ns edges and a 30 ns top, at 16 kOhm (code 11) with "
        f"SERVO high. Until the first pulse at 1 us the same mean, 16 uA x 31 ns / 100 ns = "
        f"4.96 uA, is drawn from Y as a DC current, so the operating point is the DC reference "
        f"and only the rectification has to settle. The run is "
        f"{f['periods']:.0f} periods long, with a largest step of 5 ns, and took "
        f"{train['points']} points and {minutes:.1f} minutes of ngspice analysis time. Every "
        f"figure of this section comes from ``make servo-train``, which runs "
        f"``{TRAIN_COMMAND}`` and its post line "
        f"``python3 -m sahtia_meas train_baseline`` on the run's raw file, on the "
        f"{train['netlist']} (run ``{train['run']}``).",
        "",
        f"The final figures are means over the periods from {f['final_from_us']:.0f} us to the "
        f"end. The settled figures are the asymptotes of an exponential fitted to each "
        f"period's figure from {f['fit_from_us']:.0f} us on, and are extrapolations. The "
        f"mean current of the firing cell over the final periods was "
        f"{f['train_current_ua']:.4f} uA against {f['dc_current_ua']:.4f} uA of DC "
        f"({f['current_error_pct']:+.3f}%). The table gives the shifts of X, train less DC, "
        f"against the limit of {LIMIT_MV:g} mV.",
        "",
    ]
    lines += table("X under the train less X under the same mean as DC",
                   ["Figure", "Final (mV)", "Settled (mV)", "Drift at the end (mV/ms)",
                    "Limit 5 mV"],
                   [["mean of X", f"{f['mean_shift_mv']:+.2f}", f"{f['mean_shift_settled_mv']:+.2f}",
                     f"{f['mean_drift_mv_per_ms']:+.3f}", verdict(f["mean_shift_settled_mv"])],
                    ["X before each pulse", f"{f['before_shift_mv']:+.2f}",
                     f"{f['before_shift_settled_mv']:+.2f}", f"{f['before_drift_mv_per_ms']:+.3f}",
                     verdict(f["before_shift_settled_mv"])],
                    ["integrator node", f"{f['control_shift_mv']:+.2f}",
                     f"{f['control_shift_settled_mv']:+.2f}", f"{f['control_drift_mv_per_ms']:+.3f}",
                     ""]])
    lines += [
        f"X sat {f['x_dc_mv']:+.2f} mV from VREF under the DC current. The fitted time "
        f"constant is {f['tau_us']:.0f} us, and the mean of X still had "
        f"{f['settling_left_mv']:+.2f} mV to go at the end of the run by the fit.",
        "",
        f"A servo that held the mean of X would leave the mean at the DC level and the level "
        f"before each pulse lower by the pulses' own mean at X, here {pulse_mean:.1f} mV. "
        + held_text(f, train["final"]),
        "",
        f".. figure:: servo_train_tt.png",
        "",
        f"   Mean of X, X before each pulse and mean of XF over each 100 ns period, and the "
        f"integrator node, "
        f"from ``make servo-train`` (``{TRAIN_COMMAND}``), {train['netlist']}, tt. The dotted "
        f"line marks the start of the final periods.",
        "",
    ]
    return lines


def ambient_section(ambient):
    lines = heading("2. Ambient light with and without the servo", "=")
    if ambient is None:
        return lines + ["Not run. ``make servo-ambient`` makes it.", ""]
    runs = ambient["runs"]
    lines += [
        f"The bench ``benches/servo_ambient.sp`` draws 20 uA of DC from Y and fires one cell "
        f"at 200 ns and two at 700 ns. Its figures are the single-photon peak at Z over the "
        f"gain resistor times 16 uA (``peak_ratio``), X against VREF before the first pulse "
        f"(``x_level_mv``) and the two-photon peak over the single one (``ratio``, from its "
        f"post line). ``make servo-ambient`` ran ``{AMBIENT_COMMAND}`` on the "
        f"{ambient['netlist']}, so every corner and code ran with SERVO low (off) and high "
        f"(on). The servo rows judge ``peak_ratio`` within 0.6 to 1.2 at every code and "
        f"``ratio`` within 1.8 to 2.2 at code 11, with the servo on.",
        "",
    ]
    for corner in CORNERS:
        lines += [f"The table gives the figures at {corner}.", ""]
        rows = []
        for code in CODES:
            off, on = runs[corner, code, 0], runs[corner, code, 1]
            rows.append([f"{code:02b}",
                         f"{off['peak_ratio']:.3f}", f"{on['peak_ratio']:.3f}",
                         f"{off['ratio']:.3f}", f"{on['ratio']:.3f}",
                         f"{off['x_level_mv']:.1f}", f"{on['x_level_mv']:.2f}"])
        lines += table(f"20 uA drawn from Y at {corner}",
                       ["Code", "Peak ratio, off", "Peak ratio, on", "Two over one, off",
                        "Two over one, on", "X - VREF off (mV)", "X - VREF on (mV)"], rows)
    worst_on = min((runs[corner, code, 1]["peak_ratio"], corner, code)
                   for corner in CORNERS for code in CODES)
    high_on = max((runs[corner, code, 1]["peak_ratio"], corner, code)
                  for corner in CORNERS for code in CODES)
    level_on = max((abs(runs[corner, code, 1]["x_level_mv"]), corner, code)
                   for corner in CORNERS for code in CODES)
    rise = [runs[corner, code, 0]["x_level_mv"] / (2 * 2 ** code * 20)
            for corner in CORNERS for code in CODES]
    low_off = min((runs[corner, 3, 0]["ratio"], corner) for corner in CORNERS)
    high_off = max((runs[corner, 3, 0]["ratio"], corner) for corner in CORNERS)
    lines += [
        f"With the servo on, the peak ratio lies from {worst_on[0]:.3f} ({worst_on[1]}, code "
        f"{worst_on[2]:02b}) to {high_on[0]:.3f} ({high_on[1]}, code {high_on[2]:02b}), and X "
        f"lies within {level_on[0]:.2f} mV of VREF ({level_on[1]}, code {level_on[2]:02b}). "
        f"With it off, X sits {min(rise):.2f} to {max(rise):.2f} times the nominal gain "
        f"resistor times 20 uA above VREF, and at code 11 two photons over one read "
        f"{low_off[0]:.3f} ({low_off[1]}) to {high_off[0]:.3f} ({high_off[1]}), against the "
        f"1.8 to 2.2 that the servo row asks with the servo on.",
        "",
    ]
    return lines


def settle_section(settle):
    lines = heading("3. Settling at code 00", "=")
    if settle is None:
        return lines + ["Not run. ``make servo-settle-code00`` makes it.", ""]
    runs = settle["runs"]
    lines += [
        f"The row ``servo_settle`` judges code 11. The same bench ran at code 00, where the "
        f"integrator's tail is eight times larger, by ``make servo-settle-code00``, which runs "
        f"``{SETTLE_COMMAND}`` on the {settle['netlist']}. SERVO falls at 20 us, the ambient "
        f"current steps to the given value at 40 us from the other one, and SERVO rises at "
        f"100 us. The figure is the time from SERVO's rise until X stays within 5 mV of VREF, "
        f"against the row's limit of {SETTLE_LIMIT_US:.0f} us.",
        "",
    ]
    rows = [[corner, ambient + "A" if ambient != "0" else "0",
             f"{runs[corner, ambient]['settle_us']:.1f}",
             "met" if runs[corner, ambient]["settle_us"] <= SETTLE_LIMIT_US else "missed",
             f"{runs[corner, ambient]['cpu_s']:.0f}"]
            for corner in CORNERS for ambient in AMBIENTS]
    lines += table("Settling after SERVO rises, code 00",
                   ["Corner", "Drawn from Y", "Settling (us)", "Limit 2000 us", "CPU (s)"], rows)
    return lines


def record(train, ambient, settle=None):
    lines = [
        ".. " + "=" * 76,
        ".. servo_runs.rst    servo runs outside CI",
        ".. " + "=" * 76,
        "",
        ".. Generated by python3 doc/servo_runs.py (make servo-train, make servo-ambient,",
        "   make servo-settle-code00)",
        "   from the runs in build/signoff. Edit doc/servo_runs.py, not this file.",
        "",
        "=================",
        "sahtia servo runs",
        "=================",
        "",
        "These runs of the baseline servo stand outside CI, because no row judges them or "
        "because they take too long for it.",
        "",
    ]
    lines += train_section(train)
    lines += ambient_section(ambient)
    lines += settle_section(settle)
    return "\n".join(lines).rstrip() + "\n"


def main():
    try:
        train = read_train() if TRAIN.exists() else None
        ambient = read_ambient() if AMBIENT.exists() else None
        settle = read_settle() if SETTLE.exists() else None
        if train is None and ambient is None and settle is None:
            raise RecordError("no servo runs in build/signoff; run make servo-train, "
                              "make servo-ambient or make servo-settle-code00")
        if train is not None:
            train_plot(train)
        text = record(train, ambient, settle)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, found in (("servo-train", train), ("servo-ambient", ambient),
                        ("servo-settle-code00", settle)):
        if found is None:
            print(f"note: make {name} has not run, so its section says so", file=sys.stderr)
    RECORD.write_text(text)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
