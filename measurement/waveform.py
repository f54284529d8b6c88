# ============================================================================
# waveform.py  ngspice wrdata tables and waveform events
# ============================================================================

from pathlib import Path

import numpy as np

from . import MeasurementError

EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    _, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasurementError(
            f"{path}: first line is not a header of vector names "
            "(write the file after 'set wr_vecnames')")
    # ngspice repeats the name of a complex vector over its real and
    # imaginary columns, so a repeated name means unsplit AC data.
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(
            f"{path}: repeated column names {repeated}; write complex vectors "
            "as separate real and imaginary vectors")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}, found {names}")

    # rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} values for {len(names)} columns")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value in {tokens}")
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: non-finite value in {tokens}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        index = int(np.argmax(np.diff(data[:, 0]) <= 0))
        raise MeasurementError(
            f"{path}: scale '{names[0]}' does not increase after row {index + 1}")
    return {name: data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge):
    if edge not in EDGES:
        raise MeasurementError(f"edge must be one of {EDGES}, not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("crossings needs two 1-D arrays of equal length")

    before = v[:-1]
    after = v[1:]
    if edge == "rise":
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def value_at(t, v, times):
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError(
            f"read times {times.min():.6g} to {times.max():.6g} s lie outside "
            f"the record {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(times, t, v)
