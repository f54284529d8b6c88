# ============================================================================
# test_model_records.py  transistor row beside the model records
# ============================================================================

import pytest

from measurement import MeasurementError
from measurement.model_records import run_description, transistor_row, transistor_run, with_transistor
from test_post import THD_PARAMS, write_params, write_table
from test_sampling import AMPLITUDE, FREQUENCY, sample_and_hold

MODEL_THD = -51.0


def model_rows():
    return [{"record": "frequency", "frequency_hz": bin_index * FREQUENCY / 7, "amplitude_ua": 40.0,
             "samples": 64, "tone_bin": bin_index, "limit_dbc": -46.0, "thd_dbc": MODEL_THD,
             "sfdr_db": 51.0, "status": "met"}
            for bin_index in (5, 7, 9)]


def signoff_folder(root, corner="tt", params=THD_PARAMS):
    run = root / "spec" / "thd" / corner
    run.mkdir(parents=True)
    t, clock, output = sample_and_hold(67, hd3_dbc=-50)
    write_table(run / "thd.txt", {"time": t, "vclk": clock, "vdiff": output})
    write_params(run / "thd_params.txt", params)
    (run / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.end\n")
    (run / "cells.spice").write_text("* The cells of bench thd\n* sampled_mirror, extracted by Magic\n")
    return root


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_transistor_row_beside_its_model_row(tmp_path):
    rows, source = with_transistor(model_rows(), signoff_folder(tmp_path))
    assert [row["tone_bin"] for row in rows] == [5, 7, 7, 9]
    row = rows[2]
    assert row["record"] == "transistor" and row["status"] == "met"
    assert row["frequency_hz"] == pytest.approx(FREQUENCY)
    assert row["thd_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert row["model_minus_transistor_db"] == pytest.approx(MODEL_THD + 50.0, abs=0.1)
    assert source.endswith("run at tt, 1.2 V, 27 C, sampled_mirror, extracted by Magic")


def test_description_without_extracted_cells(tmp_path):
    run = transistor_run(signoff_folder(tmp_path))
    (run / "cells.spice").unlink()
    assert run_description(run) == "run at tt, 1.2 V, 27 C, no cell extracted"


# ----------------------------------------------------------------------------
# Garbled runs
# ----------------------------------------------------------------------------

def test_two_thd_runs_raise(tmp_path):
    signoff_folder(tmp_path)
    signoff_folder(tmp_path, corner="ss_cold")
    with pytest.raises(MeasurementError, match="2 thd runs"):
        transistor_run(tmp_path)


def test_run_without_model_row_raises(tmp_path):
    run = transistor_run(signoff_folder(tmp_path))
    rows = [row for row in model_rows() if row["tone_bin"] != 7]
    with pytest.raises(MeasurementError, match="no model frequency record at bin 7"):
        transistor_row(run, rows)


def test_run_at_another_amplitude_raises(tmp_path):
    run = transistor_run(signoff_folder(tmp_path, params={**THD_PARAMS, "amplitude_a": AMPLITUDE / 2}))
    with pytest.raises(MeasurementError, match="differs from the model record"):
        transistor_row(run, model_rows())


def test_garbled_run_gives_a_failed_row(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "thd" / "tt" / "thd_params.txt").write_text("amplitude_a forty\n")
    rows, source = with_transistor(model_rows(), folder)
    assert len(rows) == 4 and rows[-1]["status"].startswith("failed")
    assert source.endswith("failed")
