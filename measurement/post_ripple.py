# ============================================================================
# post_ripple.py  supply-ripple error of the held output
# ============================================================================

import sys

from .ripple import ripple_error_ua
from .sampling import held_reads
from .script import main, read_params
from .transimpedance import z_t
from .waveform import read_table

PARAMETERS = ("skip", "count", "late_s", "clock_threshold_v", "tone_bin",
              "step_v0", "step_v1", "step_i0", "step_i1")
INTEGERS   = ("skip", "count", "tone_bin")


def measure(folder):
    params = read_params(folder / "ripple_params.txt", PARAMETERS, INTEGERS)
    data = read_table(folder / "ripple.txt", ("time", "vclk", "vdiff"))

    _, _, late = held_reads(
        data["time"], data["vdiff"], data["time"], data["vclk"],
        params["clock_threshold_v"], params["late_s"], params["late_s"],
        params["count"], params["skip"])
    transimpedance = z_t(params["step_v0"], params["step_v1"],
                         params["step_i0"], params["step_i1"])
    return [("ripple_error_ua", ripple_error_ua(late, params["tone_bin"], transimpedance)),
            ("z_t_ohm", transimpedance)]


if __name__ == "__main__":
    sys.exit(main(measure))
