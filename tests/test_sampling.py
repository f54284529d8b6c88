# ============================================================================
# test_sampling.py  held reads and the gain, offset, delay fit
# ============================================================================

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.sampling import check_coherent, fit_samples, held_reads

PERIOD    = 50e-9
STEP      = 0.125e-9
EDGE      = 1e-9
VDD       = 1.2
AMPLITUDE = 40e-6
FREQUENCY = 7 / 64 * 20e6
PHASE     = 0.3
EARLY     = 15e-9
LATE      = 23.75e-9
GAIN      = 5e3
OFFSET    = 0.012
DELAY     = 5e-9


# ----------------------------------------------------------------------------
# Synthetic sample and hold
# ----------------------------------------------------------------------------

def current(t, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def sample_and_hold(periods, gain=GAIN, offset=OFFSET, delay=DELAY, hd3_dbc=None):
    """Clock high tracks, the falling edge at mid-period starts the hold."""
    t = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    phase = np.mod(t, PERIOD)

    # trapezoid clock, rising at 0 and falling at PERIOD/2
    clock = np.clip(0.5 + (PERIOD / 2 - phase) / EDGE, 0, 1)
    clock = np.minimum(clock, np.clip(0.5 + phase / EDGE, 0, 1))
    clock = np.where(phase > PERIOD - EDGE, np.clip(0.5 - (PERIOD - phase) / EDGE, 0, 1), clock)
    clock *= VDD

    holding = phase >= PERIOD / 2
    sampled = np.where(holding, t - phase + PERIOD / 2, t) - delay
    output = gain * current(sampled) + offset
    if hd3_dbc is not None:
        angle = 2 * np.pi * FREQUENCY * sampled + PHASE
        output += gain * AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(3 * angle)
    return t, clock, output


def reads(periods=70, skip=3, count=64, **options):
    t, clock, output = sample_and_hold(periods, **options)
    return held_reads(t, output, t, clock, VDD / 2, EARLY, LATE, count, skip)


def fit(instants, early, late):
    return fit_samples(instants, early, late, AMPLITUDE, FREQUENCY, PHASE)


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def test_reads_start_at_falling_edges():
    instants, early, late = reads(skip=3, count=4)
    assert instants == pytest.approx([3.5 * PERIOD, 4.5 * PERIOD, 5.5 * PERIOD, 6.5 * PERIOD],
                                     abs=1e-15)
    expected = GAIN * current(instants - DELAY) + OFFSET
    assert early == pytest.approx(expected, rel=1e-9)
    assert late == pytest.approx(expected, rel=1e-9)


def test_too_few_edges_raises():
    with pytest.raises(MeasurementError, match="falling clock edges"):
        reads(periods=10, skip=3, count=64)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_gain_offset_and_delay():
    result = fit(*reads())
    assert result.gain == pytest.approx(GAIN, rel=1e-6)
    assert result.offset == pytest.approx(OFFSET, abs=1e-9)
    assert result.tau == pytest.approx(DELAY, abs=1e-12)
    assert result.worst_error_pct < 1e-6


def test_fit_recovers_a_negative_delay():
    result = fit(*reads(delay=-4e-9))
    assert result.tau == pytest.approx(-4e-9, abs=1e-12)


def test_single_bad_read_sets_worst_error():
    instants, early, late = reads()
    late = late.copy()
    late[10] += 0.005 * GAIN * AMPLITUDE
    result = fit(instants, early, late)
    assert 0.45 < result.worst_error_pct < 0.5


def test_settling_difference_between_reads_shows():
    instants, early, late = reads()
    early = early + 0.004 * GAIN * AMPLITUDE
    result = fit(instants, early, late)
    assert result.worst_error_pct == pytest.approx(0.2, abs=0.01)


def test_swapped_output_sign_raises():
    with pytest.raises(MeasurementError, match="sign is swapped"):
        fit(*reads(gain=-GAIN))


def test_rising_edges_are_caught():
    t, clock, output = sample_and_hold(70)
    inverted = VDD - clock
    instants, early, late = held_reads(t, output, t, inverted, VDD / 2, EARLY, LATE, 64, 3)
    with pytest.raises(MeasurementError, match="falling clock edge"):
        fit(instants, early, late)


def test_coherence_check():
    instants, _, _ = reads()
    assert check_coherent(instants, FREQUENCY, 7) == pytest.approx(PERIOD)
    with pytest.raises(MeasurementError, match="not coherent"):
        check_coherent(instants, FREQUENCY * 1.01, 7)
