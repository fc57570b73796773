# =============================================================================
# raw.py    ngspice raw file reader
# =============================================================================

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import MeasureError

AXES = ("time", "frequency")
MARKERS = (b"\nBinary:\n", b"\nValues:\n")
VARIABLE_LINE = re.compile(r"^\t(\d+)\t[^\t]+")
FIRST_LINE = re.compile(r"^ *(\d+)\t(\S+)$")
NEXT_LINE = re.compile(r"^\t(\S+)$")
NUMBER = r"[-+]?(\d+\.?\d*([eE][-+]?\d+)?|nan|inf)"
VALUES = {"real": re.compile(NUMBER, re.IGNORECASE),
          "complex": re.compile(f"{NUMBER},{NUMBER}", re.IGNORECASE)}


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

def read_header(path, data):
    """Value kind, variable and point counts, format and body of a one-plot raw file."""
    ends = [(data.find(marker), marker) for marker in MARKERS if marker in data]
    if not data.startswith(b"Title:") or not ends:
        raise MeasureError(f"{path} has no ngspice raw header")
    position, marker = min(ends)
    try:
        lines = data[:position].decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} has a garbled header") from None

    fields = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            variable_lines = lines[number + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path} has no variable list in its header")

    # counts
    counts = []
    for key in ("no. variables", "no. points"):
        text = fields.get(key, "")
        if not text.isdigit() or int(text) == 0:
            raise MeasureError(f"{path} gives no count in its '{key}' line")
        counts.append(int(text))
    variables, points = counts
    if len(variable_lines) != variables:
        raise MeasureError(f"{path} lists {len(variable_lines)} variables, "
                           f"its header says {variables}")

    # variable lines
    for index, line in enumerate(variable_lines):
        match = VARIABLE_LINE.match(line)
        if not match or int(match.group(1)) != index:
            raise MeasureError(f"{path} has a garbled variable line: {line!r}")

    # flags
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags:
        kind = "complex"
    elif "real" in flags:
        kind = "real"
    else:
        raise MeasureError(f"{path} has flags '{fields.get('flags', '')}', "
                           f"neither real nor complex")
    return kind, variables, points, marker.strip(), data[position + len(marker):]


# -----------------------------------------------------------------------------
# Body
# -----------------------------------------------------------------------------

def binary_axis(path, kind, variables, points, body):
    """Axis column of a binary body that holds exactly the header's points."""
    # ngspice writes every value as a little-endian double, a complex one as two
    width = 16 if kind == "complex" else 8
    record = variables * width
    expected = points * record
    if len(body) < expected:
        whole, extra = divmod(len(body), record)
        raise MeasureError(f"{path} ends after {whole} of the {counted(points, 'point')} "
                           f"in its header"
                           + (f" and {counted(extra, 'byte')} of the next" if extra else ""))
    if len(body) > expected:
        raise MeasureError(f"{path} holds {counted(len(body) - expected, 'byte')} after "
                           f"the {counted(points, 'point')} in its header")

    # first double of each point
    return np.frombuffer(body, dtype="<f8").reshape(points, -1)[:, 0]


def ascii_axis(path, kind, variables, points, body):
    """Axis column of an ASCII body that holds exactly the header's points."""
    if b"\0" in body:
        raise MeasureError(f"{path} has zeroed bytes among its values")
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} has non-text bytes among its values") from None
    if not text.endswith("\n"):
        raise MeasureError(f"{path} ends inside a line of values")
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) != points * variables:
        raise MeasureError(f"{path} holds {counted(len(lines), 'value line')}, the "
                           f"{counted(points, 'point')} of {counted(variables, 'variable')} "
                           f"in its header need {points * variables}")

    # line structure
    axis = []
    for number, line in enumerate(lines):
        point, variable = divmod(number, variables)
        match = (FIRST_LINE if variable == 0 else NEXT_LINE).match(line)
        if not match or (variable == 0 and int(match.group(1)) != point):
            raise MeasureError(f"{path} has a garbled line at point {point}: {line!r}")
        value = match.group(match.lastindex)
        if not VALUES[kind].fullmatch(value):
            raise MeasureError(f"{path} has a garbled value at point {point}: {line!r}")
        if variable == 0:
            axis.append(float(value.split(",")[0]))
    return np.array(axis)


# -----------------------------------------------------------------------------
# Vectors
# -----------------------------------------------------------------------------

def read(path, names, axis):
    """Trace names, axis column and named vectors of a raw file, with the axis first when asked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    try:
        contents = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from None

    # body against the header
    kind, variables, points, marker, body = read_header(path, contents)
    check = binary_axis if marker == b"Binary:" else ascii_axis
    column = check(path, kind, variables, points, body)

    # decoding
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        available = list(raw.get_trace_names())
    except Exception as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from None

    has_axis = available[0].lower() in AXES
    if axis and not has_axis:
        raise MeasureError(f"{path} has no time or frequency axis")
    if not axis and has_axis:
        raise MeasureError(f"{path} is a sweep, not an operating point")
    lookup = {name.lower(): name for name in available}

    data = {}
    for name in ([available[0].lower()] if axis else []) + list(names):
        if name.lower() not in lookup:
            listed = ", ".join(available)
            raise MeasureError(f"{path} has no vector {name} (it holds {listed})")
        try:
            values = np.asarray(raw.get_trace(lookup[name.lower()]).get_wave())
        except Exception as error:
            raise MeasureError(f"cannot read {name} from {path}: {error}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} in {path} holds NaN or infinite values")
        data[name] = values
    return path, available, column, data


def operating_point(path, names):
    """Named node values of an ngspice operating-point raw file, as floats."""
    path, _, _, data = read(path, names, axis=False)
    for name, values in data.items():
        if values.size != 1:
            raise MeasureError(f"{name} in {path} holds {values.size} points, not one")
    return {name: float(np.real(values[0])) for name, values in data.items()}


def load(path, names):
    """Axis and named vectors of an ngspice raw file, as numpy arrays.

    The result is keyed by "time" or "frequency" and by each of names.
    AC vectors stay complex; the frequency axis is made real.
    """
    path, available, column, data = read(path, names, axis=True)
    axis_name = available[0].lower()
    if np.any(np.imag(data[axis_name]) != 0):
        raise MeasureError(f"the {axis_name} axis of {path} is not real")

    # spicelib returns the absolute value of a vector named time, which would hide a
    # negative time, so the sign and the order are checked on the column from the body
    axis = column
    if axis.size < 2:
        raise MeasureError(f"the {axis_name} axis of {path} holds one point")
    if axis_name == "frequency" and axis[0] <= 0:
        raise MeasureError(f"the frequency axis of {path} starts at {axis[0]:g} Hz")
    if axis_name == "time" and axis[0] < 0:
        raise MeasureError(f"the time axis of {path} starts at {axis[0]:g} s")

    # a zeroed or repeated stretch shows as a step that does not rise
    steps = np.diff(axis)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"the {axis_name} axis of {path} does not rise at point {index} "
                           f"({axis[index - 1]:g} to {axis[index]:g})")
    data[axis_name] = np.real(data[axis_name]).astype(float)
    if axis_name == "time":
        for name in names:
            data[name] = np.real(data[name]).astype(float)
    return data
