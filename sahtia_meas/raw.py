# =============================================================================
# raw.py    ngspice raw file reader
# =============================================================================

from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import MeasureError

AXES = ("time", "frequency")


def read(path, names, axis):
    """Raw file's trace names and the named vectors, with the axis first when asked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")

    try:
        raw = RawRead(str(path), verbose=False)
        available = list(raw.get_trace_names())
    except Exception as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from None

    has_axis = bool(available) and available[0].lower() in AXES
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
        if values.size == 0:
            raise MeasureError(f"{name} in {path} is empty")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} in {path} holds NaN or infinite values")
        data[name] = values
    return path, available, data


def operating_point(path, names):
    """Named node values of an ngspice operating-point raw file, as floats."""
    path, _, data = read(path, names, axis=False)
    for name, values in data.items():
        if values.size != 1:
            raise MeasureError(f"{name} in {path} holds {values.size} points, not one")
    return {name: float(np.real(values[0])) for name, values in data.items()}


def load(path, names):
    """Axis and named vectors of an ngspice raw file, as numpy arrays.

    The result is keyed by "time" or "frequency" and by each of names.
    AC vectors stay complex; the frequency axis is made real.
    """
    path, available, data = read(path, names, axis=True)
    axis_name = available[0].lower()

    axis = np.real(data[axis_name]).astype(float)
    if axis.size < 2 or np.any(np.diff(axis) < 0):
        raise MeasureError(f"the {axis_name} axis of {path} does not increase")
    data[axis_name] = axis
    if axis_name == "time":
        for name in names:
            data[name] = np.real(data[name]).astype(float)
    return data
