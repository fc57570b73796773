# =============================================================================
# analysis.py    figures of the chain and chain_train benches
# =============================================================================

import numpy as np

from . import MeasureError, schedule
from .pulse import baseline, largest_deviation, outside_band, peak, settle_time

NS = schedule.NS

# -----------------------------------------------------------------------------
# Limits and windows
# -----------------------------------------------------------------------------

BASELINE_SPAN   = 20 * NS
PEAK_SPAN       = 200 * NS
SINGLE_LOW      = 0.6       # x R_gain x 16 uA
SINGLE_HIGH     = 1.2
RATIO_LOW       = 1.8       # double over mean single
RATIO_HIGH      = 2.2
RATIO_NOMINAL   = 2.0
SETTLE_FRACTION = 0.01
SETTLE_LIMIT    = 120 * NS  # after the pulse end
SETTLE_GUARD    = 5 * NS    # before the next pulse or pin edge
GLITCH_GUARD    = 50 * NS   # before the first pulse after an edge


def new_result():
    """Figures found, errors for figures that were not, and notes."""
    return {"figures": {}, "errors": [], "notes": []}


def single_ok(code, value):
    target = schedule.target_peak(code)
    return SINGLE_LOW * target <= value <= SINGLE_HIGH * target


# -----------------------------------------------------------------------------
# chain
# -----------------------------------------------------------------------------

def chain(t, v):
    """Peak at Z of one photon per gain code."""
    result = new_result()
    figures = result["figures"]
    passed = 0
    for segment in schedule.get("chain")["segments"]:
        label = schedule.code_name(segment["code"])
        start, cells = segment["pulses"][0]
        try:
            base = baseline(t, v, start, BASELINE_SPAN)
            height = peak(t, v, start, start + PEAK_SPAN, base)
        except MeasureError as error:
            result["errors"].append(f"peak_mv_{label}: {error}")
            continue
        figures[f"peak_mv_{label}"] = height * 1e3
        passed += single_ok(segment["code"], height)

    if not result["errors"]:
        result["figures"] = {"codes_ok": passed, **figures}
    return result


# -----------------------------------------------------------------------------
# chain_train
# -----------------------------------------------------------------------------

def measure_pulse(t, v, start, stop):
    """Peak over its own baseline and settling after the end, for one pulse."""
    base = baseline(t, v, start, BASELINE_SPAN)
    height = peak(t, v, start, min(start + PEAK_SPAN, stop), base)
    end = start + schedule.PULSE_LENGTH
    settle, settled = settle_time(t, v, end, base, height, stop, SETTLE_FRACTION)
    return height, settle, settled


def judge_code(t, v, code, pulses, stops, result):
    """Figures of one code's pulses; True when every limit holds."""
    label = schedule.code_name(code)
    singles, doubles, settles, unsettled = [], [], [], []
    for (start, cells), stop in zip(pulses, stops):
        height, settle, settled = measure_pulse(t, v, start, stop)
        (singles if cells == 1 else doubles).append(height)
        settles.append(settle)
        if not settled:
            unsettled.append(f"{start / NS:g} ns")
    if unsettled:
        result["notes"].append(
            f"settle_ns_{label}: Z has not settled after the pulses at {', '.join(unsettled)}, "
            f"so the figure is a lower bound")

    mean_single = float(np.mean(singles))
    result["figures"][f"single_mv_{label}"] = mean_single * 1e3

    if mean_single <= 0:
        raise MeasureError(f"mean single peak is {mean_single * 1e3:g} mV, "
                           f"so ratio_{label} cannot be taken")
    ratios = [height / mean_single for height in doubles]
    worst_ratio = max(ratios, key=lambda ratio: abs(ratio - RATIO_NOMINAL))
    result["figures"][f"ratio_{label}"] = worst_ratio

    worst_settle = max(settles)
    result["figures"][f"settle_ns_{label}"] = worst_settle / NS

    return (all(single_ok(code, height) for height in singles)
            and all(RATIO_LOW <= ratio <= RATIO_HIGH for ratio in ratios)
            and not unsettled and worst_settle <= SETTLE_LIMIT)


def chain_train(t, v):
    """Peaks, double-to-single ratio, settling and code-change glitch per code."""
    result = new_result()
    plan = schedule.get("chain_train")
    segments = plan["segments"]
    passed = 0

    for index, segment in enumerate(segments):
        label = schedule.code_name(segment["code"])
        pulses = segment["pulses"]
        stops = [start - SETTLE_GUARD for start, cells in pulses[1:]]
        if index + 1 < len(segments):
            stops.append(segments[index + 1]["edge"] - SETTLE_GUARD)
        else:
            stops.append(plan["stop"])
        try:
            passed += judge_code(t, v, segment["code"], pulses, stops, result)
        except MeasureError as error:
            result["errors"].append(f"code {label}: {error}")

    # The glitch counts from the level before the edge, so it holds the step
    # of the rest level that X's DC current makes through the changed string.
    # The excess is what the transient adds beyond the old and new levels.
    glitches, excesses = [], []
    for index, segment in enumerate(segments[1:], start=1):
        edge = segment["edge"]
        first_start = segment["pulses"][0][0]
        stop = first_start - GLITCH_GUARD
        try:
            before = baseline(t, v, edge, BASELINE_SPAN)
            after = baseline(t, v, stop, BASELINE_SPAN)
            glitch = largest_deviation(t, v, edge, stop, before)
            excess = outside_band(t, v, edge, stop, before, after)
        except MeasureError as error:
            result["errors"].append(f"glitch_mv_{index}: {error}")
            continue
        result["figures"][f"glitch_mv_{index}"] = glitch * 1e3
        result["figures"][f"step_mv_{index}"] = (after - before) * 1e3
        result["figures"][f"excess_mv_{index}"] = excess * 1e3
        glitches.append(glitch)
        excesses.append(excess)

    if len(glitches) == len(segments) - 1:
        result["figures"]["glitch_mv_max"] = max(glitches) * 1e3
        result["figures"]["excess_mv_max"] = max(excesses) * 1e3
    if not result["errors"]:
        result["figures"] = {"codes_ok": passed, **result["figures"]}
    return result
