# ============================================================================
# post_noise.py  noise estimates of the noise testbench
# ============================================================================

import math
import os
import sys

from . import MeasurementError
from .noise import hold_capacitor_power, hold_node_power, input_noise_ua, sampled_noise_ua
from .script import main, read_params

PARAMETERS = ("inoise_a", "gm2_s", "hold_noise_v", "c_hold_p_f", "c_hold_n_f",
              "c_hold_best_p_f", "c_hold_best_n_f")


def run_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set, so the kT/C term has no temperature")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text!r}")


def measure(folder):
    temperature = run_temperature()
    params = read_params(folder / "noise_values.txt", PARAMETERS)
    gm2 = params["gm2_s"]
    run_caps = (params["c_hold_p_f"], params["c_hold_n_f"])
    best_caps = (params["c_hold_best_p_f"], params["c_hold_best_n_f"])
    # best-case capacitors can only shrink the hold node
    for side, run_cap, best_cap in zip("pn", run_caps, best_caps):
        if best_cap > run_cap * (1 + 1e-6):
            raise MeasurementError(
                f"side {side}: best-case hold capacitance {best_cap:.4g} F exceeds "
                f"the run's {run_cap:.4g} F")

    row = input_noise_ua(params["inoise_a"], gm2, *run_caps, temperature)
    sampled = sampled_noise_ua(params["inoise_a"], gm2, params["hold_noise_v"],
                               *best_caps, temperature)

    # terms alone, for the record
    return [("noise_ua", row),
            ("noise_sampled_ua", sampled),
            ("noise_band_ua", params["inoise_a"] * 1e6),
            ("noise_hold_node_ua", math.sqrt(hold_node_power(gm2, params["hold_noise_v"])) * 1e6),
            ("noise_hold_cap_ua",
             math.sqrt(hold_capacitor_power(gm2, *run_caps, temperature)) * 1e6),
            ("noise_hold_cap_best_ua",
             math.sqrt(hold_capacitor_power(gm2, *best_caps, temperature)) * 1e6)]


if __name__ == "__main__":
    sys.exit(main(measure))
