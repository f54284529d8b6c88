# ============================================================================
# sampling.py  held-sample reads and the gain, offset, delay fit
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .waveform import crossings, value_at

DELAY_WINDOW_S = (-10e-9, 40e-9)


@dataclass
class SampleFit:
    gain: float
    offset: float
    tau: float
    worst_error_pct: float
    residuals: np.ndarray


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def held_reads(t, v, clock_t, clock_v, threshold, early, late, count, skip):
    if count < 1 or skip < 0:
        raise MeasurementError(f"count {count} and skip {skip} must be positive")
    edges = crossings(clock_t, clock_v, threshold, "fall")
    if edges.size < skip + count:
        raise MeasurementError(
            f"found {edges.size} falling clock edges, need {skip + count} "
            f"(skip {skip}, count {count})")
    instants = edges[skip:skip + count]
    return instants, value_at(t, v, instants + early), value_at(t, v, instants + late)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_samples(instants, early, late, amplitude, frequency, phase,
                delay_window=DELAY_WINDOW_S):
    instants = np.asarray(instants, dtype=float)
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if amplitude <= 0 or frequency <= 0:
        raise MeasurementError("input amplitude and frequency must be positive")
    if not (instants.shape == early.shape == late.shape) or instants.size < 3:
        raise MeasurementError("need at least 3 instants with one early and one late read each")
    if not all(np.all(np.isfinite(values)) for values in (instants, early, late)):
        raise MeasurementError("held reads hold a non-finite value")

    # linear model on sin, cos and a constant
    omega = 2 * math.pi * frequency
    angle = np.concatenate((instants, instants)) * omega + phase
    reads = np.concatenate((early, late))
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(angle)))
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, reads, rcond=None)

    # G A sin(wt + phi - w tau) = G A cos(w tau) sin(..) - G A sin(w tau) cos(..)
    gain = math.hypot(sine, cosine) / amplitude
    if gain == 0:
        raise MeasurementError("fitted gain is zero: the output does not follow the input")
    tau = math.atan2(-cosine, sine) / omega
    low, high = delay_window
    if not low <= tau <= high:
        half = math.pi / omega
        flipped = tau - half if tau > 0 else tau + half
        if low <= flipped <= high:
            raise MeasurementError(
                f"fitted gain is negative ({-gain:.6g} at a delay of {flipped * 1e9:.3g} ns): "
                "the output sign is swapped")
        raise MeasurementError(
            f"fitted delay {tau * 1e9:.3g} ns lies outside {low * 1e9:g} to {high * 1e9:g} ns: "
            "the reads are not taken after the falling clock edge")

    residuals = reads - basis @ np.array((sine, cosine, offset))
    worst = float(np.max(np.abs(residuals)) / (gain * amplitude) * 100)
    return SampleFit(gain=gain, offset=float(offset), tau=tau,
                     worst_error_pct=worst, residuals=residuals)


def check_coherent(instants, frequency, tone_bin, tolerance=0.01):
    instants = np.asarray(instants, dtype=float)
    if instants.size < 3:
        raise MeasurementError("need at least 3 instants to check the sample rate")
    steps = np.diff(instants)
    period = float(np.mean(steps))
    if np.max(np.abs(steps - period)) > 0.01 * period:
        raise MeasurementError("clock edges are not evenly spaced")

    # record length counts the period after the last instant too
    cycles = frequency * period * instants.size
    if abs(cycles - tone_bin) > tolerance:
        raise MeasurementError(
            f"record holds {cycles:.4f} periods of the tone, not {tone_bin}: not coherent")
    return period
