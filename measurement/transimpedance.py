# ============================================================================
# transimpedance.py  DC transimpedance from two input steps
# ============================================================================

import math

from . import MeasurementError


def z_t(v0, v1, i0, i1):
    if i1 == i0:
        raise MeasurementError("the two step currents are equal")
    value = (v1 - v0) / (i1 - i0)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(
            f"transimpedance {value:.6g} ohm is not positive: outp - outn must rise with input current")
    return value
