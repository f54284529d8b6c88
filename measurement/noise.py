# ============================================================================
# noise.py  input-referred noise with hold-capacitor kT/C
# ============================================================================

import math

from . import MeasurementError

BOLTZMANN = 1.380649e-23
ZERO_C_K  = 273.15


def input_noise_ua(inoise_rms_a, gm2_s, c_hold_f, temp_c):
    if not c_hold_f > 0:
        raise MeasurementError(f"hold capacitance {c_hold_f} F must be positive")
    if not gm2_s > 0:
        raise MeasurementError(f"mirror transconductance {gm2_s} S must be positive")
    if not inoise_rms_a >= 0 or not math.isfinite(inoise_rms_a):
        raise MeasurementError(f"input noise {inoise_rms_a} A is not a valid rms value")
    kelvin = temp_c + ZERO_C_K
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")

    # The sides carry +i and -i, so their uncorrelated kT/C current errors
    # enter i as half their difference, which halves one side's power.
    sampled = gm2_s ** 2 * BOLTZMANN * kelvin / c_hold_f / 2
    return math.sqrt(inoise_rms_a ** 2 + sampled) * 1e6
