# ============================================================================
# gmid_tables.py  gm/ID sweeps of the kit's MOS devices
# ============================================================================

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measurement import MeasurementError
from measurement.waveform import read_table

KIT          = "ihp-sg13g2"
WIDTH_UM     = 10.0
VDS_V        = 0.4
VGS_STOP_V   = 1.2
VGS_STEP_V   = 0.005
CHECK_VGS_V  = (0.3, 0.6, 0.9)
CHECK_FREQ   = 1e6
CHECK_LIMIT  = 0.03
PARALLEL     = 2
DECK_TIMEOUT = 600

COLUMNS = ("vgs", "id_per_um", "gm_id", "ft_hz", "gds_id", "vth")


# ----------------------------------------------------------------------------
# Devices and corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    library: str
    polarity: int
    lengths: tuple


DEVICES = {
    "sg13_lv_nmos": Device("cornerMOSlv.lib", +1, (0.13, 0.5, 1, 2, 4)),
    "sg13_lv_pmos": Device("cornerMOSlv.lib", -1, (0.13, 0.5, 1, 2, 4)),
    "sg13_hv_nmos": Device("cornerMOShv.lib", +1, (0.45, 1, 2)),
}

CORNERS = {
    "tt":      ("mos_tt", 27),
    "ss_cold": ("mos_ss", -20),
    "ss_hot":  ("mos_ss", 85),
    "ff_hot":  ("mos_ff", 85),
}


def length_name(length_um):
    return f"{length_um:g}"


def table_path(folder, device, length_um, corner):
    return Path(folder) / f"{device}_l{length_name(length_um)}_{corner}.csv"


def default_folder():
    return Path(__file__).resolve().parents[1] / "build" / "sizing"


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(device, length_um, corner):
    spec = DEVICES[device]
    section, temperature = CORNERS[corner]
    kit = kit_folder()
    probe = f"@n.xm1.n{device}"
    outputs = " ".join(f"{probe}[{name}]"
                       for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"))

    # PMOS sources are turned round so that the sweep and its scale run
    # upward in |VGS|, which the table reader requires.
    if spec.polarity > 0:
        sources = (f"vd d 0 dc {VDS_V}\n"
                   "vg g 0 dc 0 ac 1\n")
    else:
        sources = (f"vd 0 d dc {VDS_V}\n"
                   "vg 0 g dc 0 ac 1\n")

    checks = "\n".join(
        f"alter vg dc = {vgs}\n"
        f"ac lin 1 {CHECK_FREQ:g} {CHECK_FREQ:g}\n"
        f"let cgate = abs(imag(i(vg))) / (2 * pi * {CHECK_FREQ:g})\n"
        f"echo gate_check {vgs} $&cgate"
        for vgs in CHECK_VGS_V)

    return f"""* gm/ID sweep {device} L={length_name(length_um)}u {corner}
.lib {kit}/models/{spec.library} {section}
.temp {temperature}
{sources}xm1 d g 0 0 {device} w={WIDTH_UM:g}u l={length_name(length_um)}u ng=1
.control
pre_osdi {kit}/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save {outputs} i(vg)
dc vg 0 {VGS_STOP_V} {VGS_STEP_V}
wrdata sweep.txt {outputs}
{checks}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def run_sweep(device, length_um, corner, folder):
    work = Path(folder) / "work" / f"{device}_l{length_name(length_um)}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.txt").unlink(missing_ok=True)
    table_path(folder, device, length_um, corner).unlink(missing_ok=True)
    (work / "sweep.cir").write_text(deck_text(device, length_um, corner))

    result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=work,
                            capture_output=True, text=True, timeout=DECK_TIMEOUT)
    log = result.stdout + result.stderr
    (work / "sweep.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise MeasurementError(f"{work}/sweep.log: ngspice failed")
    return convert(device, work / "sweep.txt", log,
                   table_path(folder, device, length_um, corner))


def convert(device, sweep_path, log, csv_path):
    probe = f"@n.xm1.n{device}"
    names = {name: f"{probe}[{name}]"
             for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")}
    data = read_table(sweep_path, required=list(names.values()))
    scale = next(iter(data))
    expected = round(VGS_STOP_V / VGS_STEP_V) + 1
    if len(data[scale]) != expected:
        raise MeasurementError(
            f"{sweep_path}: {len(data[scale])} sweep points, expected {expected}")

    vgs = data[scale]
    ids = data[names["ids"]]
    gm = data[names["gm"]]
    gds = data[names["gds"]]
    vth = data[names["vth"]]

    # The PSP operating-point cgg leaves out the overlap capacitances, so
    # they are added back to give the gate capacitance an AC test sees.
    cgate = data[names["cgg"]] + data[names["cgsol"]] + data[names["cgdol"]]

    for label, values in (("ids", ids), ("gm", gm), ("gds", gds), ("cgg", cgate)):
        if np.any(values <= 0):
            bad = vgs[np.argmax(values <= 0)]
            raise MeasurementError(f"{sweep_path}: {label} not positive at |VGS| = {bad:.3f} V")
    check_gate(sweep_path, log, vgs, cgate)

    table = np.column_stack((vgs,
                             ids / WIDTH_UM,
                             gm / ids,
                             gm / (2 * math.pi * cgate),
                             gds / ids,
                             np.abs(vth)))
    header = ",".join(COLUMNS)
    np.savetxt(csv_path, table, delimiter=",", header=header, comments="", fmt="%.6e")
    return csv_path


def check_gate(sweep_path, log, vgs, cgate):
    found = {}
    for line in log.splitlines():
        tokens = line.split()
        if tokens[:1] == ["gate_check"]:
            if len(tokens) != 3:
                raise MeasurementError(f"{sweep_path}: unparsed check line {line!r}")
            found[float(tokens[1])] = float(tokens[2])
    for point in CHECK_VGS_V:
        if point not in found:
            raise MeasurementError(f"{sweep_path}: no AC gate check at {point} V")
        table = float(np.interp(point, vgs, cgate))
        if abs(found[point] / table - 1) > CHECK_LIMIT:
            raise MeasurementError(
                f"{sweep_path}: gate capacitance {table:.4e} F at {point} V "
                f"differs from the AC value {found[point]:.4e} F")


def all_sweeps():
    return [(device, length_um, corner)
            for device, spec in DEVICES.items()
            for length_um in spec.lengths
            for corner in CORNERS]


def generate(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {pool.submit(run_sweep, *sweep, folder): sweep for sweep in all_sweeps()}
        for job, sweep in jobs.items():
            try:
                print(f"wrote {job.result()}")
            except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
                failures.append(f"{sweep}: {error}")
    if failures:
        raise MeasurementError("sweeps failed:\n" + "\n".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.gmid_tables")
    parser.add_argument("--out", default=default_folder(), type=Path)
    args = parser.parse_args(argv)
    try:
        generate(args.out)
    except MeasurementError as error:
        print(f"gmid_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
