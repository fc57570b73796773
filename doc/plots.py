# =============================================================================
# plots.py    datasheet plots from the typical-corner bench runs
# =============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sahtia_meas import raw, schedule  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "plots" / "spec"
SERVO_RUNS = ROOT / "build" / "signoff" / "datasheet_servo" / "spec"
DOC = ROOT / "doc"


def train():
    data = raw.load(RUNS / "chain_train/tt/chain_train.raw", ["v(z)"])
    plan = schedule.chain_train()
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    axis.plot(data["time"] * 1e6, data["v(z)"] * 1e3, lw=0.8)
    for segment in plan["segments"]:
        axis.axvline(segment["edge"] * 1e6, color="grey", lw=0.6, ls=":")
        axis.text(segment["edge"] * 1e6 + 0.05, 880, schedule.code_name(segment["code"]), fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V(Z) (mV)")
    axis.set_title("Pulse train through the four gain codes, extracted core, tt", fontsize=9)
    axis.set_ylim(250, 920)
    fig.tight_layout()
    fig.savefig(DOC / "chain_train_tt.png")


def response():
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    for code in schedule.CODES:
        data = raw.load(RUNS / f"bandwidth/tt_gain_{code}/bandwidth.raw",
                        ["v(z)"])
        axis.semilogx(data["frequency"], 20 * np.log10(np.abs(data["v(z)"])),
                      label=f"code {schedule.code_name(code)}")
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(40, 90)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|V(Z)/I(Y)| (dBOhm)")
    axis.set_title("Transimpedance, 320 pF detector, 6 pF load, extracted core, tt", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "transimpedance_tt.png")


def photons():
    data = raw.load(RUNS / "two_photon/tt/two_photon.raw", ["v(z)"])
    time = data["time"] * 1e9
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    for start, label in ((200, "one photon"), (700, "two photons")):
        window = (time >= start - 20) & (time <= start + 180)
        axis.plot(time[window] - start, data["v(z)"][window] * 1e3, lw=0.9, label=label)
    axis.set_xlabel("time from the photon (ns)")
    axis.set_ylabel("V(Z) (mV)")
    axis.set_title("Single and two coincident photons, 16 kOhm, extracted core, tt", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "two_photon_tt.png")


def noise():
    data = raw.load(RUNS / "noise/tt/noise.raw", ["inoise_spectrum"])
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    axis.loglog(data["frequency"], np.abs(data["inoise_spectrum"]) * 1e12, lw=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title("Input-referred noise current, 16 kOhm, 320 pF, extracted core, tt", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "noise_tt.png")


def servo_ambient():
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    for name, label in (("xoff", "servo off"), ("xon", "servo on")):
        # a DC sweep has no time or frequency axis, so the sweep is read as a vector
        _, _, _, data = raw.read(SERVO_RUNS / f"servo_curves/tt/servo_sweep_{name[1:]}.raw",
                                 ["i(i-sweep)", name], axis=False)
        axis.plot(np.real(data["i(i-sweep)"]) * 1e6, np.real(data[name]), lw=0.9, label=label)
    axis.set_ylim(-50, 450)
    axis.set_xlabel("DC current drawn from Y (uA)")
    axis.set_ylabel("V(X) - VREF (mV)")
    axis.set_title("X against ambient current, 16 kOhm, extracted core, tt", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "servo_ambient_tt.png")


def servo_modes():
    data = raw.load(SERVO_RUNS / "servo_modes/tt/servo_modes.raw", ["dx"])
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=90)
    axis.plot(data["time"] * 1e3, data["dx"], lw=0.8)
    for edge, text in ((0.1, "SERVO low"), (0.4, "SERVO high"), (1.2, "code 00"), (1.6, "code 11")):
        axis.axvline(edge, color="grey", lw=0.6, ls=":")
        axis.text(edge + 0.01, 17, text, fontsize=8)
    axis.set_ylim(-10, 20)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V(X) - VREF (mV)")
    axis.set_title("Servo mode changes, 16 kOhm, 20 uA drawn, extracted core, tt", fontsize=9)
    axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "servo_modes_tt.png")


if __name__ == "__main__":
    if sys.argv[1:] == ["servo"]:
        servo_ambient()
        servo_modes()
    else:
        train()
        response()
        photons()
        noise()
        servo_ambient()
        servo_modes()
