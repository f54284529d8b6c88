# ============================================================================
# loop.py  loop gain and phase margin from a Tian probe
# ============================================================================

import math

import numpy as np

from . import MeasurementError
from .script import smallest


# ----------------------------------------------------------------------------
# Tian probe
# ----------------------------------------------------------------------------
#
# The probe breaks the loop at node x:
#
#   vprobe x y dc 0 ac {run 1: 1, run 2: 0}
#   iprobe 0 x dc 0 ac {run 1: 0, run 2: 1}
#
# V1, V2 are v(x) and I1, I2 are i(vprobe) in runs 1 and 2. ngspice takes
# i(vprobe) as the current from x through the source into y, and iprobe
# drives its current into x. Either side of the break may be the driving
# one, but flipping the current or the injection direction gives a wrong T.

def loop_gain(v1, i1, v2, i2):
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    determinant = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / determinant)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("Tian probe data give a non-finite loop gain")
    return gain


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def phase_margin_deg(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasurementError("need equal 1-D frequency and loop-gain arrays of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop data hold a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(
            f"|T| = {magnitude[0]:.4g} at {freq[0]:.4g} Hz already starts at or below 1")

    # A negative-feedback loop has T near positive real at low frequency.
    # A negative real part there means positive feedback or a probe wired
    # against its conventions, and its margin would read near 0 or 360.
    if gain[0].real <= 0:
        raise MeasurementError(
            f"T at {freq[0]:.4g} Hz has phase {math.degrees(np.angle(gain[0])):.1f} deg; "
            "a negative-feedback loop starts with a positive real part")

    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise MeasurementError(f"|T| never falls to 1 up to {freq[-1]:.4g} Hz")
    upper = int(below[0])
    lower = upper - 1

    level = np.log(magnitude)
    fraction = level[lower] / (level[lower] - level[upper])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = float(180 + phase[lower] + fraction * (phase[upper] - phase[lower]))

    # The phase of a single loop only falls from its start. A margin above
    # 180 deg means the phase rose before the crossover, which happens when
    # the probe opens one loop of several and another still closes around it.
    if not -180 < margin <= 180:
        raise MeasurementError(
            f"phase margin {margin:.1f} deg lies outside -180 to 180 deg: the phase rises "
            "before the crossover, so the probe does not open a single loop")
    return margin


def worst_margin(cases):
    return smallest(cases, "margin of loop case")
