# ============================================================================
# powerdown_bench.py  power-down current of vdd and of the sequencer's dvdd
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError
from .decks import BENCHES, environment_value, figures, prepare_deck, run_ngspice

MACRO_FIGURES = ("bias_on_ns", "bias_off_ns", "awake_ma", "bias_en_last_v", "gate_p_last_v",
                 "hold_p_last_v", "load_gate_p_last_v", "bias_block_ua", "clock_block_ua",
                 "input_block_ua", "mirror_block_ua", "tia_block_ua", "idd_ua")
CELLS_FIGURES = ("cells_bias_on_ns", "cells_ready_on_ns", "cells_ready_off_ns", "rail_awake_v",
                 "rail_last_v", "idd_dvdd_ua")


def combine(macro, cells):
    """Figures of both decks and the power-down current of the two supplies."""
    values = dict(macro)
    values.update(cells)
    values["idd_total_ua"] = macro["idd_ua"] + cells["idd_dvdd_ua"]
    return values


def main():
    try:
        folder = Path(environment_value("SIGNOFF_DIR"))
        header = environment_value("SIGNOFF_HEADER")
        netlist = environment_value("SIGNOFF_NETLIST")
        decks = {name: prepare_deck(BENCHES / f"{name}.sp", folder / name, header, netlist)
                 for name in ("powerdown", "powerdown_cells")}

        # one ngspice thread each, so the two decks run side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(run_ngspice, deck, deck.parent) for name, deck in decks.items()}
            logs = {name: run.result() for name, run in runs.items()}

        values = combine(figures(logs["powerdown"], MACRO_FIGURES),
                         figures(logs["powerdown_cells"], CELLS_FIGURES))
    except MeasurementError as error:
        print(f"powerdown_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
