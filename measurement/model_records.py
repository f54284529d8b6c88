# ============================================================================
# model_records.py  long records of the real-number model
# ============================================================================

import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from . import MeasurementError
from .model_bench import ROOT, compile_model, simulate_model
from .post_thd import held_record
from .spectrum import sfdr_db, thd_dbc
from .waveform import read_table

SAMPLE_RATE = 20e6
FULL_SCALE  = 40e-6
THD_LIMIT   = -46.0
VDD         = 1.2
DVDD        = 1.2
WORKERS     = 2
FIELDS      = ("record", "frequency_hz", "amplitude_ua", "samples", "tone_bin", "limit_dbc",
               "thd_dbc", "sfdr_db", "status", "model_minus_transistor_db")

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Odd bins of a 64-point record are coprime with it, so every bin from 1 to
# 31 is coherent, and bin 31 lies 0.31 MHz below Nyquist.
FREQUENCY_BINS = range(1, 32, 2)
AMPLITUDES     = (5e-6, 10e-6, 20e-6, 30e-6, 40e-6, 45e-6)
LONG_COUNT     = 4096
LONG_BIN       = 449


def cases():
    for tone_bin in FREQUENCY_BINS:
        yield ("frequency", 64, tone_bin, FULL_SCALE)
    for amplitude in AMPLITUDES:
        yield ("amplitude", 64, 7, amplitude)
    yield ("long", LONG_COUNT, LONG_BIN, FULL_SCALE)


def held_samples(path, count):
    table = read_table(path, ("instant", "vdiff"))
    if table["vdiff"].size != count:
        raise MeasurementError(f"{path}: {table['vdiff'].size} held samples, expected {count}")
    return table["vdiff"]


def run_case(compiled, folder, case):
    record, count, tone_bin, amplitude = case
    frequency = tone_bin * SAMPLE_RATE / count
    name = f"{record}_{count}_{tone_bin}_{amplitude * 1e6:g}ua"
    run = folder / name
    row = {"record": record, "frequency_hz": frequency, "amplitude_ua": amplitude * 1e6,
           "samples": count, "tone_bin": tone_bin, "limit_dbc": THD_LIMIT}
    try:
        simulate_model(compiled, run, VDD, DVDD,
                       (f"+frequency={frequency}", f"+amplitude={amplitude}", f"+count={count}", "+held"),
                       record="model_held.txt")
        samples = held_samples(run / "model_held.txt", count)
        row["thd_dbc"] = round(thd_dbc(samples, tone_bin), 2)
        row["sfdr_db"] = round(sfdr_db(samples, tone_bin), 2)
        row["status"] = "met" if row["thd_dbc"] <= THD_LIMIT else "missed"
    except MeasurementError as error:
        row["thd_dbc"] = row["sfdr_db"] = ""
        row["status"] = f"failed: {error}"
    return row


# ----------------------------------------------------------------------------
# Transistor record
# ----------------------------------------------------------------------------
# The thd testbench run through signoff at one tone bin stands beside the
# model's frequency record at that bin, with the model's THD less its own.

def transistor_run(folder):
    """The one thd run folder under a signoff output folder."""
    runs = sorted(Path(folder).glob("spec/thd/*/thd_params.txt"))
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} thd runs, expected one")
    return runs[0].parent


def run_description(run):
    """Corner line of the run's deck and the extracted cells of its netlist."""
    deck = run / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{run}: no run.sp")
    corner = deck.read_text().splitlines()[0].lstrip("* ").strip()
    cells = run / "cells.spice"
    extracted = [line.lstrip("* ").strip() for line in
                 (cells.read_text().splitlines() if cells.is_file() else [])
                 if line.startswith("*") and "extracted" in line]
    return f"{corner}, " + ("; ".join(extracted) if extracted else "no cell extracted")


def transistor_row(run, rows):
    params, _, _, late = held_record(run)
    tone_bin, count = params["tone_bin"], params["count"]
    model = [row for row in rows
             if row["record"] == "frequency" and row["tone_bin"] == tone_bin and row["samples"] == count]
    if len(model) != 1:
        raise MeasurementError(f"no model frequency record at bin {tone_bin} of {count} samples")
    model = model[0]
    if not (math.isclose(params["frequency_hz"], model["frequency_hz"], rel_tol=1e-6)
            and math.isclose(params["amplitude_a"] * 1e6, model["amplitude_ua"], rel_tol=1e-6)):
        raise MeasurementError(f"{run}: tone {params['frequency_hz']:g} Hz, {params['amplitude_a']:g} A "
                               "differs from the model record")
    row = {"record": "transistor", "frequency_hz": model["frequency_hz"],
           "amplitude_ua": model["amplitude_ua"], "samples": count, "tone_bin": tone_bin,
           "limit_dbc": THD_LIMIT, "thd_dbc": round(thd_dbc(late, tone_bin), 2),
           "sfdr_db": round(sfdr_db(late, tone_bin), 2)}
    row["status"] = "met" if row["thd_dbc"] <= THD_LIMIT else "missed"
    row["model_minus_transistor_db"] = (round(model["thd_dbc"] - row["thd_dbc"], 2)
                                        if model["thd_dbc"] != "" else "")
    return row


def with_transistor(rows, folder):
    """Rows with the transistor row after the model row of its bin."""
    try:
        run = transistor_run(folder)
        row = transistor_row(run, rows)
        description = run_description(run)
    except MeasurementError as error:
        return rows + [{"record": "transistor", "status": f"failed: {error}"}], f"{folder}, failed"
    index = next(k for k, model in enumerate(rows)
                 if model["record"] == "frequency" and model["tone_bin"] == row["tone_bin"])
    try:
        name = run.relative_to(ROOT)
    except ValueError:
        name = run
    return rows[:index + 1] + [row] + rows[index + 1:], f"{name}, {description}"


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def main(argv):
    folder = (Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "model_records").resolve()
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "records" / "model_records.csv"
    transistor = Path(argv[3]).resolve() if len(argv) > 3 else None
    folder.mkdir(parents=True, exist_ok=True)

    # an empty override list leaves the typical defaults in place
    (folder / "model_parameters.svh").write_text("")
    compiled = compile_model(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda case: run_case(compiled, folder, case), cases()))

    source = ""
    if transistor is not None:
        rows, run = with_transistor(rows, transistor)
        source = f", transistor row from the thd testbench in {run}"

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        handle.write(f"# make model-records on {commit}, {stamp}, real-number model with the "
                     f"typical parameters of rtl/nitcurrentsampler_model_tt.svh{source}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        if row["status"].startswith("failed") and "frequency_hz" not in row:
            print(f"{row['record']:10s} {row['status']}")
            continue
        difference = row.get("model_minus_transistor_db", "")
        print(f"{row['record']:10s} {row['frequency_hz'] / 1e6:7.4f} MHz {row['amplitude_ua']:5.1f} uA "
              f"{row['samples']:5d} points  THD {row['thd_dbc']} dBc  SFDR {row['sfdr_db']} dB  {row['status']}"
              + (f"  model less transistor {difference} dB" if difference != "" else ""))
    return 0 if all(not row["status"].startswith("failed") for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
