# ============================================================================
# plots.py  datasheet curves from testbench runs and model records
# ============================================================================

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measurement import MeasurementError
from measurement.post_thd import INTEGERS, PARAMETERS
from measurement.sampling import held_reads
from measurement.script import read_params
from measurement.waveform import read_table

SIZE = (5.0, 3.0)
DPI  = 120


def run_folder(runs, bench):
    folder = runs / "spec" / bench / "tt"
    if not (folder / f"{bench}.txt").is_file():
        raise MeasurementError(f"no {bench} run at tt under {runs}")
    return folder


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Spectrum of the held output
# ----------------------------------------------------------------------------

def spectrum(runs, output):
    folder = run_folder(runs, "thd")
    params = read_params(folder / "thd_params.txt", PARAMETERS, INTEGERS)
    data = read_table(folder / "thd.txt", ("time", "vclk", "vdiff"))
    _, _, late = held_reads(data["time"], data["vdiff"], data["time"], data["vclk"],
                            params["clock_threshold_v"], params["early_s"], params["late_s"],
                            params["count"], params["skip"])
    amplitude = 2 * np.abs(np.fft.rfft(late)) / late.size
    level = 20 * np.log10(np.maximum(amplitude / amplitude[params["tone_bin"]], 1e-8))
    frequency = np.arange(level.size) * 20.0 / late.size

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency[1:], -160, level[1:], color="tab:blue")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-160, 5)
    axes.set_title("Held output, 2.1875 MHz, 40 uA, tt, extracted core", fontsize=9)
    axes.grid(alpha=0.3)
    finish(figure, output / "spectrum_tt.png")


# ----------------------------------------------------------------------------
# THD against input frequency and amplitude
# ----------------------------------------------------------------------------

def thd_curves(records, output):
    with Path(records).open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    figure, (by_frequency, by_amplitude) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for axes, record, key, label in ((by_frequency, "frequency", "frequency_hz", "input frequency (MHz)"),
                                     (by_amplitude, "amplitude", "amplitude_ua", "amplitude (uA)")):
        points = [(float(row[key]), float(row["thd_dbc"])) for row in rows
                  if row["record"] == record and row["thd_dbc"]]
        if not points:
            raise MeasurementError(f"{records}: no {record} record")
        x, y = zip(*points)
        if key == "frequency_hz":
            x = [value / 1e6 for value in x]
        axes.plot(x, y, "o-", markersize=3)
        axes.axhline(float(rows[0]["limit_dbc"]), color="tab:red", linestyle="--", linewidth=1)
        axes.set_xlabel(label)
        axes.set_ylabel("THD (dBc)")
        axes.grid(alpha=0.3)
    by_frequency.set_title("Model, tt, 40 uA", fontsize=9)
    by_amplitude.set_title("Model, tt, 2.1875 MHz", fontsize=9)
    finish(figure, output / "thd_model_tt.png")


# ----------------------------------------------------------------------------
# Wake-up waveform
# ----------------------------------------------------------------------------

def wakeup(runs, output):
    folder = run_folder(runs, "wakeup")
    data = read_table(folder / "wakeup.txt", ("time", "vclk", "vdiff", "vsample", "vready"))
    time = data["time"] * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, data["vdiff"], linewidth=0.8, label="outp - outn")
    axes.plot(time, 0.1 * data["vsample"] / data["vsample"].max() - 0.15, label="sample_en")
    axes.plot(time, 0.1 * data["vready"] / data["vready"].max() - 0.3, label="ready")
    axes.axvline(100.1, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Wake-up at tt, 20 uA DC, enable at 100 ns", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(alpha=0.3)
    finish(figure, output / "wakeup_tt.png")


def main(argv):
    if len(argv) != 4:
        print("usage: plots.py RUNS RECORDS OUTPUT", file=sys.stderr)
        return 2
    runs, records, output = Path(argv[1]), Path(argv[2]), Path(argv[3])
    try:
        spectrum(runs, output)
        thd_curves(records, output)
        wakeup(runs, output)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
