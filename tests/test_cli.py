# =============================================================================
# test_cli.py    command line figures and exit status
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sahtia_meas import stimulus
from sahtia_meas.cli import time_value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sahtia_meas", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_bandwidth():
    done = run("bandwidth", CASES / "one_pole_ac.raw", "--node", "z")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"bw_mhz": pytest.approx(12.5, rel=0.01)}


def test_bandwidth_own_name():
    done = run("bandwidth", CASES / "one_pole_ac.raw", "--node", "v(z)", "--name", "bw_z_mhz")
    assert figures(done.stdout) == {"bw_z_mhz": pytest.approx(12.5, rel=0.01)}


def test_bandwidth_ratio():
    done = run("bandwidth_ratio", CASES / "one_pole_ac.raw", CASES / "one_pole_fast_ac.raw")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"ratio": pytest.approx(0.5, rel=0.005)}


def test_bandwidth_ratio_swapped():
    done = run("bandwidth_ratio", CASES / "one_pole_fast_ac.raw", CASES / "one_pole_ac.raw")
    assert figures(done.stdout) == {"ratio": pytest.approx(2.0, rel=0.005)}


@pytest.mark.xfail(strict=True, reason="two one-pole sweeps of equal gain show no rise of the "
                   "X resistance, so the estimate from the ratio of the responses refuses them")
def test_bandwidth_ratio_x_capacitance():
    done = run("bandwidth_ratio", CASES / "one_pole_ac.raw", CASES / "one_pole_fast_ac.raw",
               "--x-cap")
    assert done.returncode == 0, done.stderr
    # 1 V/V, ratio 0.5 and 25 MHz put the X pole at 25/sqrt(3) MHz
    expected = 1e15 / (2 * 3.141592653589793 * 25e6 / 3 ** 0.5)
    assert figures(done.stdout) == {"ratio": pytest.approx(0.5, rel=0.005),
                                    "x_cap_ff": pytest.approx(expected, rel=0.02)}


def test_bandwidth_ratio_x_capacitance_swapped_fails():
    done = run("bandwidth_ratio", CASES / "one_pole_fast_ac.raw", CASES / "one_pole_ac.raw",
               "--x-cap")
    assert done.returncode != 0


@pytest.mark.parametrize("deck, capacitance", [
    ("x_pole", 300), ("x_pole_other", 450), ("x_pole_string", 300)])
def test_bandwidth_ratio_known_x_capacitance(deck, capacitance):
    high, low = CASES / f"{deck}_16k.raw", CASES / f"{deck}_2k.raw"
    done = run("bandwidth_ratio", high, low, "--x-cap", "--x-node", "x")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["ratio", "x_tau_ns", "x_cap_ff"]
    assert found["x_tau_ns"] == pytest.approx(16e3 * capacitance * 1e-6, rel=0.01)
    assert found["x_cap_ff"] == pytest.approx(capacitance, rel=0.01)

    # the transimpedance holds the follower gain of 0.955
    done = run("bandwidth_ratio", high, low, "--x-cap")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["x_cap_ff"] == pytest.approx(capacitance / 0.955, rel=0.01)


@pytest.mark.parametrize("options", [["--x-cap"], ["--x-cap", "--x-node", "x"]])
def test_bandwidth_ratio_known_x_capacitance_swapped_fails(options):
    done = run("bandwidth_ratio", CASES / "x_pole_2k.raw", CASES / "x_pole_16k.raw", *options)
    assert_failed(done)
    assert "less than 1.5" in done.stderr


def test_bandwidth_ratio_x_capacitance_of_equal_gains_fails():
    done = run("bandwidth_ratio", CASES / "one_pole_ac.raw", CASES / "one_pole_fast_ac.raw",
               "--x-cap")
    assert_failed(done)
    assert "less than 1.5" in done.stderr


def test_bandwidth_ratio_x_capacitance_needs_one_sweep():
    done = run("bandwidth_ratio", CASES / "x_pole_16k.raw", CASES / "one_pole_ac.raw", "--x-cap")
    assert_failed(done)
    assert "same frequencies" in done.stderr


def test_bandwidth_ratio_x_node_needs_x_cap():
    assert_failed(run("bandwidth_ratio", CASES / "x_pole_16k.raw", CASES / "x_pole_2k.raw",
                      "--x-node", "x"))


def test_bandwidth_ratio_x_node_missing():
    assert_failed(run("bandwidth_ratio", CASES / "one_pole_ac.raw", CASES / "one_pole_fast_ac.raw",
                      "--x-cap", "--x-node", "x"))


def test_startup():
    done = run("startup", CASES / "startup_rc.raw", CASES / "startup_rc_op.raw")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_us"] == pytest.approx(1.792, rel=0.03)
    assert abs(found["z_level_error_mv"]) < 1
    assert found["peak_ratio"] == pytest.approx(1.0, abs=0.01)


def test_startup_that_never_starts():
    done = run("startup", CASES / "startup_rc.raw", CASES / "startup_rc_op.raw", "--node", "zdead")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_us"] == pytest.approx(16.98, rel=1e-3)
    assert found["z_level_error_mv"] == pytest.approx(-300, abs=1)
    assert "lower bound" in done.stderr


def test_startup_op_must_be_one_point():
    assert_failed(run("startup", CASES / "startup_rc.raw", CASES / "startup_rc.raw"))


# ngspice decays of 100 us from 100 mV toward a 0.5 V reference
SETTLE = ["--start", "100u", "--band", "5m"]
SETTLE_US = 100 * np.log(20)


@pytest.mark.parametrize("node", ["x", "xlow"])
def test_settle(node):
    done = run("settle", CASES / "settle_rc.raw", "--node", node, *SETTLE)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"settle_us": pytest.approx(SETTLE_US, rel=0.01)}


def test_settle_in_a_wider_band():
    done = run("settle", CASES / "settle_rc.raw", "--start", "100u", "--band", "10mV")
    assert figures(done.stdout) == {"settle_us": pytest.approx(100 * np.log(10), rel=0.01)}


def test_settle_from_a_later_start():
    done = run("settle", CASES / "settle_rc.raw", "--start", "200u", "--band", "5m")
    assert figures(done.stdout) == {"settle_us": pytest.approx(SETTLE_US - 100, rel=0.01)}


def test_settle_counts_the_last_exit():
    done = run("settle", CASES / "settle_rc.raw", "--node", "xover", *SETTLE)
    assert done.returncode == 0, done.stderr
    # the bump's falling edge, 20 mV over 20 us, meets the decay's tail at 5 mV
    t = 520 + np.linspace(0, 20, 200001)
    deviation = 100 * np.exp(-(t - 100) / 100) + 20 * (540 - t) / 20
    expected = t[np.argmax(deviation <= 5)] - 100
    assert 430 < expected < 440
    assert figures(done.stdout) == {"settle_us": pytest.approx(expected, rel=0.01)}


def test_settle_within_a_window():
    done = run("settle", CASES / "settle_rc.raw", "--node", "xover", *SETTLE, "--stop", "480u")
    assert figures(done.stdout) == {"settle_us": pytest.approx(SETTLE_US, rel=0.01)}


def test_settle_never_entered():
    done = run("settle", CASES / "settle_rc.raw", "--node", "xnever", *SETTLE)
    assert_failed(done)
    assert "never within 5 mV of vref" in done.stderr


def test_settle_out_at_the_end():
    done = run("settle", CASES / "settle_rc.raw", "--node", "xleave", *SETTLE)
    assert_failed(done)
    assert "not within 5 mV of vref at 700 us" in done.stderr


def test_settle_out_at_the_window_end():
    # in the band from 400 us, out again on the bump
    done = run("settle", CASES / "settle_rc.raw", "--node", "xover", *SETTLE, "--stop", "520u")
    assert_failed(done)
    assert "not within 5 mV of vref at 520 us" in done.stderr


def test_settle_window_past_the_run():
    assert_failed(run("settle", CASES / "settle_rc.raw", *SETTLE, "--stop", "1m"))


@pytest.mark.parametrize("band", ["0", "-5m", "5mA", "x"])
def test_settle_bad_band(band):
    done = run("settle", CASES / "settle_rc.raw", "--start", "100u", "--band", band)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_settle_missing_reference():
    done = run("settle", CASES / "settle_rc.raw", *SETTLE, "--ref", "absent")
    assert_failed(done)
    assert "no vector v(absent)" in done.stderr


def test_settle_of_an_ac_sweep():
    assert_failed(run("settle", CASES / "one_pole_ac.raw", "--node", "z", "--ref", "z", *SETTLE))


def test_ratio():
    done = run("ratio", CASES / "rc_pulse.raw", "--node", "z",
               "--single", "100n", "--double", "400n", "--width", "200n")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"ratio": pytest.approx(2.0, abs=1e-4)}


def test_ratio_swapped_pulses():
    done = run("ratio", CASES / "rc_pulse.raw", "--node", "z",
               "--single", "400n", "--double", "100n", "--width", "200n")
    assert figures(done.stdout) == {"ratio": pytest.approx(0.5, abs=1e-4)}


def test_recovery():
    done = run("recovery", CASES / "rc_pulse.raw", "--node", "z",
               "--start", "100n", "--end", "132n", "--stop", "395n")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"settle_ns": pytest.approx(92.1, rel=0.02)}


def test_recovery_lower_bound():
    done = run("recovery", CASES / "rc_pulse.raw", "--node", "z",
               "--start", "100n", "--end", "132n", "--stop", "180n")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"settle_ns": pytest.approx(48.0)}
    assert "lower bound" in done.stderr


def test_chain():
    done = run("chain", CASES / "chain.raw")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["codes_ok", "peak_mv_00", "peak_mv_01", "peak_mv_10", "peak_mv_11"]
    assert found["codes_ok"] == 4
    assert done.stdout.splitlines()[0] == "codes_ok = 4"


def test_chain_train():
    done = run("chain_train", CASES / "chain_train.raw")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["codes_ok"] == 4
    assert found["glitch_mv_max"] == pytest.approx(found["glitch_mv_2"])
    assert len(found) == 1 + 4 * 3 + 3 * 3 + 2


def test_train_baseline():
    source, options = COMMANDS["train_baseline"]
    done = run("train_baseline", CASES / source, *options)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # 16 kOhm times 4.96 uA, and a level that settles by 54 mV with 30 us
    assert found["periods"] == 1190
    assert found["dc_current_ua"] == pytest.approx(4.96, rel=1e-6)
    assert found["train_current_ua"] == pytest.approx(4.96, rel=1e-6)
    assert found["x_dc_mv"] == pytest.approx(79.36, rel=1e-6)
    assert found["mean_shift_settled_mv"] == pytest.approx(54, abs=0.01)
    assert found["before_shift_settled_mv"] == pytest.approx(54 - 79.36, abs=0.01)
    assert found["tau_us"] == pytest.approx(30, rel=1e-3)
    assert found["control_shift_settled_mv"] == pytest.approx(-30, abs=0.01)
    assert found["settling_left_mv"] == pytest.approx(
        54 * 30 / 11.9 * (np.exp(-107.1 / 30) - np.exp(-119 / 30)), rel=1e-3)


def test_train_baseline_without_the_control_node():
    source, options = COMMANDS["train_baseline"]
    options = [option if option != "vc" else "xyz" for option in options]
    done = run("train_baseline", CASES / source, *options)
    assert_failed(done)
    assert "has no vector v(xyz)" in done.stderr


@pytest.mark.parametrize("name", ["chain", "chain_train"])
def test_stimulus(name):
    done = run("stimulus", name)
    assert done.returncode == 0, done.stderr
    assert done.stdout == stimulus.render(name)


# -----------------------------------------------------------------------------
# Failures: exit non-zero, no figure
# -----------------------------------------------------------------------------

COMMANDS = {
    "bandwidth": ("one_pole_ac.raw", []),
    "bandwidth_ratio": ("one_pole_ac.raw", [CASES / "one_pole_fast_ac.raw"]),
    "startup": ("startup_rc.raw", [CASES / "startup_rc_op.raw"]),
    "ratio": ("rc_pulse.raw", ["--single", "100n", "--double", "400n", "--width", "200n"]),
    "recovery": ("rc_pulse.raw", ["--start", "100n", "--end", "132n", "--stop", "395n"]),
    "settle": ("settle_rc.raw", ["--start", "100u", "--band", "5m"]),
    "chain": ("chain.raw", []),
    "chain_train": ("chain_train.raw", []),
    "train_baseline": ("train_rc.raw", ["--start", "1u", "--period", "100n", "--node", "x",
                                        "--ref", "ref", "--control", "vc",
                                        "--drawn", "i(@idc[current])",
                                        "--cell", "i(@icell[current])"]),
}


def assert_failed(done):
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "error:" in done.stderr


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_raw(command, tmp_path):
    source, options = COMMANDS[command]
    assert_failed(run(command, tmp_path / source, *options))


@pytest.mark.parametrize("command", COMMANDS)
def test_empty_raw(command, tmp_path):
    source, options = COMMANDS[command]
    (tmp_path / source).write_bytes(b"")
    done = run(command, tmp_path / source, *options)
    assert_failed(done)
    assert "no ngspice raw header" in done.stderr


@pytest.mark.parametrize("command", COMMANDS)
def test_truncated_raw(command, tmp_path):
    source, options = COMMANDS[command]
    data = (CASES / source).read_bytes()
    path = tmp_path / source
    path.write_bytes(data[:len(data) * 2 // 3])
    assert_failed(run(command, path, *options))


DAMAGES = {
    "zeroed_half": r"axis of \S+ (does not rise|starts at 0 Hz)",
    "zeroed_block": r"axis of \S+ does not rise",
    "truncated": r"ends after \d+ of the \d+ points in its header and \d+ bytes of the next",
    "short": r"ends after \d+ of the \d+ points in its header\n",
}


def damaged(source, damage):
    return CASES / source.replace(".raw", f"_{damage}.raw")


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("command", COMMANDS)
def test_damaged_raw(command, damage):
    source, options = COMMANDS[command]
    done = run(command, damaged(source, damage), *options)
    assert_failed(done)
    assert re.search(DAMAGES[damage], done.stderr), done.stderr


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_denominator(damage):
    done = run("bandwidth_ratio", CASES / "one_pole_ac.raw",
               damaged("one_pole_fast_ac.raw", damage), "--x-cap")
    assert_failed(done)
    assert re.search(DAMAGES[damage], done.stderr), done.stderr


@pytest.mark.parametrize("damage", ["truncated", "short"])
def test_damaged_operating_point(damage):
    done = run("startup", CASES / "startup_rc.raw", damaged("startup_rc_op.raw", damage))
    assert_failed(done)
    assert "ends after 0 of the 1 point in its header" in done.stderr


@pytest.mark.parametrize("command", COMMANDS)
def test_garbled_header(command, tmp_path):
    source, options = COMMANDS[command]
    data = bytearray((CASES / source).read_bytes())
    data[:64] = b"\x00" * 64
    path = tmp_path / source
    path.write_bytes(bytes(data))
    assert_failed(run(command, path, *options))


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_vector(command):
    source, options = COMMANDS[command]
    assert_failed(run(command, CASES / source, *options, "--node", "absent"))


def test_transient_is_no_ac_sweep():
    assert_failed(run("bandwidth", CASES / "rc_pulse.raw"))


def test_ac_sweep_is_no_transient():
    assert_failed(run("chain", CASES / "one_pole_ac.raw"))


def test_falling_pulse_has_no_ratio():
    assert_failed(run("ratio", CASES / "rc_pulse.raw", "--node", "zn",
                      "--single", "100n", "--double", "400n", "--width", "200n"))


def test_falling_pulse_has_no_recovery():
    assert_failed(run("recovery", CASES / "rc_pulse.raw", "--node", "zn",
                      "--start", "100n", "--end", "132n", "--stop", "395n"))


def test_window_past_the_run():
    assert_failed(run("recovery", CASES / "rc_pulse.raw",
                      "--start", "100n", "--end", "132n", "--stop", "1u"))


def test_bandwidth_beyond_the_sweep(tmp_path):
    deck = tmp_path / "flat.sp"
    deck.write_text("* flat\nV1 z 0 DC 0 AC 1\nR1 z 0 1k\n.control\nset num_threads=1\n"
                    "ac dec 5 1k 1meg\nwrite flat.raw v(z)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60)
    done = run("bandwidth", tmp_path / "flat.raw")
    assert_failed(done)
    assert "never falls" in done.stderr


def test_train_on_a_short_run_keeps_what_it_found():
    done = run("chain_train", CASES / "chain.raw")
    assert done.returncode != 0
    found = figures(done.stdout)
    assert "codes_ok" not in found
    assert "settle_ns_11" not in found
    assert "error:" in done.stderr


@pytest.mark.parametrize("argument", ["x", "1.2.3n", ""])
def test_bad_time_argument(argument):
    done = run("recovery", CASES / "rc_pulse.raw", "--start", argument,
               "--end", "132n", "--stop", "395n")
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("text, seconds", [
    ("600n", 600e-9), ("1.6u", 1.6e-6), ("2e-6", 2e-6), ("5ns", 5e-9), ("20N", 20e-9),
    ("0.5", 0.5), ("3m", 3e-3), ("7p", 7e-12),
])
def test_time_value(text, seconds):
    assert time_value(text) == pytest.approx(seconds, rel=1e-12)
