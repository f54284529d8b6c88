# ============================================================================
# post_noise.py  input noise figure of the noise testbench
# ============================================================================

import os
import sys

from . import MeasurementError
from .noise import input_noise_ua
from .script import main, read_params

PARAMETERS = ("inoise_a", "gm2_s", "c_hold_f")


def run_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set, so the kT/C term has no temperature")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text!r}")


def measure(folder):
    params = read_params(folder / "noise_values.txt", PARAMETERS)
    temperature = run_temperature()
    return [("noise_ua", input_noise_ua(params["inoise_a"], params["gm2_s"],
                                        params["c_hold_f"], temperature))]


if __name__ == "__main__":
    sys.exit(main(measure))
