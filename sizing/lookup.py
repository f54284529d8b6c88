# ============================================================================
# lookup.py  width and bias from the gm/ID tables
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measurement import MeasurementError

from .gmid_tables import COLUMNS, CORNERS, DEVICES, VDS_V, default_folder, length_name, table_path

SUMMARY_GMID = (8, 12, 16)
SUMMARY_ID_A = 100e-6


@dataclass
class OperatingPoint:
    vgs: float
    width_um: float
    ft_hz: float
    gds_id: float
    vth: float


# ----------------------------------------------------------------------------
# Table access
# ----------------------------------------------------------------------------

def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(
            f"{path}: no table; run 'python3 -m sizing.gmid_tables' first")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}")
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise MeasurementError(f"{path}: table has shape {data.shape}")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def operating_point(table, gm_id, drain_current):
    if drain_current <= 0:
        raise MeasurementError("drain current must be positive")
    ratio = table["gm_id"]

    # Only the branch above the gm/ID peak is used. Below it the ratio rises
    # with VGS, and the same gm/ID would have a second, weaker answer.
    peak = int(np.argmax(ratio))
    if gm_id > ratio[peak]:
        raise MeasurementError(f"gm/ID {gm_id} exceeds the peak {ratio[peak]:.2f} /V")
    below = np.nonzero(ratio[peak:] <= gm_id)[0]
    if not below.size:
        raise MeasurementError(f"gm/ID {gm_id} is not reached within the sweep")
    upper = peak + int(below[0])
    if upper == peak:
        return _point(table, upper, upper, 0.0, drain_current)
    lower = upper - 1
    fraction = (ratio[lower] - gm_id) / (ratio[lower] - ratio[upper])
    return _point(table, lower, upper, fraction, drain_current)


def _point(table, lower, upper, fraction, drain_current):
    def linear(name):
        return table[name][lower] + fraction * (table[name][upper] - table[name][lower])

    def logarithmic(name):
        low, high = np.log(table[name][lower]), np.log(table[name][upper])
        return float(np.exp(low + fraction * (high - low)))

    return OperatingPoint(vgs=float(linear("vgs")),
                          width_um=drain_current / logarithmic("id_per_um"),
                          ft_hz=logarithmic("ft_hz"),
                          gds_id=logarithmic("gds_id"),
                          vth=float(linear("vth")))


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(folder, corners=None):
    chosen = corners or list(CORNERS)
    head = f"{'device':<14}{'L um':>6}  {'corner':<8}"
    for target in SUMMARY_GMID:
        head += f"{f'VGS@{target}':>9}{f'W@{target}':>9}"
    lines = [f"W in um for {SUMMARY_ID_A * 1e6:g} uA, |VDS| = {VDS_V} V, VGS in V", head]
    for device, spec in DEVICES.items():
        for length_um in spec.lengths:
            for corner in chosen:
                table = load_table(table_path(folder, device, length_um, corner))
                row = f"{device:<14}{length_name(length_um):>6}  {corner:<8}"
                for target in SUMMARY_GMID:
                    try:
                        point = operating_point(table, target, SUMMARY_ID_A)
                        row += f"{point.vgs:>9.3f}{point.width_um:>9.2f}"
                    except MeasurementError:
                        row += f"{'-':>9}{'-':>9}"
                lines.append(row)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.lookup")
    parser.add_argument("--summary", action="store_true",
                        help="print VGS and W per 100 uA at every device, length and corner")
    parser.add_argument("--device", choices=list(DEVICES))
    parser.add_argument("--l", type=float, help="length in um")
    parser.add_argument("--corner", choices=list(CORNERS),
                        help="corner of a lookup (default tt), or the one corner of the summary")
    parser.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    parser.add_argument("--id", type=float, help="drain current in A")
    parser.add_argument("--tables", default=default_folder(), type=Path)
    args = parser.parse_args(argv)
    if args.summary:
        try:
            print(summary(args.tables, [args.corner] if args.corner else None))
        except MeasurementError as error:
            print(f"lookup: {error}", file=sys.stderr)
            return 1
        return 0
    if None in (args.device, args.l, args.gm_id, args.id):
        parser.error("a lookup needs --device, --l, --gm-id and --id")
    try:
        if args.l not in DEVICES[args.device].lengths:
            raise MeasurementError(
                f"no table for L = {args.l} um; lengths are {DEVICES[args.device].lengths}")
        table = load_table(table_path(args.tables, args.device, args.l, args.corner or "tt"))
        point = operating_point(table, args.gm_id, args.id)
    except MeasurementError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1
    print(f"w_um     = {point.width_um:.4g}")
    print(f"vgs_v    = {point.vgs:.4f}")
    print(f"vth_v    = {point.vth:.4f}")
    print(f"ft_hz    = {point.ft_hz:.4g}")
    print(f"gds_id   = {point.gds_id:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
