# ============================================================================
# ripple.py  supply ripple referred to the input
# ============================================================================

from . import MeasurementError
from .spectrum import tone_amplitude


def ripple_error_ua(samples, tone_bin, z_t):
    if not z_t > 0:
        raise MeasurementError(f"transimpedance {z_t} ohm must be positive")
    return tone_amplitude(samples, tone_bin) / z_t * 1e6
