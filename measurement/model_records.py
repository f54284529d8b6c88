# ============================================================================
# model_records.py  long records of the real-number model
# ============================================================================

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from . import MeasurementError
from .model_bench import ROOT, compile_model, simulate_model
from .spectrum import sfdr_db, thd_dbc
from .waveform import read_table

SAMPLE_RATE = 20e6
FULL_SCALE  = 40e-6
THD_LIMIT   = -46.0
VDD         = 1.2
DVDD        = 1.2
WORKERS     = 4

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
# Record
# ----------------------------------------------------------------------------

def main(argv):
    folder = (Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "model_records").resolve()
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "records" / "model_records.csv"
    folder.mkdir(parents=True, exist_ok=True)

    # an empty override list leaves the typical defaults in place
    (folder / "model_parameters.svh").write_text("")
    compiled = compile_model(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda case: run_case(compiled, folder, case), cases()))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        handle.write(f"# make model-records on {commit}, {stamp}, real-number model with the "
                     "typical parameters of rtl/nitcurrentsampler_model_tt.svh\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        print(f"{row['record']:9s} {row['frequency_hz'] / 1e6:7.4f} MHz {row['amplitude_ua']:5.1f} uA "
              f"{row['samples']:5d} points  THD {row['thd_dbc']} dBc  SFDR {row['sfdr_db']} dB  {row['status']}")
    return 0 if all(not row["status"].startswith("failed") for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
