# ============================================================================
# post_thd.py  THD and sample error of the held output
# ============================================================================

import sys

from .sampling import check_coherent, fit_samples, held_reads
from .script import main, read_params
from .spectrum import thd_dbc
from .waveform import read_table

PARAMETERS = ("amplitude_a", "frequency_hz", "phase_rad", "skip", "count",
              "early_s", "late_s", "clock_threshold_v", "tone_bin")
INTEGERS   = ("skip", "count", "tone_bin")


def held_record(folder):
    """Settings, instants and early and late reads of a coherent record."""
    params = read_params(folder / "thd_params.txt", PARAMETERS, INTEGERS)
    data = read_table(folder / "thd.txt", ("time", "vclk", "vdiff"))

    instants, early, late = held_reads(
        data["time"], data["vdiff"], data["time"], data["vclk"],
        params["clock_threshold_v"], params["early_s"], params["late_s"],
        params["count"], params["skip"])
    check_coherent(instants, params["frequency_hz"], params["tone_bin"])
    return params, instants, early, late


def measure(folder):
    params, instants, early, late = held_record(folder)
    fit = fit_samples(instants, early, late, params["amplitude_a"],
                      params["frequency_hz"], params["phase_rad"])
    return [("thd_dbc", thd_dbc(late, params["tone_bin"])),
            ("sample_error_pct", fit.worst_error_pct)]


if __name__ == "__main__":
    sys.exit(main(measure))
