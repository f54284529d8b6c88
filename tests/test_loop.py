# ============================================================================
# test_loop.py  Tian-probe loop gain and phase margin
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.loop import loop_gain, phase_margin_deg, worst_margin
from measurement.post_loop import measure

CASES = Path(__file__).resolve().parent / "cases"

R_OUT = 300.0
R_IN  = 1e3


# ----------------------------------------------------------------------------
# Two-port with a known return ratio
# ----------------------------------------------------------------------------

def two_pole(freq, a0, p1, p2):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def analytic_margin(a0, p1, p2):
    w1, w2 = 2 * math.pi * p1, 2 * math.pi * p2
    a = 1 / (w1 * w2) ** 2
    b = 1 / w1 ** 2 + 1 / w2 ** 2
    u = (-b + math.sqrt(b * b - 4 * a * (1 - a0 ** 2))) / (2 * a)
    wc = math.sqrt(u)
    return 180 - math.degrees(math.atan(wc / w1) + math.atan(wc / w2))


def tian_runs(return_ratio, driver_at_probe):
    """Solve the probed loop for both runs.

    The amplifier (gain -A, output resistance R_OUT) and its input
    resistance R_IN close a loop whose return ratio is A R_IN/(R_IN + R_OUT).
    vprobe sits from x to y, iprobe drives into x. With driver_at_probe the
    amplifier output drives x, otherwise its input sits at x.
    """
    gain = return_ratio * (R_IN + R_OUT) / R_IN
    results = []
    for probe_v, probe_i in ((1.0, 0.0), (0.0, 1.0)):
        v_x, i_probe = [], []
        for a in gain:
            matrix = np.zeros((3, 3), dtype=complex)
            if driver_at_probe:
                matrix[0] = [-1 / R_OUT, -a / R_OUT, -1]
                matrix[1] = [0, -1 / R_IN, 1]
            else:
                matrix[0] = [-1 / R_IN, 0, -1]
                matrix[1] = [-a / R_OUT, -1 / R_OUT, 1]
            matrix[2] = [1, -1, 0]
            x, _, current = np.linalg.solve(matrix, [-probe_i, 0, probe_v])
            v_x.append(x)
            i_probe.append(current)
        results.append((np.array(v_x), np.array(i_probe)))
    (v1, i1), (v2, i2) = results
    return v1, i1, v2, i2


FREQ = np.logspace(1, 9, 161)


@pytest.mark.parametrize("driver_at_probe", [True, False])
@pytest.mark.parametrize("a0, p1, p2", [(1000, 1e3, 5e6), (300, 1e4, 1e6), (50, 1e5, 1e8)])
def test_two_pole_margin(driver_at_probe, a0, p1, p2):
    expected = two_pole(FREQ, a0, p1, p2)
    gain = loop_gain(*tian_runs(expected, driver_at_probe))
    assert gain == pytest.approx(expected, rel=1e-9)
    assert phase_margin_deg(FREQ, gain) == pytest.approx(analytic_margin(a0, p1, p2), abs=0.5)


def test_single_pole_gives_about_90():
    gain = 100 / (1 + 1j * FREQ / 1e3)
    assert phase_margin_deg(FREQ, gain) == pytest.approx(90.57, abs=0.1)


def test_reversed_probe_current_is_wrong():
    expected = two_pole(FREQ, 1000, 1e3, 5e6)
    v1, i1, v2, i2 = tian_runs(expected, driver_at_probe=False)
    reversed_gain = loop_gain(v1, -i1, v2, -i2)
    assert not np.allclose(reversed_gain, expected, rtol=0.1)


def test_start_below_unity_raises():
    with pytest.raises(MeasurementError, match="starts"):
        phase_margin_deg(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))


def test_no_crossing_raises():
    with pytest.raises(MeasurementError, match="never"):
        phase_margin_deg(FREQ, 1e9 / (1 + 1j * FREQ / 1e3))


def test_positive_feedback_raises():
    with pytest.raises(MeasurementError, match="positive real part"):
        phase_margin_deg(FREQ, -100 / (1 + 1j * FREQ / 1e3))


def test_phase_rising_past_180_raises():
    # A right-half-plane pole at 100 kHz: |T| falls through 1 at 173 kHz with
    # the phase 60 deg ahead, as when the opened system is itself unstable.
    with pytest.raises(MeasurementError, match="outside -180 to 180"):
        phase_margin_deg(FREQ, 2 / (1 - 1j * FREQ / 1e5))


def test_worst_margin_in_both_orders():
    assert worst_margin({"track": 52.0, "hold": 61.0}) == ("track", 52.0)
    assert worst_margin({"hold": 61.0, "track": 52.0}) == ("track", 52.0)
    assert worst_margin({"track": 61.0, "hold": 52.0}) == ("hold", 52.0)
    assert worst_margin({"hold": 52.0, "track": 61.0}) == ("hold", 52.0)


def test_worst_margin_rejects_empty():
    with pytest.raises(MeasurementError):
        worst_margin({})
