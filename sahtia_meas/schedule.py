# =============================================================================
# schedule.py    stimulus schedules of the whole-circuit benches
# =============================================================================

from . import MeasureError

# -----------------------------------------------------------------------------
# Photon pulse and gain codes
# -----------------------------------------------------------------------------

PHOTON_CURRENT  = 16e-6
PHOTON_EDGE     = 1e-9
PHOTON_WIDTH    = 30e-9                  # flat top, between the edges
PULSE_LENGTH    = 32e-9                  # start of rise to end of fall
PIN_EDGE        = 1e-9
GAIN_RESISTANCE = (2e3, 4e3, 8e3, 16e3)  # by code 2 G1 + G0
CODES           = (0, 1, 2, 3)

NS = 1e-9


def code_name(code):
    """Two-digit label of a gain code, G1 then G0 ("01")."""
    return f"{code:02b}"


def target_peak(code):
    """Nominal peak at Z for a single photon, in volts."""
    return GAIN_RESISTANCE[code] * PHOTON_CURRENT


# -----------------------------------------------------------------------------
# Schedules
# -----------------------------------------------------------------------------
# A schedule is a dict: name, stop (s) and segments, each segment a dict of
# code, edge (s, the pin edge that sets the code) and pulses, a list of
# (start s, cells fired). Times are built in whole nanoseconds.

def chain():
    """One single photon 0.5 us after each code edge, codes 00 to 11."""
    segments = []
    for code in CODES:
        edge = 500 + 1000 * code
        segments.append({"code": code, "edge": edge * NS,
                         "pulses": [((edge + 500) * NS, 1)]})
    return {"name": "chain", "stop": 4600 * NS, "segments": segments}


def chain_train():
    """Six photon pulses at 5 Mpulse/s after each code edge, single and double in turn."""
    segments = []
    for code in CODES:
        edge = 500 + 1300 * code
        pulses = [((edge + 100 + 200 * index) * NS, 1 + index % 2) for index in range(6)]
        segments.append({"code": code, "edge": edge * NS, "pulses": pulses})
    return {"name": "chain_train", "stop": (500 + 4 * 1300 + 100) * NS, "segments": segments}


SCHEDULES = {"chain": chain, "chain_train": chain_train}


def get(name):
    if name not in SCHEDULES:
        raise MeasureError(f"no schedule {name} (known: {', '.join(SCHEDULES)})")
    return SCHEDULES[name]()
