# ============================================================================
# wakeup.py  wake-up time from the held samples
# ============================================================================

import numpy as np

from . import MeasurementError
from .waveform import crossings, value_at

# A settled index needs this many held samples after it, so a record that
# merely ends on a good sample does not pass as settled.
TRAILING = 10


def settled_index(values, tolerance):
    values = np.asarray(values, dtype=float)
    if values.size < TRAILING + 1:
        raise MeasurementError(f"need at least {TRAILING + 1} held samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("held samples hold a non-finite value")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance {tolerance} V must be positive")

    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    index = 0 if not outside.size else int(outside[-1]) + 1
    if index > values.size - 1 - TRAILING:
        return None
    return index


def held_after_sample_enable(t, v, clock_v, sample_v, threshold, late, enable_time):
    """Run length from enable, the rise of sample_en (None if it never
    rises), and the read times and values of the holds whose falling clock
    edge comes after it and whose late read lies inside the record."""
    t = np.asarray(t, dtype=float)
    run_length = t[-1] - enable_time
    if not run_length > 0:
        raise MeasurementError("the record ends before enable rises")

    sample_on = crossings(t, sample_v, threshold, "rise")
    if not sample_on.size:
        return run_length, None, np.empty(0), np.empty(0)
    edges = crossings(t, clock_v, threshold, "fall")
    edges = edges[(edges > sample_on[0]) & (edges + late <= t[-1])]
    reads = edges + late
    return run_length, sample_on[0], reads, value_at(t, v, reads)


def wakeup_time(t, v, clock_v, sample_v, ready_v, threshold, late, enable_time,
                full_scale_ratio, fraction=0.01):
    """Time from enable to the first held sample after which every held
    sample stays within fraction of full scale of the final one.

    Only holds that start after sample_en rises count. The full-scale swing
    is the final value times full_scale_ratio, the ratio of full scale to the
    DC input of the run. Returns the run length, measured from enable, when
    no sample settles or ready rises before the settled sample.
    """
    run_length, sample_on, reads, values = held_after_sample_enable(
        t, v, clock_v, sample_v, threshold, late, enable_time)
    if sample_on is None:
        return run_length, "sample_en never rises"
    if reads.size < TRAILING + 1:
        return run_length, f"only {reads.size} held samples after sample_en"

    tolerance = fraction * abs(values[-1]) * full_scale_ratio
    index = settled_index(values, tolerance)
    if index is None:
        return run_length, "the held output never settles"

    ready_on = crossings(t, ready_v, threshold, "rise")
    if ready_on.size and ready_on[0] < reads[index]:
        return run_length, "ready rises before the output has settled"
    return reads[index] - enable_time, "settled"


def settling_margin(t, v, clock_v, sample_v, threshold, late, enable_time,
                    full_scale_ratio, fraction=0.01):
    """Time from enable until the output stays within fraction of full
    scale of its final value, and the margin from then to the rise of
    sample_en.

    The output is judged point by point over the whole record. Until
    sample_en rises the switch is closed and the output tracks the input;
    after it the output is held and tracked in turn, and the pedestal
    between the two stays well inside the band. The final value is the last
    held sample of the record. An output that settles after sample_en gives
    a negative margin. A record with no sample_en, or too few holds for a
    final value, gives the run length as the settling time and its negative
    as the margin.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    run_length, sample_on, reads, values = held_after_sample_enable(
        t, v, clock_v, sample_v, threshold, late, enable_time)
    if sample_on is None or reads.size < TRAILING + 1:
        return run_length, -run_length
    if not sample_on > enable_time:
        raise MeasurementError("sample_en rises before enable")

    tolerance = fraction * abs(values[-1]) * full_scale_ratio
    after = t >= enable_time
    times = t[after]
    outside = np.nonzero(np.abs(v[after] - values[-1]) > tolerance)[0]
    if not outside.size:
        settled = enable_time
    elif outside[-1] < times.size - 1:
        settled = times[outside[-1] + 1]
    else:
        settled = t[-1]
    return settled - enable_time, sample_on - settled
