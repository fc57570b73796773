# =============================================================================
# test_schedule.py    bench schedules and their ngspice stimulus
# =============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import MeasureError, raw, schedule, stimulus

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def starts(plan, cells=None):
    return [start for segment in plan["segments"] for start, fired in segment["pulses"]
            if cells is None or fired == cells]


# -----------------------------------------------------------------------------
# Schedules
# -----------------------------------------------------------------------------

def test_chain_schedule():
    plan = schedule.chain()
    assert plan["stop"] == pytest.approx(4600 * NS)
    assert [segment["code"] for segment in plan["segments"]] == [0, 1, 2, 3]
    assert [segment["edge"] / NS for segment in plan["segments"]] == pytest.approx(
        [500, 1500, 2500, 3500])
    assert [segment["pulses"] for segment in plan["segments"]] == [
        [(pytest.approx(edge * NS), 1)] for edge in (1000, 2000, 3000, 4000)]


def test_chain_train_schedule():
    plan = schedule.chain_train()
    assert plan["stop"] == pytest.approx(5800 * NS)
    edges = [segment["edge"] for segment in plan["segments"]]
    assert np.array(edges) / NS == pytest.approx([500, 1800, 3100, 4400])
    for segment in plan["segments"]:
        offsets = [(start - segment["edge"]) / NS for start, cells in segment["pulses"]]
        assert offsets == pytest.approx([100, 300, 500, 700, 900, 1100])
        assert [cells for start, cells in segment["pulses"]] == [1, 2, 1, 2, 1, 2]
    assert np.diff(starts(plan)).min() == pytest.approx(200 * NS)


def test_chain_train_keeps_clear_of_pin_edges():
    plan = schedule.chain_train()
    edges = np.array([segment["edge"] for segment in plan["segments"]])
    for start in starts(plan):
        end = start + schedule.PULSE_LENGTH
        assert np.all((edges - schedule.PIN_EDGE > end + 50 * NS)
                      | (edges + schedule.PIN_EDGE < start - 50 * NS))
    for segment, following in zip(plan["segments"], plan["segments"][1:]):
        last_end = segment["pulses"][-1][0] + schedule.PULSE_LENGTH
        assert following["edge"] - last_end == pytest.approx(168 * NS)
    assert plan["stop"] - starts(plan)[-1] == pytest.approx(300 * NS)


def test_gain_targets():
    assert [schedule.target_peak(code) for code in schedule.CODES] == pytest.approx(
        [0.032, 0.064, 0.128, 0.256])
    assert [schedule.code_name(code) for code in schedule.CODES] == ["00", "01", "10", "11"]


def test_unknown_schedule():
    with pytest.raises(MeasureError):
        schedule.get("nokit")


# -----------------------------------------------------------------------------
# Stimulus text
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["chain", "chain_train"])
def test_stimulus_starts_with_its_command(name):
    first = stimulus.render(name).splitlines()[0]
    assert first.startswith("*")
    assert f"python3 -m sahtia_meas stimulus {name}" in first


@pytest.mark.parametrize("name", ["chain", "chain_train"])
def test_committed_stimulus_is_current(name):
    assert (CASES / f"{name}_stimulus.spice").read_text() == stimulus.render(name)


def test_pins_start_at_code_00():
    text = stimulus.render("chain_train")
    for source in ("Vg1 g1src 0 PWL(\n+ 0n 0 ", "Vg0 g0src 0 PWL(\n+ 0n 0 "):
        assert source in text


# -----------------------------------------------------------------------------
# Stimulus in ngspice
# -----------------------------------------------------------------------------

DECK = """* stimulus check
.param vdd=1.71
.include stimulus.spice
R1 f1 0 1k
R2 f2 0 1k
R3 g1src 0 1meg
R4 g0src 0 1meg
.control
set num_threads=1
tran 1n 5.8u 0 1n
write stimulus.raw v(f1) v(f2) v(g1src) v(g0src)
.endc
.end
"""


def test_chain_train_stimulus_in_ngspice(tmp_path):
    (tmp_path / "stimulus.spice").write_text(stimulus.render("chain_train"))
    (tmp_path / "stimulus.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "stimulus.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert "error" not in (run.stdout + run.stderr).lower()
    data = raw.load(tmp_path / "stimulus.raw", ["v(f1)", "v(f2)", "v(g1src)", "v(g0src)"])

    def at(name, time_ns):
        return float(np.interp(time_ns * NS, data["time"], data[name]))

    # Icell1 fires on every pulse, Icell2 on the doubles only
    assert at("v(f1)", 615) == pytest.approx(-0.016, rel=1e-3)
    assert at("v(f2)", 615) == pytest.approx(0.0, abs=1e-9)
    assert at("v(f1)", 815) == pytest.approx(-0.016, rel=1e-3)
    assert at("v(f2)", 815) == pytest.approx(-0.016, rel=1e-3)
    assert at("v(f1)", 700) == pytest.approx(0.0, abs=1e-9)

    # pins follow the codes at {vdd}
    for time_ns, g1, g0 in [(400, 0, 0), (1000, 0, 0), (2000, 0, 1.71),
                            (3500, 1.71, 0), (5000, 1.71, 1.71)]:
        assert at("v(g1src)", time_ns) == pytest.approx(g1, abs=1e-6)
        assert at("v(g0src)", time_ns) == pytest.approx(g0, abs=1e-6)
    assert at("v(g0src)", 1800.5) == pytest.approx(0.855, abs=1e-3)
