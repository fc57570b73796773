# =============================================================================
# test_analysis.py    chain and chain_train figures
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import analysis, raw, schedule

CASES = Path(__file__).parent / "cases"
NS = 1e-9
T = np.arange(0, 5800.25, 0.25) * NS
FLAT = 31 * NS          # synthetic pulses are square, start to start + 31 ns
TAU = 10 * NS


# -----------------------------------------------------------------------------
# Synthetic responses
# -----------------------------------------------------------------------------

def pulse_response(start, level, tau=TAU):
    """One-pole response to a square pulse; peaks at start + 31 ns."""
    rise = np.clip(T - start, 0, FLAT)
    after = np.clip(T - start - FLAT, 0, None)
    return level * (1 - np.exp(-rise / tau)) * np.exp(-after / tau)


def peak_of(level, tau=TAU):
    return level * (1 - np.exp(-FLAT / tau))


def spike(edge, height, tau=3 * NS):
    """Glitch with a 1 ns rise to height, then a decay."""
    rise = np.clip((T - edge) / NS, 0, 1)
    after = np.clip(T - edge - NS, 0, None)
    return height * rise * np.exp(-after / tau)


def synthetic(plan_name, gain=1.0, ratios=None, taus=None, glitches=(0, 0, 0), codes=None):
    """Z for a schedule; ratios and taus are per code, one entry per pulse of its kind."""
    plan = schedule.get(plan_name)
    v = np.zeros_like(T)
    for segment in plan["segments"]:
        code = segment["code"]
        if codes is not None and code not in codes:
            continue
        level = gain * schedule.target_peak(code)
        double_ratios = iter(ratios[code] if ratios else [])
        for index, (start, cells) in enumerate(segment["pulses"]):
            scale = cells if cells == 1 else next(double_ratios, 2.0)
            tau = taus[code][index] if taus else TAU
            v += pulse_response(start, level * scale, tau) / (1 - np.exp(-FLAT / tau))
    for segment, height in zip(plan["segments"][1:], glitches):
        v += spike(segment["edge"], height)
    return v


# -----------------------------------------------------------------------------
# chain
# -----------------------------------------------------------------------------

def test_chain_nominal():
    result = analysis.chain(T, synthetic("chain"))
    figures = result["figures"]
    assert result["errors"] == []
    assert figures["codes_ok"] == 4
    assert list(figures) == ["codes_ok", "peak_mv_00", "peak_mv_01", "peak_mv_10", "peak_mv_11"]
    for code in schedule.CODES:
        label = schedule.code_name(code)
        assert figures[f"peak_mv_{label}"] == pytest.approx(
            schedule.target_peak(code) * 1e3, rel=1e-3)


@pytest.mark.parametrize("gain, passed", [(0.59, 0), (0.61, 4), (1.19, 4), (1.21, 0), (2.0, 0)])
def test_chain_limits(gain, passed):
    assert analysis.chain(T, synthetic("chain", gain=gain))["figures"]["codes_ok"] == passed


def test_chain_falling_response_fails():
    result = analysis.chain(T, -synthetic("chain"))
    assert result["figures"]["codes_ok"] == 0
    assert all(value <= 1e-3 for name, value in result["figures"].items()
               if name.startswith("peak_mv"))


def test_chain_one_dead_code():
    result = analysis.chain(T, synthetic("chain", codes={0, 1, 3}))
    assert result["figures"]["codes_ok"] == 3
    assert result["figures"]["peak_mv_10"] == pytest.approx(0.0, abs=1e-3)


def test_chain_short_data_gives_no_codes_ok():
    short = T < 3000 * NS
    result = analysis.chain(T[short], synthetic("chain")[short])
    assert "codes_ok" not in result["figures"]
    assert "peak_mv_10" not in result["figures"]
    assert "peak_mv_01" in result["figures"]
    assert any("peak_mv_10" in error for error in result["errors"])


def test_chain_from_ngspice():
    data = raw.load(CASES / "chain.raw", ["v(z)"])
    result = analysis.chain(data["time"], data["v(z)"])
    assert result["figures"]["codes_ok"] == 4
    for code in schedule.CODES:
        label = schedule.code_name(code)
        expected = schedule.target_peak(code) * 1e3 * (1 - np.exp(-3.05))
        assert result["figures"][f"peak_mv_{label}"] == pytest.approx(expected, rel=0.01)


# -----------------------------------------------------------------------------
# chain_train
# -----------------------------------------------------------------------------

def test_train_nominal():
    result = analysis.chain_train(T, synthetic("chain_train"))
    figures = result["figures"]
    assert result["errors"] == [] and result["notes"] == []
    assert figures["codes_ok"] == 4
    for code in schedule.CODES:
        label = schedule.code_name(code)
        assert figures[f"single_mv_{label}"] == pytest.approx(
            schedule.target_peak(code) * 1e3, rel=1e-3)
        assert figures[f"ratio_{label}"] == pytest.approx(2.0, abs=1e-4)
        assert figures[f"settle_ns_{label}"] == pytest.approx(np.log(100) * 10 - 1, rel=0.01)
    assert figures["glitch_mv_max"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("ratios, worst", [
    ((1.85, 2.0, 2.1), 1.85),
    ((2.1, 2.0, 1.85), 1.85),
    ((2.15, 2.0, 1.9), 2.15),
    ((1.9, 2.0, 2.15), 2.15),
])
def test_train_worst_ratio(ratios, worst):
    per_code = {code: (2.0, 2.0, 2.0) for code in schedule.CODES}
    per_code[2] = ratios
    result = analysis.chain_train(T, synthetic("chain_train", ratios=per_code))
    assert result["figures"]["ratio_10"] == pytest.approx(worst, abs=1e-3)
    assert result["figures"]["ratio_00"] == pytest.approx(2.0, abs=1e-3)
    assert result["figures"]["codes_ok"] == 4


@pytest.mark.parametrize("ratio, passed", [(1.79, 3), (1.81, 4), (2.19, 4), (2.21, 3)])
def test_train_ratio_limits(ratio, passed):
    per_code = {code: (2.0, 2.0, 2.0) for code in schedule.CODES}
    per_code[1] = (2.0, ratio, 2.0)
    result = analysis.chain_train(T, synthetic("chain_train", ratios=per_code))
    assert result["figures"]["codes_ok"] == passed


@pytest.mark.parametrize("taus_ns", [
    (10, 20, 10, 15, 10, 10),
    (10, 10, 15, 10, 20, 10),
])
def test_train_worst_settle(taus_ns):
    taus = {code: [10 * NS] * 6 for code in schedule.CODES}
    taus[3] = [tau * NS for tau in taus_ns]
    result = analysis.chain_train(T, synthetic("chain_train", taus=taus))
    assert result["figures"]["settle_ns_11"] == pytest.approx(np.log(100) * 20 - 1, rel=0.01)
    assert result["figures"]["codes_ok"] == 4


def test_train_slow_settle_fails():
    taus = {code: [10 * NS] * 6 for code in schedule.CODES}
    taus[0][5] = 30 * NS
    result = analysis.chain_train(T, synthetic("chain_train", taus=taus))
    assert result["figures"]["settle_ns_00"] == pytest.approx(np.log(100) * 30 - 1, rel=0.01)
    assert result["figures"]["settle_ns_00"] > 120
    assert result["figures"]["codes_ok"] == 3


def test_train_slow_tail_lifts_the_next_baseline():
    # The 33 ns tail of pulse 4 still lifts the baseline of pulse 5 by 0.5 mV, so
    # pulse 5 ends its window outside its own 0.32 mV band.
    taus = {code: [10 * NS] * 6 for code in schedule.CODES}
    taus[0][3] = 33 * NS
    result = analysis.chain_train(T, synthetic("chain_train", taus=taus))
    assert result["figures"]["settle_ns_00"] == pytest.approx(195 - 32, rel=1e-6)
    assert result["figures"]["codes_ok"] == 3
    assert any("settle_ns_00" in note and "1400 ns" in note for note in result["notes"])


def test_train_unsettled_pulse_is_a_lower_bound():
    taus = {code: [10 * NS] * 6 for code in schedule.CODES}
    taus[1][2] = 60 * NS
    result = analysis.chain_train(T, synthetic("chain_train", taus=taus))
    assert result["figures"]["settle_ns_01"] == pytest.approx(195 - 32, rel=1e-6)
    assert result["figures"]["codes_ok"] == 3
    assert any("settle_ns_01" in note and "lower bound" in note for note in result["notes"])


@pytest.mark.parametrize("glitches, largest", [
    ((0.009, 0.005, 0.003), 9),
    ((0.003, 0.005, 0.009), 9),
    ((0.003, -0.009, 0.005), 9),
])
def test_train_glitches(glitches, largest):
    result = analysis.chain_train(T, synthetic("chain_train", glitches=glitches))
    figures = result["figures"]
    for index, height in enumerate(glitches, start=1):
        assert figures[f"glitch_mv_{index}"] == pytest.approx(abs(height) * 1e3, rel=1e-3)
    assert figures["glitch_mv_max"] == pytest.approx(largest, rel=1e-3)
    assert figures["codes_ok"] == 4


def level_steps(steps):
    """Rest level of Z that moves by each step at its code edge, in 1 ns."""
    plan = schedule.get("chain_train")
    v = np.zeros_like(T)
    for segment, height in zip(plan["segments"][1:], steps):
        v += height * np.clip((T - segment["edge"]) / NS, 0, 1)
    return v


@pytest.mark.parametrize("steps", [(0.001, 0.002, 0.004), (0.004, -0.002, 0.001)])
def test_train_level_steps(steps):
    result = analysis.chain_train(T, synthetic("chain_train") + level_steps(steps))
    figures = result["figures"]
    for index, height in enumerate(steps, start=1):
        assert figures[f"step_mv_{index}"] == pytest.approx(height * 1e3, rel=1e-3)
        assert figures[f"glitch_mv_{index}"] == pytest.approx(abs(height) * 1e3, rel=1e-3)
        assert figures[f"excess_mv_{index}"] == pytest.approx(0.0, abs=1e-3)
    assert figures["glitch_mv_max"] == pytest.approx(4.0, rel=1e-3)
    assert figures["excess_mv_max"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("step, spike_height, excess", [
    (0.004, 0.009, 9.0),      # overshoot beyond the new level
    (0.004, -0.006, 2.0),     # dip below the old level
    (-0.004, 0.007, 3.0),     # falling step with a rise above the old level
])
def test_train_excess_beyond_step(step, spike_height, excess):
    v = synthetic("chain_train", glitches=(0, spike_height, 0)) + level_steps((0, step, 0))
    figures = analysis.chain_train(T, v)["figures"]
    assert figures["step_mv_2"] == pytest.approx(step * 1e3, rel=1e-3)
    assert figures["excess_mv_2"] == pytest.approx(excess, rel=0.02)
    assert figures["excess_mv_max"] == pytest.approx(excess, rel=0.02)


@pytest.mark.parametrize("gain, passed", [(0.59, 0), (0.61, 4), (1.19, 4), (1.21, 0)])
def test_train_single_limits(gain, passed):
    result = analysis.chain_train(T, synthetic("chain_train", gain=gain))
    assert result["figures"]["codes_ok"] == passed


def test_train_falling_response_fails():
    result = analysis.chain_train(T, -synthetic("chain_train"))
    figures = result["figures"]
    assert figures.get("codes_ok", 0) == 0
    singles = [value for name, value in figures.items() if name.startswith("single_mv")]
    assert singles and all(value <= 1e-3 for value in singles)
    assert not any(1.8 <= value <= 2.2 for name, value in figures.items()
                   if name.startswith("ratio_"))


def test_train_dead_code():
    result = analysis.chain_train(T, synthetic("chain_train", codes={0, 2, 3}))
    assert "ratio_01" not in result["figures"]
    assert "codes_ok" not in result["figures"]
    assert result["figures"]["ratio_10"] == pytest.approx(2.0, abs=1e-3)
    assert [error.split(":")[0] for error in result["errors"]] == ["code 01"]


def test_train_short_data():
    short = T < 5000 * NS
    result = analysis.chain_train(T[short], synthetic("chain_train")[short])
    assert "codes_ok" not in result["figures"]
    assert "ratio_11" not in result["figures"]
    assert result["figures"]["glitch_mv_3"] == pytest.approx(0.0, abs=1e-3)


def test_train_from_ngspice():
    data = raw.load(CASES / "chain_train.raw", ["v(z)"])
    result = analysis.chain_train(data["time"], data["v(z)"])
    figures = result["figures"]
    assert result["errors"] == []
    assert figures["codes_ok"] == 4
    for code in schedule.CODES:
        label = schedule.code_name(code)
        expected = schedule.target_peak(code) * 1e3 * (1 - np.exp(-3.05))
        assert figures[f"single_mv_{label}"] == pytest.approx(expected, rel=0.01)
        assert figures[f"ratio_{label}"] == pytest.approx(2.0, abs=1e-3)
        assert figures[f"settle_ns_{label}"] == pytest.approx(np.log(100) * 10, rel=0.02)

    # gain pins couple 50 fF (G0) and 150 fF (G1) into 10 pF at Z
    step = 1.8 / 10.2e-12
    expected = [0.05e-12 * step, 0.1e-12 * step, 0.05e-12 * step]
    for index, glitch in enumerate(expected, start=1):
        assert figures[f"glitch_mv_{index}"] == pytest.approx(glitch * 1e3, rel=0.05)
    assert figures["glitch_mv_max"] == pytest.approx(figures["glitch_mv_2"])
