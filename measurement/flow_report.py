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
# Area
# ----------------------------------------------------------------------------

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

def figures(work):
    work = Path(work)
    stage = Path(PLATFORM) / DESIGN / VARIANT
    timing = work / "timing"

    violations = route_violations(work / "reports" / stage / "5_route_drc.rpt",
                                  work / "logs" / stage / "5_2_route.log")

    slacks = {corner: worst_slacks(timing / f"timing_{corner}.rpt") for corner in CORNERS}
    _, setup = worst({corner: slacks[corner]["setup"] for corner in CORNERS})
    _, hold = worst({corner: slacks[corner]["hold"] for corner in CORNERS})

    areas = block_areas(timing / "area_fast.rpt")

    values = [("route_violations", violations),
              ("setup_slack_ns", setup),
              ("hold_slack_ns", hold)]
    for corner in CORNERS:
        values.append((f"setup_slack_{corner}_ns", slacks[corner]["setup"]))
    for corner in CORNERS:
        values.append((f"hold_slack_{corner}_ns", slacks[corner]["hold"]))
    values += [("core_area_um2", areas["core"]),
               ("cell_area_um2", areas["cells"]),
               ("die_area_um2", areas["die"])]
    return values


def main(argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measurement.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except MeasurementError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
