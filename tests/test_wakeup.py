# ============================================================================
# test_wakeup.py  wake-up time
# ============================================================================

import math

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.wakeup import TRAILING, settled_index, settling_margin, wakeup_time
from test_post import run, write_table

PERIOD    = 50e-9
LATE      = 23.75e-9
THRESHOLD = 0.6
STEP      = 0.1e-9


def record(settle_start, tau, sample_on, ready_on, final=0.2, stop=3e-6):
    """Clock falling at 35 ns + k 50 ns, output settling exponentially."""
    t = np.arange(0, stop, STEP)
    phase = np.mod(t - 10e-9, PERIOD)
    clock = np.where((phase > 0) & (phase < 25e-9), 1.2, 0.0)
    v = np.where(t < settle_start, 0.0,
                 final * (1 - np.exp(-np.clip(t - settle_start, 0, None) / tau)))
    sample = np.where(t > sample_on, 1.2, 0.0)
    ready = np.where(t > ready_on, 1.2, 0.0)
    return t, v, clock, sample, ready


def expected_read(settle_start, tau, sample_on, final=0.2, fraction=0.01, ratio=2):
    tolerance = fraction * final * ratio
    k = 0
    while True:
        read = 35e-9 + k * PERIOD + LATE
        if read > sample_on + LATE and 35e-9 + k * PERIOD > sample_on:
            error = final * math.exp(-(read - settle_start) / tau) if read > settle_start else final
            if error <= tolerance:
                return read
        k += 1


def test_exponential_settling_read_time():
    t, v, clock, sample, ready = record(200e-9, 100e-9, 600e-9, 2.5e-6)
    time, status = wakeup_time(t, v, clock, sample, ready, THRESHOLD, LATE, 100e-9, 2)
    assert status == "settled"
    assert time == pytest.approx(expected_read(200e-9, 100e-9, 600e-9) - 100e-9, abs=0.5e-9)


def test_holds_before_sample_enable_do_not_count():
    t, v, clock, sample, ready = record(100e-9, 10e-9, 1.0e-6, 2.5e-6)
    time, status = wakeup_time(t, v, clock, sample, ready, THRESHOLD, LATE, 100e-9, 2)
    assert status == "settled"
    assert time > 1.0e-6 - 100e-9
    assert time < 1.0e-6 - 100e-9 + PERIOD + LATE


def test_ready_before_settling_gives_run_length():
    t, v, clock, sample, ready = record(200e-9, 200e-9, 600e-9, 700e-9)
    time, status = wakeup_time(t, v, clock, sample, ready, THRESHOLD, LATE, 100e-9, 2)
    assert status.startswith("ready rises")
    assert time == pytest.approx(t[-1] - 100e-9)


def test_no_sample_enable_gives_run_length():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 5e-6, 5e-6)
    time, status = wakeup_time(t, v, clock, sample, ready, THRESHOLD, LATE, 100e-9, 2)
    assert status == "sample_en never rises"
    assert time == pytest.approx(t[-1] - 100e-9)


def tracked_settle(settle_start, tau, final=0.2, fraction=0.01, ratio=2):
    return settle_start + tau * math.log(final / (fraction * final * ratio))


def test_tracked_settling_and_its_margin():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 600e-9, 2.5e-6)
    settled, margin = settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)
    assert settled == pytest.approx(tracked_settle(200e-9, 50e-9) - 100e-9, abs=0.3e-9)
    assert margin == pytest.approx(600e-9 - tracked_settle(200e-9, 50e-9), abs=0.3e-9)


def test_settling_after_sample_enable_gives_a_negative_margin():
    t, v, clock, sample, ready = record(200e-9, 200e-9, 600e-9, 2.9e-6)
    settled, margin = settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)
    assert settled == pytest.approx(tracked_settle(200e-9, 200e-9) - 100e-9, abs=0.3e-9)
    assert margin == pytest.approx(600e-9 - tracked_settle(200e-9, 200e-9), abs=0.3e-9)
    assert margin < 0


def test_an_output_never_settled_gives_the_record_end():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 600e-9, 2.5e-6)
    v = np.where(t > 2.97e-6, v + 0.01, v)
    settled, margin = settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)
    assert settled == pytest.approx(t[-1] - 100e-9)
    assert margin == pytest.approx(600e-9 - t[-1], abs=0.3e-9)


def test_tracked_settling_takes_the_last_excursion():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 600e-9, 2.5e-6)
    v = np.where((t > 500e-9) & (t < 505e-9), 0.1, v)
    settled, margin = settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)
    assert settled == pytest.approx(405e-9, abs=0.3e-9)
    assert margin == pytest.approx(95e-9, abs=0.3e-9)


def test_no_sample_enable_gives_a_negative_margin():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 5e-6, 5e-6)
    settled, margin = settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)
    assert settled == pytest.approx(t[-1] - 100e-9)
    assert margin == pytest.approx(-(t[-1] - 100e-9))


def test_too_few_holds_give_a_negative_margin():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 1.2e-6, 5e-6, stop=1.6e-6)
    settled, margin = settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)
    assert margin == pytest.approx(-(t[-1] - 100e-9))


def test_settling_margin_rejects_sample_enable_before_enable():
    t, v, clock, sample, ready = record(200e-9, 50e-9, 50e-9, 5e-6)
    with pytest.raises(MeasurementError):
        settling_margin(t, v, clock, sample, THRESHOLD, LATE, 100e-9, 2)


def test_settled_index_takes_the_last_excursion():
    good = [1.0] * (TRAILING + 5)
    values = [5.0] + good[:3] + [5.0] + good
    assert settled_index(values, 0.1) == 5
    values = [5.0, 1.0] + good
    assert settled_index(values, 0.1) == 1


def test_settled_index_needs_trailing_samples():
    values = [5.0] * (TRAILING + 3) + [1.0] * (TRAILING - 1)
    assert settled_index(values, 0.1) is None


def test_settled_index_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        settled_index([1.0] * TRAILING + [float("nan")] * 3, 0.1)
    with pytest.raises(MeasurementError):
        settled_index([1.0] * (TRAILING + 2), 0.0)


def write_run(folder, t, v, clock, sample, ready):
    write_table(folder / "wakeup.txt",
                {"time": t, "vclk": clock, "vdiff": v, "vsample": sample, "vready": ready})
    (folder / "wakeup_params.txt").write_text(
        "enable_time_s 100e-9\nlate_s 23.75e-9\nclock_threshold_v 0.6\nfull_scale_ratio 2\n")


def test_post_wakeup_reads_its_files(tmp_path):
    t, v, clock, sample, ready = record(200e-9, 100e-9, 600e-9, 2.5e-6)
    write_run(tmp_path, t, v, clock, sample, ready)
    result, figures = run("post_wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = (expected_read(200e-9, 100e-9, 600e-9) - 100e-9) * 1e9
    assert figures["wakeup_ns"] == pytest.approx(expected, abs=0.5)
    settle = tracked_settle(200e-9, 100e-9)
    assert figures["settled_ns"] == pytest.approx((settle - 100e-9) * 1e9, abs=0.5)
    assert figures["settling_margin_ns"] == pytest.approx((600e-9 - settle) * 1e9, abs=0.5)


def test_post_wakeup_prints_every_figure_without_sample_enable(tmp_path):
    t, v, clock, sample, ready = record(200e-9, 100e-9, 5e-6, 5e-6, stop=1.6e-6)
    write_run(tmp_path, t, v, clock, sample, ready)
    result, figures = run("post_wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    run_length = (t[-1] - 100e-9) * 1e9
    assert figures["wakeup_ns"] == pytest.approx(run_length, abs=0.5)
    assert figures["settling_margin_ns"] == pytest.approx(-run_length, abs=0.5)
    assert "sample_en never rises" in result.stderr


def test_post_wakeup_fails_without_its_record(tmp_path):
    (tmp_path / "wakeup_params.txt").write_text(
        "enable_time_s 100e-9\nlate_s 23.75e-9\nclock_threshold_v 0.6\nfull_scale_ratio 2\n")
    result, _ = run("post_wakeup", tmp_path)
    assert result.returncode == 1
    assert "wakeup.txt" in result.stderr
