# =============================================================================
# cli.py    command line for bench post scripts
# =============================================================================

import argparse
import re
import sys

import numpy as np

from . import MeasureError, analysis, raw, schedule, stimulus
from .bandwidth import bw_3db, x_pole_capacitance
from .pulse import baseline, peak, settle_time, settle_within
from .train import train_baseline

NS = schedule.NS
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)"
TIME_PATTERN = re.compile(f"^{NUMBER}s?$", re.I)
VOLT_PATTERN = re.compile(f"^{NUMBER}v?$", re.I)


def time_value(text):
    """Seconds from a SPICE-style time such as 600n, 1.6u or 2e-6."""
    match = TIME_PATTERN.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def volt_value(text):
    """Volts from a SPICE-style level such as 5m, 5mV or 0.005."""
    match = VOLT_PATTERN.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a voltage: {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def vector_name(node):
    return node if "(" in node else f"v({node})"


def print_figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Subcommands
# -----------------------------------------------------------------------------

def run_bandwidth(options):
    vector = vector_name(options.node)
    data = raw.load(options.raw, [vector])
    if "frequency" not in data:
        raise MeasureError(f"{options.raw} is not an AC sweep")
    print_figure(options.name, bw_3db(data["frequency"], data[vector]) / 1e6)


def load_transients(path, nodes):
    vectors = [vector_name(node) for node in nodes]
    data = raw.load(path, vectors)
    if "time" not in data:
        raise MeasureError(f"{path} is not a transient run")
    return data["time"], [data[vector] for vector in vectors]


def load_transient(path, node):
    t, (v,) = load_transients(path, [node])
    return t, v


def run_bandwidth_ratio(options):
    vector = vector_name(options.node)
    vectors = [vector]
    if options.x_node:
        if not options.x_cap:
            raise MeasureError("--x-node is only read with --x-cap")
        vectors.append(vector_name(options.x_node))

    sweeps = []
    for path in (options.numerator, options.denominator):
        data = raw.load(path, vectors)
        if "frequency" not in data:
            raise MeasureError(f"{path} is not an AC sweep")
        sweeps.append(data)
    high, low = sweeps
    figures = {options.name: bw_3db(high["frequency"], high[vector])
               / bw_3db(low["frequency"], low[vector])}

    if options.x_cap:
        freq = high["frequency"]
        if not np.array_equal(freq, low["frequency"]):
            raise MeasureError(f"{options.numerator} and {options.denominator} "
                               f"are not swept over the same frequencies")
        # the sweeps are driven by a unit AC current, so volts are ohms
        resistance = abs(high[vectors[-1]][0])
        capacitance = x_pole_capacitance(freq, high[vector], low[vector], resistance)
        figures["x_tau_ns"] = capacitance * resistance / NS
        figures["x_cap_ff"] = capacitance * 1e15

    for name, value in figures.items():
        print_figure(name, value)


def run_ratio(options):
    t, v = load_transient(options.raw, options.node)
    heights = []
    for start in (options.single, options.double):
        base = baseline(t, v, start, options.span)
        heights.append(peak(t, v, start, start + options.width, base))
    single, double = heights
    if single <= 0:
        raise MeasureError(f"single pulse peak is {single * 1e3:g} mV, so no ratio can be taken")
    print_figure(options.name, double / single)


def run_recovery(options):
    t, v = load_transient(options.raw, options.node)
    base = baseline(t, v, options.start, options.span)
    height = peak(t, v, options.start, options.stop, base)
    if height <= 0:
        raise MeasureError(f"{options.node} does not rise after {options.start:g} s")
    settle, settled = settle_time(t, v, options.end, base, height, options.stop,
                                  options.fraction)
    if not settled:
        print(f"note: {options.node} has not settled at {options.stop:g} s, "
              f"so {options.name} is a lower bound", file=sys.stderr)
    print_figure(options.name, settle / NS)


def run_startup(options):
    t, v = load_transient(options.raw, options.node)
    vector = vector_name(options.node)
    level = raw.operating_point(options.op_raw, [vector])[vector]

    # Settling against the running level, up to the pulse
    stop = options.pulse - options.span
    band = options.band
    settle, settled = settle_time(t, v, options.ramp_end, level, band, stop, fraction=1.0)
    if not settled:
        print(f"note: {options.node} is not within {band * 1e3:g} mV of its running level "
              f"at {stop:g} s, so settle_us is a lower bound", file=sys.stderr)
    base = baseline(t, v, options.pulse, options.span)

    # First photon after the ramp
    height = peak(t, v, options.pulse, options.pulse + options.width, base)
    print_figure("settle_us", settle * 1e6)
    print_figure("z_level_error_mv", (base - level) * 1e3)
    print_figure("peak_ratio", height / schedule.target_peak(options.code))


def run_settle(options):
    t, (node, ref) = load_transients(options.raw, [options.node, options.ref])
    stop = t[-1] if options.stop is None else options.stop

    # node less reference, sample by sample
    difference = node - ref
    seconds, state = settle_within(t, difference, options.start, stop, 0.0, options.band)
    band = f"{options.band * 1e3:g} mV of {options.ref}"
    if state == "never":
        raise MeasureError(f"{options.node} is never within {band} from "
                           f"{options.start * 1e6:g} to {stop * 1e6:g} us")
    if state == "outside":
        raise MeasureError(f"{options.node} is not within {band} at {stop * 1e6:g} us, "
                           f"the end of the window, so it has not settled")
    print_figure(options.name, seconds * 1e6)


def run_train_baseline(options):
    t, vectors = load_transients(options.raw, [options.node, options.ref, options.control,
                                               options.drawn, options.cell])
    result = train_baseline(t, *vectors, options.start, options.period)
    print_figure("periods", result["periods"])
    print_figure("dc_current_ua", result["dc_current"] * 1e6)
    print_figure("train_current_ua", result["train_current"] * 1e6)
    print_figure("current_error_pct", (result["train_current"] / result["dc_current"] - 1) * 100)
    print_figure("x_dc_mv", result["dc_level"] * 1e3)
    print_figure("mean_shift_mv", result["mean_shift"] * 1e3)
    print_figure("before_shift_mv", result["before_shift"] * 1e3)
    print_figure("mean_shift_settled_mv", result["mean_shift_settled"] * 1e3)
    print_figure("before_shift_settled_mv", result["before_shift_settled"] * 1e3)
    print_figure("settling_left_mv", (result["mean_shift_settled"] - result["mean_shift"]) * 1e3)
    print_figure("tau_us", result["tau"] * 1e6)
    print_figure("control_shift_mv", result["control_shift"] * 1e3)
    print_figure("control_shift_settled_mv", result["control_shift_settled"] * 1e3)
    print_figure("control_drift_mv_per_ms", result["control_drift"])
    print_figure("mean_drift_mv_per_ms", result["mean_drift"])
    print_figure("before_drift_mv_per_ms", result["before_drift"])
    print_figure("final_from_us", result["final_from"] * 1e6)
    print_figure("fit_from_us", result["fit_from"] * 1e6)


def run_analysis(options):
    t, v = load_transient(options.raw, options.node)
    measure = analysis.chain if options.command == "chain" else analysis.chain_train
    result = measure(t, v)
    for name, value in result["figures"].items():
        print_figure(name, value)
    for note in result["notes"]:
        print(f"note: {note}", file=sys.stderr)
    if result["errors"]:
        raise MeasureError("; ".join(result["errors"]))


def run_stimulus(options):
    sys.stdout.write(stimulus.render(options.schedule))


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m sahtia_meas",
        description="Figures from ngspice raw files, printed as 'name = number'.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("bandwidth", help="-3 dB bandwidth in MHz of an AC sweep")
    command.add_argument("raw")
    command.add_argument("--node", default="z")
    command.add_argument("--name", default="bw_mhz")
    command.set_defaults(run=run_bandwidth)

    command = commands.add_parser("bandwidth_ratio", help="ratio of two AC sweeps' bandwidths")
    command.add_argument("numerator")
    command.add_argument("denominator")
    command.add_argument("--node", default="z")
    command.add_argument("--name", default="ratio")
    command.add_argument("--x-cap", action="store_true",
                         help="also estimate the X time constant and capacitance of the numerator")
    command.add_argument("--x-node",
                         help="X node, whose level per unit current gives the X resistance "
                              "(without it the transimpedance stands in)")
    command.set_defaults(run=run_bandwidth_ratio)

    command = commands.add_parser("startup", help="settling after a supply ramp, then one photon")
    command.add_argument("raw")
    command.add_argument("op_raw", help="operating point at full supply")
    command.add_argument("--node", default="z")
    command.add_argument("--ramp-end", type=time_value, default=11e-6)
    command.add_argument("--pulse", type=time_value, default=28e-6,
                         help="start of the photon pulse after the ramp")
    command.add_argument("--width", type=time_value, default=200 * NS,
                         help="peak search window after the pulse start")
    command.add_argument("--span", type=time_value, default=20 * NS,
                         help="baseline span before the pulse")
    command.add_argument("--band", type=float, default=5e-3,
                         help="settling band about the running level, in volts")
    command.add_argument("--code", type=int, default=3, choices=schedule.CODES)
    command.set_defaults(run=run_startup)

    command = commands.add_parser("ratio", help="peak of a double pulse over a single one")
    command.add_argument("raw")
    command.add_argument("--node", default="z")
    command.add_argument("--single", type=time_value, required=True,
                         help="start of the single pulse")
    command.add_argument("--double", type=time_value, required=True,
                         help="start of the double pulse")
    command.add_argument("--width", type=time_value, required=True,
                         help="peak search window after each start")
    command.add_argument("--span", type=time_value, default=20 * NS,
                         help="baseline span before each start (20n)")
    command.add_argument("--name", default="ratio")
    command.set_defaults(run=run_ratio)

    command = commands.add_parser("recovery", help="settling time in ns after a pulse end")
    command.add_argument("raw")
    command.add_argument("--node", default="z")
    command.add_argument("--start", type=time_value, required=True,
                         help="pulse start; the baseline is taken before it")
    command.add_argument("--end", type=time_value, required=True,
                         help="pulse end; settling is counted from here")
    command.add_argument("--stop", type=time_value, required=True,
                         help="end of the settling window")
    command.add_argument("--span", type=time_value, default=20 * NS,
                         help="baseline span before the start (20n)")
    command.add_argument("--fraction", type=float, default=0.01,
                         help="settling band as a fraction of the peak (0.01)")
    command.add_argument("--name", default="settle_ns")
    command.set_defaults(run=run_recovery)

    command = commands.add_parser("settle", help="time in us until a node stays near a reference")
    command.add_argument("raw")
    command.add_argument("--node", default="x")
    command.add_argument("--ref", default="vref", help="reference node the band is centred on")
    command.add_argument("--start", type=time_value, required=True,
                         help="settling is counted from here")
    command.add_argument("--band", type=volt_value, required=True,
                         help="half width of the band about the reference, in volts (5m)")
    command.add_argument("--stop", type=time_value,
                         help="end of the settling window (the end of the run)")
    command.add_argument("--name", default="settle_us")
    command.set_defaults(run=run_settle)

    command = commands.add_parser("train_baseline",
                                  help="level of a node under a pulse train against DC")
    command.add_argument("raw")
    command.add_argument("--start", type=time_value, required=True,
                         help="first pulse; the DC reference is taken before it")
    command.add_argument("--period", type=time_value, required=True)
    command.add_argument("--node", default="xh.xdut.x")
    command.add_argument("--ref", default="xh.vref", help="reference node of --node")
    command.add_argument("--control", default="xh.xdut.xservo.vc", help="integrator node")
    command.add_argument("--drawn", default="i(@iamb[current])",
                         help="DC current drawn until the train starts")
    command.add_argument("--cell", default="i(@r.xh.xenv.xc1.rq[i])",
                         help="current of the firing cell")
    command.set_defaults(run=run_train_baseline)

    for name in ("chain", "chain_train"):
        command = commands.add_parser(name, help=f"figures of the {name} bench")
        command.add_argument("raw")
        command.add_argument("--node", default="z")
        command.set_defaults(run=run_analysis)

    command = commands.add_parser("stimulus", help="ngspice include of a schedule")
    command.add_argument("schedule", choices=sorted(schedule.SCHEDULES))
    command.set_defaults(run=run_stimulus)
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        options.run(options)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
