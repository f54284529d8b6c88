# ============================================================================
# model_bench.py  block runs, real-number model and transistor THD
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError
from . import model_params
from .post_thd import measure as measure_thd

ROOT        = Path(__file__).resolve().parent.parent
BENCHES     = ROOT / "benches"
BLOCK_RUNS  = ("transfer", "dynamics", "pedestal")
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def prepare_deck(deck, folder, header, netlist):
    """Copy a deck into its run folder with every include made absolute.

    The macro include becomes the corner header, the configured cells and
    the analog top, as signoff would supply them to a deck of its own.
    """
    lines = []
    for line in Path(deck).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (Path(deck).parent / match.group(1)).resolve()
        if target.name == "macro.spice":
            lines.append(f".include {header}")
            lines.append(f".include {netlist}")
            lines.append(f".include {ROOT / 'spice' / 'nitcurrentsampler.spice'}")
        elif target.is_file():
            lines.append(f".include {target}")
        else:
            raise MeasurementError(f"{deck}: include {match.group(1)} not found")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(deck).name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, folder, outputs):
    log = folder / (deck.stem + ".log")
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"{deck.name}: {name} was not written, see {log}")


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

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench from signoff")
    return value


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
