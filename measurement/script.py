# ============================================================================
# script.py  shared plumbing of the post scripts
# ============================================================================

import math
import os
import sys
from pathlib import Path

from . import MeasurementError


def run_folder(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        raise MeasurementError("set SIGNOFF_DIR or give the run folder as the first argument")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    return folder


def number_table(entries, names, where):
    """Finite numbers by key from (line number, key, text), each key once."""
    values = {}
    for number, key, text in entries:
        if key in values:
            raise MeasurementError(f"{where}:{number}: key {key} given twice")
        try:
            values[key] = float(text)
        except ValueError:
            raise MeasurementError(f"{where}:{number}: value of {key} is not a number: {text!r}")
        if not math.isfinite(values[key]):
            raise MeasurementError(f"{where}:{number}: value of {key} is not finite")

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{where}: missing keys {missing}")
    return values


def read_params(path, names, integers=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'key value', got {line!r}")
        entries.append((number, *tokens))

    values = number_table(entries, names, path)
    for name in integers:
        if values[name] != int(values[name]):
            raise MeasurementError(f"{path}: {name} = {values[name]} is not an integer")
        values[name] = int(values[name])
    return values


def smallest(values, what):
    """Key and value of the smallest of a dict of finite figures."""
    if not values:
        raise MeasurementError(f"no {what} to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{what} {name} is not finite")
    name = min(values, key=values.get)
    return name, values[name]


def main(measure, argv=None):
    argv = sys.argv if argv is None else argv
    program = Path(argv[0]).stem
    try:
        figures = measure(run_folder(argv))
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
