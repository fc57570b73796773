# =============================================================================
# bench.py    model bench: fit at one corner, compare bandwidth
# =============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

from sahtia_meas import MeasureError, raw
from sahtia_meas.bandwidth import bw_3db

from . import ModelError, decks, fit

CODE = 2
CODES = (0, 1, 2, 3)
CDET = "320p"
PARAMETERS = "model.json"

# Noise fitted at the noise row's code and detector, checked on two others
NOISE_CODE  = 3
CHECK_CDETS = ("60p", "1280p")

# Fit bands (Hz)
# The follower's alpha falls faster than one pole up to about 40 MHz and then
# levels off, and the Y impedance's resistance and phase lead both grow above
# 30 MHz, so alpha and Y are fitted below 30 MHz, where the bandwidth is set.
Y_BAND     = (1e6, 30e6)
X_BAND     = (10e3, 60e6)
Z_BAND     = (100e3, 100e6)
BETA_BAND  = (100e3, 300e6)
ALPHA_BAND = (100e3, 30e6)
NOISE_BAND = (1e3, 10e6)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    values = {name: os.environ[name] for name in names}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}") from None
    return values


def check_cells(netlist, config=decks.ROOT / "signoff" / "sahtia.toml"):
    """Every cell of the configuration's library must be in the bench's netlist.

    The bench's cell list is written out in the configuration, so a cell added
    to the library and not to the bench would leave the harness unresolved.
    """
    import tomllib

    cells = tomllib.loads(Path(config).read_text()).get("library", {}).get("cells", [])
    missing = sorted(set(name.lower() for name in cells) - decks.subcircuits(netlist))
    if missing:
        raise ModelError(f"the netlist lacks library cells {', '.join(missing)}: "
                         "add them to the model bench's cell list")


def load(folder, name, vectors):
    try:
        return raw.load(Path(folder) / name, vectors)
    except MeasureError as error:
        raise ModelError(str(error)) from None


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def extract(folder):
    """Model parameters from the block benches' raw files in folder."""
    x_node = f"v({decks.X_NODE})"
    try:
        op = raw.operating_point(Path(folder) / "blocks_op.raw", ["v(y)", "v(z)", x_node])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    drawn_y = load(folder, "blocks_y.raw", ["v(y)", x_node, "v(z)", "i(vdt)", "i(vlt)"])
    pushed_x = load(folder, "blocks_x.raw", ["v(y)", x_node, "v(z)", "i(vlt)"])
    pushed_z = load(folder, "blocks_z.raw", ["v(z)", "i(vlt)"])
    freq = drawn_y["frequency"]
    for other in (pushed_x, pushed_z):
        if other["frequency"].shape != freq.shape or not np.allclose(other["frequency"], freq):
            raise ModelError("the block sweeps do not share one frequency axis")

    # Admittances of the detector and the load, each driven alone by 1 V
    y_detector = -drawn_y["i(vdt)"]
    y_load = -drawn_y["i(vlt)"]

    z_y, drawn = fit.y_impedance(drawn_y["v(y)"], y_detector)
    z_x = pushed_x[x_node]
    beta_h = fit.current_transfer(drawn_y[x_node], drawn, z_x)
    z_z = fit.z_impedance(pushed_z["v(z)"], y_load)
    alpha_h = fit.voltage_transfer(z_x, pushed_x["v(z)"], z_z, y_load)

    ry, ly = fit.series_rl(freq, z_y, Y_BAND)
    beta, beta_pole = fit.one_pole(freq, beta_h, BETA_BAND)
    rx, cx = fit.shunt_rc(freq, z_x, X_BAND)
    alpha, alpha_pole = fit.one_pole(freq, alpha_h, ALPHA_BAND)
    rz, lz, rzp = fit.damped_rl(freq, z_z, Z_BAND)

    ports = {}
    for code in CODES:
        sweep = load(folder, f"blocks_x{code}.raw", [x_node])
        ports[str(code)] = dict(zip(("rx", "cx"), fit.shunt_rc(sweep["frequency"], sweep[x_node], X_BAND)))

    noise = load(folder, f"blocks_noise_{CDET}.raw", ["inoise_spectrum"])
    admittance = np.interp(noise["frequency"], freq, y_detector.real) \
        + 1j * 2 * np.pi * noise["frequency"] * np.interp(noise["frequency"], freq,
                                                          y_detector.imag / (2 * np.pi * freq))
    en, kfe, inw, kf = fit.detector_noise(noise["frequency"], noise["inoise_spectrum"], admittance, NOISE_BAND)
    in_rms = fit.integrated_rms(noise["frequency"], noise["inoise_spectrum"], NOISE_BAND)

    parameters = {
        "vy": op["v(y)"], "ry": ry, "ly": ly,
        "beta": beta, "fbeta": beta_pole,
        "rx": rx, "cx": cx,
        "alpha": alpha, "falpha": alpha_pole,
        "vz": op["v(z)"], "rz": rz, "lz": lz, "rzp": rzp,
        "en": en, "kfe": kfe, "inw": inw, "kf": kf,
    }
    return parameters, ports, in_rms


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bandwidth(folder, name):
    data = load(folder, name, ["v(z)"])
    try:
        return bw_3db(data["frequency"], data["v(z)"])
    except MeasureError as error:
        raise ModelError(f"{name}: {error}") from None


def integrated(folder, name):
    noise = load(folder, name, ["inoise_spectrum"])
    try:
        return fit.integrated_rms(noise["frequency"], noise["inoise_spectrum"], NOISE_BAND)
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from None


def noise_check(folder, cdets=CHECK_CDETS):
    """Integrated input noise of the transistors and of the model with each detector."""
    return {cdet: {"transistors": integrated(folder, f"blocks_noise_{cdet}.raw"),
                   "model": integrated(folder, f"model_noise_{cdet}.raw")} for cdet in cdets}


def figures(parameters, ports, measured):
    p = parameters
    values = {
        "bw_error_pct":        (measured["bw_model"] / measured["bw_transistors"] - 1) * 100,
        "bw_model_mhz":        measured["bw_model"] / 1e6,
        "bw_transistors_mhz":  measured["bw_transistors"] / 1e6,
        "ry_ohm":              p["ry"],
        "ly_nh":               p["ly"] * 1e9,
        "beta":                p["beta"],
        "beta_pole_mhz":       p["fbeta"] / 1e6,
        "rx_kohm":             p["rx"] / 1e3,
        "cx_ff":               p["cx"] * 1e15,
        "alpha":               p["alpha"],
        "alpha_pole_mhz":      p["falpha"] / 1e6,
        "rz_ohm":              p["rz"],
        "lz_nh":               p["lz"] * 1e9,
        "rzp_ohm":             p["rzp"],
        "en_nv":               p["en"] * 1e9,
        "en_flicker_1m_nv":    np.sqrt(p["kfe"] / 1e6) * 1e9,
        "in_white_pa":         p["inw"] * 1e12,
        "in_flicker_1k_pa":    np.sqrt(p["kf"] / 1e3) * 1e12,
        f"in_rms_{CDET}_ua":   measured["in_rms"] * 1e6,
    }
    for cdet, pair in measured["noise"].items():
        values[f"in_rms_{cdet}_ua"] = pair["transistors"] * 1e6
        values[f"in_rms_{cdet}_model_ua"] = pair["model"] * 1e6
        values[f"noise_error_{cdet}_pct"] = (pair["model"] / pair["transistors"] - 1) * 100
    for code, port in sorted(ports.items()):
        values[f"rx_code{int(code):02b}_kohm"] = port["rx"] / 1e3
        values[f"cx_code{int(code):02b}_ff"] = port["cx"] * 1e15
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ModelError(f"{', '.join(bad)} came out infinite or NaN")
    return values


def at_code(parameters, ports, code):
    return {**parameters, "rx": ports[str(code)]["rx"], "cx": ports[str(code)]["cx"]}


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"]
    check_cells(netlist)
    harness = decks.surroundings(folder, netlist)

    # Transistors: port benches and noise, then the bandwidth bench itself
    text, outputs = decks.blocks(header, netlist, harness, vdd, CODE, CODES, NOISE_CODE, CHECK_CDETS, CDET)
    decks.run(folder, "blocks.sp", text, outputs)
    parameters, ports, in_rms = extract(folder)
    parameters = at_code(parameters, ports, CODE)

    text, outputs = decks.transistor_bandwidth(CODE, CDET)
    flat = [f".include {header}", f".include {netlist}"] + decks.without(
        decks.flatten_text(text), decks.subcircuits(netlist))
    decks.run(folder, "bandwidth.sp", "\n".join(flat) + "\n", outputs)
    bw_transistors = bandwidth(folder, "bandwidth.raw")

    # Model in the same benches
    text, outputs = decks.model_ac(header, harness, parameters, vdd, CODE, CDET)
    decks.run(folder, "model_ac.sp", text, outputs)
    bw_model = bandwidth(folder, "model_bw.raw")
    text, outputs = decks.model_noise(header, harness, at_code(parameters, ports, NOISE_CODE), vdd,
                                      NOISE_CODE, CHECK_CDETS)
    decks.run(folder, "model_noise.sp", text, outputs)

    measured = {"bw_model": bw_model, "bw_transistors": bw_transistors,
                "in_rms": in_rms, "noise": noise_check(folder)}
    values = figures(parameters, ports, measured)
    record = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "code": CODE, "cdet": CDET,
              "noise_code": NOISE_CODE, "noise_cdets": [CDET, *CHECK_CDETS],
              "parameters": parameters, "ports": ports, "figures": values}
    (folder / PARAMETERS).write_text(json.dumps(record, indent=2) + "\n")
    return values


def main():
    try:
        values = run()
    except ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
