# ============================================================================
# test_waveform.py  table reader and waveform events
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.waveform import crossings, read_table, value_at

CASES = Path(__file__).resolve().parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt",
                 " time vclk vdiff \n 0 1.2 0.1\n 1e-9 0.6 0.2\n 2e-9 0 0.3\n")
    data = read_table(path, ("time", "vdiff"))
    assert list(data) == ["time", "vclk", "vdiff"]
    assert data["vdiff"] == pytest.approx([0.1, 0.2, 0.3])


def test_reads_split_ac_file_from_ngspice():
    data = read_table(CASES / "ac_split.txt", ("frequency", "vx_re", "vx_im"))
    assert data["frequency"][0] == pytest.approx(1e3)
    assert data["vx_im"][0] == pytest.approx(-6.28293727e-03)


def test_rejects_unsplit_complex_ac_file_from_ngspice():
    with pytest.raises(MeasurementError, match="separate real and imaginary"):
        read_table(CASES / "ac_complex.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1\n1 2\n", "header"),
    ("time v\n0 1\n", "at least 2"),
    ("time v\n0 1\n1 2 3\n", "3 values for 2 columns"),
    ("time v\n0 1\n1 abc\n", "non-numeric"),
    ("time v\n0 1\n1 nan\n", "non-finite"),
    ("time v\n0 1\n1 2\n1 3\n", "does not increase"),
    ("time v\n0 1\n2 2\n1 3\n", "does not increase"),
])
def test_rejects_garbled_file(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_table(tmp_path / "absent.txt")


def test_rejects_missing_column(tmp_path):
    path = write(tmp_path / "w.txt", "time vclk\n0 1\n1 2\n")
    with pytest.raises(MeasurementError, match="vdiff"):
        read_table(path, ("time", "vclk", "vdiff"))


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def test_crossings_tell_edges_apart():
    t = np.linspace(0, 2e-6, 2001)
    v = np.sin(2 * np.pi * 1e6 * t)
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-11)
    assert fall == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-11)


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([3.0])


def test_crossings_reject_unknown_edge():
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], 0.5, "falling")


def test_value_at_interpolates_and_refuses_extrapolation():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert value_at(t, v, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(MeasurementError, match="outside"):
        value_at(t, v, [2.5])
