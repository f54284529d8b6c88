# ============================================================================
# model_bench.py  block runs, real-number model and transistor THD
# ============================================================================

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError
from . import model_params
from .decks import BENCHES, ROOT, environment_value, prepare_deck, run_ngspice
from .post_thd import measure as measure_thd

BLOCK_RUNS  = ("transfer", "dynamics", "pedestal")
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def compile_model(folder):
    compiled = folder / "model_thd.vvp"
    log = folder / "model_thd.log"
    command = ["iverilog", "-g2012", "-s", "model_thd_tb", "-o", str(compiled),
               "-I", str(folder), "-I", str(ROOT / "rtl"),
               str(BENCHES / "model" / "model_thd_tb.sv"),
               str(ROOT / "rtl" / "nitcurrentsampler_model.sv"),
               str(ROOT / "rtl" / "wakeup_sequencer.sv"),
               "-l", str(KIT_VERILOG / "sg13g2_udp.v"),
               "-l", str(KIT_VERILOG / "sg13g2_stdcell.v")]
    with log.open("w") as output:
        if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode != 0:
            raise MeasurementError(f"model testbench does not compile, see {log}")
    return compiled


def simulate_model(compiled, folder, vdd, dvdd, options=(), record="model_thd.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model_run.log"
    with log.open("w") as output:
        if subprocess.run(["vvp", "-n", str(compiled), f"+vdd={vdd}", f"+dvdd={dvdd}", *options],
                          cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode != 0:
            raise MeasurementError(f"model testbench failed, see {log}")
    if not (folder / record).is_file():
        raise MeasurementError(f"model testbench wrote no record, see {log}")


def agreement_db(model_dbc, transistor_dbc):
    return abs(model_dbc - transistor_dbc)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = environment_value("SIGNOFF_HEADER")
    netlist = environment_value("SIGNOFF_NETLIST")
    vdd = float(environment_value("SIGNOFF_VDD"))
    dvdd = float(environment_value("SIGNOFF_DVDD"))

    # the transistor record runs beside the block runs
    transistor = folder / "transistor"
    thd_deck = prepare_deck(BENCHES / "thd.sp", transistor, header, netlist)
    decks = {name: prepare_deck(BENCHES / "model" / f"{name}.sp", folder / name, header, netlist)
             for name in BLOCK_RUNS}
    outputs = {"transfer": ("transfer.txt", "supply.txt"),
               "dynamics": ("dynamics.txt",),
               "pedestal": ("pedestal.txt",)}

    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_run = pool.submit(run_ngspice, thd_deck, transistor, ("thd.txt", "thd_params.txt"))
        for name in BLOCK_RUNS:
            run_ngspice(decks[name], folder / name, outputs[name])
        parameters = model_params.extract(folder, vdd, dvdd)
        transistor_run.result()

    model = folder / "model"
    model.mkdir(exist_ok=True)
    model_params.write_overrides(parameters, model / "model_parameters.svh")
    model_params.write_defaults(parameters, model / "nitcurrentsampler_model_tt.svh",
                                f"the model testbench at {os.environ.get('SIGNOFF_CORNER', 'its corner')}")
    simulate_model(compile_model(model), model, vdd, dvdd)
    shutil.copy(transistor / "thd_params.txt", model / "thd_params.txt")
    shutil.copy(model / "model_thd.txt", model / "thd.txt")

    transistor_figures = dict(measure_thd(transistor))
    model_figures = dict(measure_thd(model))
    error = agreement_db(model_figures["thd_dbc"], transistor_figures["thd_dbc"])
    print(f"thd_model_dbc = {model_figures['thd_dbc']:.2f}")
    print(f"thd_transistor_dbc = {transistor_figures['thd_dbc']:.2f}")
    print(f"thd_error_db = {error:.2f}")
    print(f"sample_error_model_pct = {model_figures['sample_error_pct']:.3f}")
    print(f"sample_error_transistor_pct = {transistor_figures['sample_error_pct']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
