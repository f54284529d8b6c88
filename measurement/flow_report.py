# ============================================================================
# flow_report.py  figures of the routed wake-up sequencer
# ============================================================================

import math
import re
import sys
from pathlib import Path

from . import MeasurementError
from .script import smallest

CORNERS   = ("slow", "fast")
PLATFORM  = "ihp-sg13g2"
DESIGN    = "wakeup_sequencer"
VARIANT   = "base"
CLOCK     = "clk"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA reports an unconstrained slack as a huge number, never as a real one.
LARGEST_SLACK_NS = 1e6


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: report not found")
    return path.read_text()


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}: {what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {what} is not finite")
    return value


def single_match(pattern, text, path, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if not matches:
        raise MeasurementError(f"{path}: no {what}")
    if len(matches) > 1:
        raise MeasurementError(f"{path}: {what} given {len(matches)} times")
    return matches[0]


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(report, log):
    """Violations in the detailed router's report, checked against its log."""
    count = 0
    entry_closed = True
    for line_number, line in enumerate(read_text(report).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not entry_closed:
                raise MeasurementError(f"{report}:{line_number}: violation before has no bbox")
            count += 1
            entry_closed = False
        elif line[0] in " \t" and count:
            if line.strip().startswith("bbox = "):
                entry_closed = True
        else:
            raise MeasurementError(f"{report}:{line_number}: unexpected line {line!r}")
    if not entry_closed:
        raise MeasurementError(f"{report}: last violation has no bbox")

    totals = re.findall(rf"DRT-0199\]\s+Number of violations = ({NUMBER})\.?\s*$",
                        read_text(log), flags=re.MULTILINE)
    if not totals:
        raise MeasurementError(f"{log}: no violation count from the detailed router")
    final = number(totals[-1], log, "violation count")
    if final != count:
        raise MeasurementError(
            f"{report} lists {count} violations but {log} ends with {final:g}")
    return count


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def worst_slacks(report):
    """Worst setup (max) and hold (min) slack of one corner's report, in ns."""
    text = read_text(report)
    slacks = {}
    for name, kind in (("setup", "max"), ("hold", "min")):
        value = number(single_match(rf"^worst slack {kind} (\S+)\s*$", text, report,
                                    f"worst {kind} slack"), report, f"worst {kind} slack")
        if abs(value) >= LARGEST_SLACK_NS:
            raise MeasurementError(f"{report}: worst {kind} slack {value:g} means no timed path")
        slacks[name] = value
    return slacks


def worst(values):
    """Corner and value of the smallest slack."""
    return smallest(values, "slack at corner")


# ----------------------------------------------------------------------------
# Power and area
# ----------------------------------------------------------------------------

def power_totals(report):
    """Internal, switching, leakage and total power in W, from a VCD-annotated report."""
    text = read_text(report)
    annotated = number(single_match(r"^vcd\s+(\S+)\s*$", text, report, "VCD annotation count"),
                       report, "VCD annotation count")
    missing = number(single_match(r"^unannotated\s+(\S+)\s*$", text, report,
                                  "unannotated pin count"), report, "unannotated pin count")
    if annotated <= 0 or missing != 0:
        raise MeasurementError(
            f"{report}: {annotated:g} pins annotated from the VCD and {missing:g} not")
    if not re.search(r"^\s+Power\s.*\(Watts\)\s*$", text, flags=re.MULTILINE):
        raise MeasurementError(f"{report}: power table is not in watts")

    row = single_match(rf"^Total((?:\s+{NUMBER}){{4}})\s+{NUMBER}%\s*$", text, report,
                       "total power row")
    internal, switching, leakage, total = (number(field, report, "power") for field in row.split())
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasurementError(f"{report}: total power row does not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def net_capacitance(report, net):
    """Largest total capacitance of a net in report_net, in pF."""
    text = read_text(report)
    block = single_match(rf"^Net {re.escape(net)}\n((?: .*\n)+)", text, report, f"net {net}")
    low, _, high = single_match(rf"^ Total capacitance: ({NUMBER})(-({NUMBER}))?\s*$",
                                block, report, f"total capacitance of {net}")
    return max(number(low, report, "capacitance"), number(high or low, report, "capacitance"))


def clock_period(report, clock):
    """Period of a clock in report_clock_properties, in ns."""
    text = read_text(report)
    period = number(single_match(rf"^{re.escape(clock)}\s+(\S+)\s+{NUMBER}\s+{NUMBER}\s*$",
                                 text, report, f"period of {clock}"), report, "clock period")
    if period <= 0:
        raise MeasurementError(f"{report}: period of {clock} is {period:g}")
    return period


def nominal_voltage(liberty):
    """Supply voltage of a Liberty library, in V."""
    text = read_text(liberty)
    match = re.search(rf"^\s*nom_voltage\s*:\s*({NUMBER})\s*;", text, flags=re.MULTILINE)
    if not match:
        raise MeasurementError(f"{liberty}: no nom_voltage")
    voltage = number(match.group(1), liberty, "nom_voltage")
    if voltage <= 0:
        raise MeasurementError(f"{liberty}: nom_voltage is {voltage:g}")
    return voltage


def block_areas(report):
    """Die, core and cell areas of the routed block, in um2."""
    text = read_text(report)
    areas = {}
    for name in ("die", "core"):
        box = single_match(rf"^{name}((?:\s+{NUMBER}){{4}})\s*$", text, report, f"{name} box")
        left, bottom, right, top = (number(field, report, f"{name} box") for field in box.split())
        if right <= left or top <= bottom:
            raise MeasurementError(f"{report}: {name} box is empty")
        areas[name] = (right - left) * (top - bottom)
    count, cells = single_match(rf"^cells\s+(\d+)\s+({NUMBER})\s*$", text, report, "cell area")
    areas["cells"] = number(cells, report, "cell area")
    if int(count) == 0 or not 0 < areas["cells"] <= areas["core"]:
        raise MeasurementError(f"{report}: {count} cells of {areas['cells']:g} um2 in the core")
    return areas


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(work, fast_liberty):
    work = Path(work)
    stage = Path(PLATFORM) / DESIGN / VARIANT
    timing = work / "timing"

    violations = route_violations(work / "reports" / stage / "5_route_drc.rpt",
                                  work / "logs" / stage / "5_2_route.log")

    slacks = {corner: worst_slacks(timing / f"timing_{corner}.rpt") for corner in CORNERS}
    _, setup = worst({corner: slacks[corner]["setup"] for corner in CORNERS})
    _, hold = worst({corner: slacks[corner]["hold"] for corner in CORNERS})

    areas = block_areas(timing / "area_fast.rpt")

    power_report = timing / "power_fast.rpt"
    power = power_totals(power_report)
    voltage = nominal_voltage(fast_liberty)
    clock_load = net_capacitance(power_report, CLOCK)
    period = clock_period(power_report, CLOCK)

    values = [("route_violations", violations),
              ("setup_slack_ns", setup),
              ("hold_slack_ns", hold)]
    for corner in CORNERS:
        values.append((f"setup_slack_{corner}_ns", slacks[corner]["setup"]))
    for corner in CORNERS:
        values.append((f"hold_slack_{corner}_ns", slacks[corner]["hold"]))
    values += [("core_area_um2", areas["core"]),
               ("cell_area_um2", areas["cells"]),
               ("die_area_um2", areas["die"]),
               ("powerdown_dvdd_ua", power["total"] / voltage * 1e6),
               ("powerdown_leakage_ua", power["leakage"] / voltage * 1e6),
               ("powerdown_dynamic_ua", (power["internal"] + power["switching"]) / voltage * 1e6),
               ("powerdown_clock_input_ua", clock_load * 1e-12 * voltage / (period * 1e-9) * 1e6)]
    return values


def main(argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m measurement.flow_report WORK_FOLDER FAST_LIBERTY", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2])
    except MeasurementError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
