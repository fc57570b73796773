# =============================================================================
# __init__.py    behavioural model of the voltage conveyor
# =============================================================================


class ModelError(Exception):
    """A simulation, fit or model run that gave no usable result."""
