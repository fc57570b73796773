# =============================================================================
# decks.py    ngspice decks of the model bench and their runs
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from . import ModelError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "vcii.osdi"
SOURCE = ROOT / "model" / "vcii.va"
X_NODE = "xh.x"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


# -----------------------------------------------------------------------------
# Netlist text
# -----------------------------------------------------------------------------

def flatten(path, root=ROOT):
    """Lines of a SPICE file with its .include lines replaced by the files' text."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no file {path}")
    return flatten_text(path.read_text(), path.parent, root)


def flatten_text(text, base=ROOT, root=ROOT):
    """Lines of SPICE text, includes found beside base first and then under root."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1)
        found = next((Path(folder) / name for folder in (base, root) if (Path(folder) / name).is_file()),
                     None)
        if found is None:
            raise ModelError(f"{name} is included but not found")
        lines += flatten(found, root)
    return lines


def subcircuits(path):
    """Names of the subcircuits defined in a netlist and its includes, in lower case."""
    return {match.group(1).lower() for match in map(SUBCKT.match, flatten(path)) if match}


def without(lines, names):
    """Lines with the subcircuits of the given names left out."""
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    return kept


def surroundings(folder, netlist):
    """Bench harness without the cells that the configured netlist supplies.

    signoff drops a deck's own copies of the listed cells, and this does the
    same for the decks written here, so they follow the harness and the
    configured netlists (extracted core, schematic bias tree and decoder).
    """
    lines = without(flatten(ROOT / "benches" / "harness.inc"), subcircuits(netlist))
    path = Path(folder) / "harness_flat.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def run(folder, deck_name, text, outputs):
    """Runs one deck in folder and checks that it wrote each of outputs afresh."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation interrupted" in line.lower()
                or "no such vector" in line.lower()]
    if done.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit status {done.returncode}"
        raise ModelError(f"{deck_name} failed: {shown} (see {log})")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"{deck_name} wrote no {', '.join(missing)} (see {log})")
    return log


def osdi():
    """Compiled model, which must be at least as new as its source."""
    if not OSDI.is_file():
        raise ModelError(f"no compiled model {OSDI.relative_to(ROOT)}: run make model")
    if SOURCE.stat().st_mtime > OSDI.stat().st_mtime:
        raise ModelError(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}: run make model")
    return OSDI


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def code_levels(code, vdd):
    return (vdd if code >= 2 else 0.0), (vdd if code in (1, 3) else 0.0)


def blocks(header, netlist, harness, vdd, code, codes, noise_code, noise_cdets, cdet="320p"):
    """Transistor benches of the conveyor's ports, one ngspice run.

    Unit AC currents are drawn out of Y, pushed into X and pushed into Z in
    turn. A copy of the detector and of the load, each driven alone, gives
    their admittances. X is then swept at each gain code, and the input noise
    is taken at the noise code with the deck's detector and then with each of
    noise_cdets.
    """
    g1, g0 = code_levels(code, vdd)
    noise_g1, noise_g0 = code_levels(noise_code, vdd)
    lines = [
        "* blocks.sp    conveyor ports for the model fit",
        f".include {header}",
        f".include {netlist}",
        f".include {harness}",
        f".param cdet={cdet}",
        "",
        f"Vdd   vdd  0    {{vdd}}",
        "Iref  vdd  iref 20u",
        "Rir   vdd  iref 10meg",
        f"Vg1   g1s  0    {g1}",
        f"Vg0   g0s  0    {g0}",
        "* X is an inner net of the harness, so its source reaches the net by its flattened name.",
        "Iy    y    0    dc 0 ac 1",
        f"Ix    0    {X_NODE} dc 0 ac 0",
        "Iz    0    z    dc 0 ac 0",
        "Xh    vdd  iref y y rt rt z g1s g0s harness_open cdet={cdet}",
        "",
        "* Detector and load alone",
        "Vdt   ydt  0    dc 0.3 ac 1",
        "Xdt1  ydt  fdt1 sipm_cell",
        "Xdt2  ydt  fdt2 sipm_cell",
        "Cdt   ydt  0    {cdet}",
        "Vlt   zlt  0    dc 0.3 ac 1",
        "Xlt   zlt  next_stage",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"write blocks_op.raw v(y) v(z) v({X_NODE})",
        "let zrest = v(z)",
        "alter vlt dc = $&zrest",
        "",
        "* Y drawn",
        "ac dec 20 10k 1g",
        f"write blocks_y.raw v(y) v({X_NODE}) v(z) i(vdt) i(vlt)",
        "",
        "* X pushed",
        "alter iy acmag = 0",
        "alter ix acmag = 1",
        "ac dec 20 10k 1g",
        f"write blocks_x.raw v(y) v({X_NODE}) v(z) i(vlt)",
        "",
        "* Z pushed",
        "alter ix acmag = 0",
        "alter iz acmag = 1",
        "ac dec 20 10k 1g",
        f"write blocks_z.raw v(z) i(vlt)",
        "",
        "* X at each code",
        "alter iz acmag = 0",
        "alter ix acmag = 1",
    ]
    for each in codes:
        level1, level0 = code_levels(each, vdd)
        lines += [f"alter vg1 dc = {level1}", f"alter vg0 dc = {level0}",
                  "ac dec 20 10k 1g", f"write blocks_x{each}.raw v({X_NODE})"]
    lines += [
        "",
        "* Input noise",
        f"alter vg1 dc = {noise_g1}",
        f"alter vg0 dc = {noise_g0}",
        "alter ix acmag = 0",
        "alter iy acmag = 1",
    ]
    lines += noise_lines("blocks_noise", "c.xh.xenv.cdet", (cdet, *noise_cdets))
    lines += [".endc", ".end"]
    outputs = ["blocks_op.raw", "blocks_y.raw", "blocks_x.raw", "blocks_z.raw"]
    outputs += [f"blocks_x{each}.raw" for each in codes]
    outputs += [f"blocks_noise_{each}.raw" for each in (cdet, *noise_cdets)]
    return "\n".join(lines) + "\n", outputs


def noise_lines(stem, capacitor, cdets):
    """Input noise with the detector capacitor set to each of cdets in turn.

    The capacitor is altered by its flattened name, so every spectrum shares
    the netlist and operating point of one run.
    """
    lines = []
    for each in cdets:
        lines += [f"alter {capacitor} = {each}", "noise v(z) iy dec 20 1k 10meg", "setplot previous",
                  f"write {stem}_{each}.raw inoise_spectrum"]
    return lines


def transistor_bandwidth(code, cdet="320p"):
    """The bandwidth bench itself, at the given code and detector."""
    text = (ROOT / "benches" / "bandwidth.sp").read_text()
    pattern = re.compile(r"^(\.param\s.*\bgain\s*=\s*)\S+(.*)$", re.M | re.I)
    if not pattern.search(text):
        raise ModelError("benches/bandwidth.sp has no .param line with gain")
    text = pattern.sub(lambda match: f"{match.group(1)}{code}{match.group(2)}", text, count=1)
    text = re.sub(r"\bcdet\s*=\s*[0-9.]+[a-z]*", f"cdet={cdet}", text, count=1, flags=re.I)
    if "write bandwidth.raw" not in text:
        raise ModelError("benches/bandwidth.sp no longer writes bandwidth.raw")
    return text, ["bandwidth.raw"]


def model_card(parameters):
    names = ("vy", "ry", "ly", "beta", "fbeta", "rx", "cx", "alpha", "falpha",
             "vz", "rz", "lz", "rzp", "en", "kfe", "inw", "kf")
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    return f".model vcii_fit vcii {values}"


def model_header(header, harness, parameters, title):
    return [
        f"* {title}",
        f".include {header}",
        f".include {harness}",
        "",
        ".control",
        f"pre_osdi {osdi()}",
        ".endc",
        model_card(parameters),
    ]


def model_ac(header, harness, parameters, vdd, code, cdet="320p"):
    """Model in the bandwidth bench's place: same detector, pins and load."""
    g1, g0 = code_levels(code, vdd)
    lines = model_header(header, harness, parameters, "model_ac.sp    model bandwidth")
    lines += [
        f"Vg1   g1s  0    {g1}",
        f"Vg0   g0s  0    {g0}",
        "I1    f1   0    dc 0 ac 1",
        "I2    f2   0    dc 0",
        "Nvcii y    x    z    vref 0  vcii_fit",
        f"Xenv  y    z    g1s  g0s  g1 g0 vref f1 f2  surroundings cdet={cdet}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "ac dec 40 10k 1g",
        "write model_bw.raw v(z)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["model_bw.raw"]


def model_noise(header, harness, parameters, vdd, code, cdets):
    """Model's input noise at Y with each detector of cdets, one ngspice run."""
    g1, g0 = code_levels(code, vdd)
    lines = model_header(header, harness, parameters, "model_noise.sp    model input noise")
    lines += [
        f"Vg1   g1s  0    {g1}",
        f"Vg0   g0s  0    {g0}",
        "I1    f1   0    dc 0",
        "I2    f2   0    dc 0",
        "Iy    y    0    dc 0 ac 1",
        "Nvcii y    x    z    vref 0  vcii_fit",
        f"Xenv  y    z    g1s  g0s  g1 g0 vref f1 f2  surroundings cdet={cdets[0]}",
        "",
        ".control",
        "set num_threads=1",
    ]
    lines += noise_lines("model_noise", "c.xenv.cdet", cdets)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"model_noise_{each}.raw" for each in cdets]


def pwl_lines(name, node, points):
    """Current source from node to ground with a PWL list, one point a line."""
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in points]
    lines.append("+ )")
    return lines


def model_tran(header, harness, parameters, vdd, code, cells, stop, step, cdet="320p"):
    """Model driven by two fired cells with the given PWL currents."""
    g1, g0 = code_levels(code, vdd)
    lines = model_header(header, harness, parameters, "model_tran.sp    model pulse train")
    lines += [f"Vg1   g1s  0    {g1}", f"Vg0   g0s  0    {g0}"]
    lines += pwl_lines("I1", "f1", cells[0]) + pwl_lines("I2", "f2", cells[1])
    lines += [
        "Nvcii y    x    z    vref 0  vcii_fit",
        f"Xenv  y    z    g1s  g0s  g1 g0 vref f1 f2  surroundings cdet={cdet}",
        "",
        ".control",
        "set num_threads=1",
        "save z",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "write model_tran.raw v(z)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["model_tran.raw"]
