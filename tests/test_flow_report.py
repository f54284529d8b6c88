# ============================================================================
# test_flow_report.py  routed sequencer figures from the flow's reports
# ============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measurement import MeasurementError
from measurement.flow_report import block_areas, figures, route_violations, worst, worst_slacks

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases" / "flow"
STAGE   = Path("ihp-sg13g2") / "wakeup_sequencer" / "base"


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def work_folder(tmp_path):
    work = tmp_path / "work"
    (work / "reports" / STAGE).mkdir(parents=True)
    (work / "logs" / STAGE).mkdir(parents=True)
    (work / "timing").mkdir()
    shutil.copy(CASES / "route_drc_clean.rpt", work / "reports" / STAGE / "5_route_drc.rpt")
    shutil.copy(CASES / "route_clean.log", work / "logs" / STAGE / "5_2_route.log")
    for name in ("timing_slow.rpt", "timing_fast.rpt", "area_fast.rpt"):
        shutil.copy(CASES / name, work / "timing" / name)
    return work


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_clean_route_has_no_violations():
    assert route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


def test_violations_counted_from_report():
    count = route_violations(CASES / "route_drc_violations.rpt", CASES / "route_violations.log")
    assert count == 18


def test_report_and_log_that_disagree_raise():
    with pytest.raises(MeasurementError, match="ends with 0"):
        route_violations(CASES / "route_drc_violations.rpt", CASES / "route_clean.log")


def test_missing_route_report_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


def test_garbled_route_report_raises(tmp_path):
    report = tmp_path / "garbled.rpt"
    report.write_text((CASES / "route_drc_violations.rpt").read_text() + "Segmentation fault\n")
    with pytest.raises(MeasurementError, match="unexpected line"):
        route_violations(report, CASES / "route_violations.log")


def test_truncated_route_report_raises(tmp_path):
    report = tmp_path / "truncated.rpt"
    lines = (CASES / "route_drc_violations.rpt").read_text().splitlines()
    report.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="no bbox"):
        route_violations(report, CASES / "route_violations.log")


def test_route_log_without_count_raises(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(MeasurementError, match="no violation count"):
        route_violations(CASES / "route_drc_clean.rpt", log)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_worst_slacks_known_answer():
    assert worst_slacks(CASES / "timing_slow.rpt") == {"setup": 23.3361, "hold": 0.3561}
    assert worst_slacks(CASES / "timing_fast.rpt") == {"setup": 24.1661, "hold": 0.1208}


def test_negative_slack_stays_negative(tmp_path):
    report = edited(tmp_path, "timing_fast.rpt", "worst slack min 0.1208", "worst slack min -0.0420")
    assert worst_slacks(report)["hold"] == -0.0420


def test_worst_pick_in_both_orders():
    assert worst({"slow": 0.3561, "fast": 0.1208}) == ("fast", 0.1208)
    assert worst({"slow": 0.1208, "fast": 0.3561}) == ("slow", 0.1208)
    assert worst({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)
    assert worst({"slow": 0.1, "fast": -0.2}) == ("fast", -0.2)


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError):
        worst({})


@pytest.mark.parametrize("line", ["worst slack max 1e+30", "worst slack max INF",
                                  "worst slack max nan"])
def test_unconstrained_or_unreadable_slack_raises(tmp_path, line):
    report = edited(tmp_path, "timing_slow.rpt", "worst slack max 23.3361", line)
    with pytest.raises(MeasurementError):
        worst_slacks(report)


def test_missing_slack_line_raises(tmp_path):
    report = edited(tmp_path, "timing_slow.rpt", "worst slack min 0.3561", "")
    with pytest.raises(MeasurementError, match="no worst min slack"):
        worst_slacks(report)


def test_repeated_slack_line_raises(tmp_path):
    report = edited(tmp_path, "timing_slow.rpt", "worst slack min 0.3561",
                    "worst slack min 0.3561\nworst slack min 0.2000")
    with pytest.raises(MeasurementError, match="2 times"):
        worst_slacks(report)


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def test_block_areas_known_answer():
    areas = block_areas(CASES / "area_fast.rpt")
    assert areas["die"] == pytest.approx(96.0 * 98.28)
    assert areas["core"] == pytest.approx(60.48 * 60.48)
    assert areas["cells"] == pytest.approx(1157.5872)


def test_empty_core_box_raises(tmp_path):
    report = edited(tmp_path, "area_fast.rpt", "core  17.760 18.900 78.240 79.380",
                    "core  78.240 18.900 17.760 79.380")
    with pytest.raises(MeasurementError, match="core box is empty"):
        block_areas(report)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_take_the_worst_corner_of_each_check(tmp_path):
    values = dict(figures(work_folder(tmp_path)))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == 23.3361
    assert values["hold_slack_ns"] == 0.1208
    assert values["setup_slack_fast_ns"] == 24.1661
    assert values["hold_slack_slow_ns"] == 0.3561
    assert values["core_area_um2"] == pytest.approx(3657.83, abs=0.01)


def test_command_prints_only_figures(tmp_path):
    work = work_folder(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measurement.flow_report", str(work)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 10
    assert all(re.fullmatch(r"\w+ = [-+]?[\d.]+(e[-+]\d+)?", line) for line in lines)
    assert "hold_slack_ns = 0.1208" in lines


def test_command_fails_on_a_missing_report(tmp_path):
    work = work_folder(tmp_path)
    (work / "timing" / "area_fast.rpt").unlink()
    result = subprocess.run([sys.executable, "-m", "measurement.flow_report", str(work)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "area_fast.rpt: report not found" in result.stderr
