# =============================================================================
# __init__.py    measurements on ngspice raw files
# =============================================================================


class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""
