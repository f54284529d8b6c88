# ============================================================================
# post_wakeup.py  wake-up figure of the wakeup testbench
# ============================================================================

import sys

from .script import main, read_params
from .wakeup import settling_margin, wakeup_time
from .waveform import read_table

PARAMETERS = ("enable_time_s", "late_s", "clock_threshold_v", "full_scale_ratio")


def measure(folder):
    params = read_params(folder / "wakeup_params.txt", PARAMETERS)
    data = read_table(folder / "wakeup.txt", ("time", "vclk", "vdiff", "vsample", "vready"))
    time, status = wakeup_time(
        data["time"], data["vdiff"], data["vclk"], data["vsample"], data["vready"],
        params["clock_threshold_v"], params["late_s"], params["enable_time_s"],
        params["full_scale_ratio"])
    print(f"wakeup: {status}", file=sys.stderr)
    settled, margin = settling_margin(
        data["time"], data["vdiff"], data["vclk"], data["vsample"],
        params["clock_threshold_v"], params["late_s"], params["enable_time_s"],
        params["full_scale_ratio"])
    return [("wakeup_ns", time * 1e9),
            ("settled_ns", settled * 1e9),
            ("settling_margin_ns", margin * 1e9)]


if __name__ == "__main__":
    sys.exit(main(measure))
