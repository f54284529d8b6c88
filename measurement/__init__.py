# ============================================================================
# __init__.py  post-processing of the macro's testbench waveforms
# ============================================================================


class MeasurementError(Exception):
    """A figure could not be measured from the files a deck wrote."""
