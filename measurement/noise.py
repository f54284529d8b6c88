# ============================================================================
# noise.py  input-referred noise estimates with hold-capacitor kT/C
# ============================================================================

# ngspice has no periodic noise analysis, so every figure here is an
# estimate built from track-mode .noise and the kT/C of the hold nodes.

import math

from . import MeasurementError

BOLTZMANN = 1.380649e-23
ZERO_C_K  = 273.15


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{what} {value} must be positive")


def _rms(value, what):
    if not (math.isfinite(value) and value >= 0):
        raise MeasurementError(f"{what} {value} is not a valid rms value")


def _kelvin(temp_c):
    if not math.isfinite(temp_c):
        raise MeasurementError(f"temperature {temp_c} C is not finite")
    kelvin = temp_c + ZERO_C_K
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    return kelvin


# ----------------------------------------------------------------------------
# Terms, input-referred power in A^2
# ----------------------------------------------------------------------------
#
# Side p carries +i and side n -i, so an error current on each side enters
# i as half their difference.

def hold_capacitor_power(gm2_s, c_hold_p_f, c_hold_n_f, temp_c):
    """kT/C frozen on both hold nodes, through the mirror gm."""
    _positive(gm2_s, "mirror transconductance (S)")
    _positive(c_hold_p_f, "hold capacitance of side p (F)")
    _positive(c_hold_n_f, "hold capacitance of side n (F)")
    kelvin = _kelvin(temp_c)
    return gm2_s ** 2 * BOLTZMANN * kelvin * (1 / c_hold_p_f + 1 / c_hold_n_f) / 4


def hold_node_power(gm2_s, hold_noise_v):
    """Differential hold-node noise of track, sampled in full."""
    _positive(gm2_s, "mirror transconductance (S)")
    _rms(hold_noise_v, "hold-node noise (V)")
    return (gm2_s * hold_noise_v / 2) ** 2


# ----------------------------------------------------------------------------
# Figures, in uA rms
# ----------------------------------------------------------------------------

def input_noise_ua(inoise_rms_a, gm2_s, c_hold_p_f, c_hold_n_f, temp_c):
    """Specification's row: track .noise over its band plus kT/C."""
    _rms(inoise_rms_a, "input noise (A)")
    power = inoise_rms_a ** 2 + hold_capacitor_power(gm2_s, c_hold_p_f, c_hold_n_f, temp_c)
    return math.sqrt(power) * 1e6


def sampled_noise_ua(inoise_rms_a, gm2_s, hold_noise_v, c_best_p_f, c_best_n_f, temp_c):
    """Row plus the full-band hold-node noise, kT/C at best-case capacitance.

    The hold-node noise folds into 0 to 10 MHz in full. Its in-band part is
    also in the track .noise term, and it holds the switch's own thermal
    noise, which integrates to kT/C on the hold node, so the sum errs high.
    """
    _rms(inoise_rms_a, "input noise (A)")
    power = (inoise_rms_a ** 2 + hold_node_power(gm2_s, hold_noise_v)
             + hold_capacitor_power(gm2_s, c_best_p_f, c_best_n_f, temp_c))
    return math.sqrt(power) * 1e6
