# ============================================================================
# test_decks.py  decks of command benches and the power-down sum
# ============================================================================

from pathlib import Path

import pytest

from measurement import MeasurementError
from measurement.decks import figures, prepare_deck
from measurement.powerdown_bench import combine

CASES = Path(__file__).resolve().parent / "cases" / "decks"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_blocks_become_header_and_netlist_once(tmp_path):
    deck = prepare_deck(CASES / "deck.sp", tmp_path / "run", "/corner/header.spice", "/corner/cells.spice")
    lines = [line for line in deck.read_text().splitlines() if not line.startswith("*")]
    assert lines[1:6] == [".include /corner/header.spice",
                          ".include /corner/cells.spice",
                          f".include {CASES / 'top.spice'}",
                          f".include {CASES / 'fixture.spice'}",
                          "xtop a 0 top"]


def test_deck_without_blocks_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text(f"bare deck\n.include {CASES / 'fixture.spice'}\n.end\n")
    with pytest.raises(MeasurementError, match="not included exactly once"):
        prepare_deck(deck, tmp_path / "run", "/h.spice", "/n.spice")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include nothing_here.spice\n.end\n")
    with pytest.raises(MeasurementError, match="nothing_here.spice not found"):
        prepare_deck(deck, tmp_path / "run", "/h.spice", "/n.spice")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_echoed_figures_are_read_and_measure_lines_are_not():
    values = figures(CASES / "powerdown.log", ("idd_ua", "bias_on_ns"))
    assert values == {"idd_ua": 0.2374, "bias_on_ns": 210.4}


def test_empty_echo_of_a_failed_measure_fails():
    with pytest.raises(MeasurementError, match="missing keys \\['idd_ua'\\]"):
        figures(CASES / "powerdown_cells.log", ("idd_dvdd_ua", "idd_ua"))


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="missing keys \\['supply_current'\\]"):
        figures(CASES / "powerdown.log", ("idd_ua", "supply_current"))


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "twice.log"
    log.write_text("idd_ua = 0.2\nidd_ua = 0.3\n")
    with pytest.raises(MeasurementError, match="key idd_ua given twice"):
        figures(log, ("idd_ua",))


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text("idd_ua = 0.2u\n")
    with pytest.raises(MeasurementError, match="not a number"):
        figures(log, ("idd_ua",))


def test_nan_figure_fails(tmp_path):
    log = tmp_path / "nan.log"
    log.write_text("idd_ua = nan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        figures(log, ("idd_ua",))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        figures(tmp_path / "none.log", ("idd_ua",))


# ----------------------------------------------------------------------------
# Power-down sum
# ----------------------------------------------------------------------------

def test_total_adds_both_supplies():
    values = combine({"idd_ua": 0.2374, "bias_on_ns": 210.4}, {"idd_dvdd_ua": 0.957})
    assert values["idd_total_ua"] == pytest.approx(1.1944)
    assert values["idd_ua"] == 0.2374 and values["idd_dvdd_ua"] == 0.957


def test_total_keeps_the_sign_of_a_supply_that_returns_current():
    values = combine({"idd_ua": 0.2}, {"idd_dvdd_ua": -0.05})
    assert values["idd_total_ua"] == pytest.approx(0.15)
