# ============================================================================
# test_sizing.py  gm/ID tables, sweep parsing and lookup
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurement import MeasurementError
from sizing import gmid_tables, lookup
from sizing.gmid_tables import COLUMNS, convert, deck_text, kit_folder, run_sweep, table_path
from sizing.lookup import load_table, operating_point

ROOT = Path(__file__).resolve().parents[1]


def synthetic_table(path):
    vgs = np.arange(0, 1.2001, 0.005)
    gm_id = np.where(vgs < 0.2, 25 + 25 * vgs, 30 - 20 * (vgs - 0.2))
    id_per_um = 1e-6 * np.exp(5 * vgs)
    rows = np.column_stack((vgs, id_per_um, gm_id, 1e9 * (1 + vgs), 0.1 + vgs, 0.3 + 0 * vgs))
    np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.9e")
    return path


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def test_operating_point_on_the_falling_branch(tmp_path):
    table = load_table(synthetic_table(tmp_path / "t.csv"))
    point = operating_point(table, 20.0, 100e-6)
    assert point.vgs == pytest.approx(0.7, abs=1e-9)
    assert point.width_um == pytest.approx(100e-6 / (1e-6 * np.exp(3.5)), rel=1e-3)
    assert point.ft_hz == pytest.approx(1.7e9, rel=1e-3)
    assert point.gds_id == pytest.approx(0.8, rel=1e-3)


def test_width_scales_with_current(tmp_path):
    table = load_table(synthetic_table(tmp_path / "t.csv"))
    small = operating_point(table, 12.0, 50e-6)
    large = operating_point(table, 12.0, 100e-6)
    assert large.width_um == pytest.approx(2 * small.width_um)
    assert large.vgs == pytest.approx(small.vgs)


def test_gm_id_above_peak_raises(tmp_path):
    table = load_table(synthetic_table(tmp_path / "t.csv"))
    with pytest.raises(MeasurementError, match="peak"):
        operating_point(table, 31.0, 100e-6)


def test_lookup_command(tmp_path):
    synthetic_table(table_path(tmp_path, "sg13_lv_nmos", 2, "tt"))
    result = subprocess.run(
        [sys.executable, "-m", "sizing.lookup", "--device", "sg13_lv_nmos", "--l", "2",
         "--corner", "tt", "--gm-id", "20", "--id", "100e-6", "--tables", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "vgs_v    = 0.7000" in result.stdout


@pytest.mark.parametrize("text", ["", "vgs,id\n0,1\n", "vgs,id_per_um,gm_id,ft_hz,gds_id,vth\n0,1,2\n"])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        load_table(path)


def test_summary_without_tables_fails(tmp_path, capsys):
    assert lookup.main(["--summary", "--tables", str(tmp_path)]) == 1
    assert "no table" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Deck and sweep parsing
# ----------------------------------------------------------------------------

def test_deck_runs_one_thread_without_klu():
    text = deck_text("sg13_lv_nmos", 0.13, "ss_cold")
    assert "set num_threads=1" in text
    assert "klu" not in text.lower()
    assert "mos_ss" in text and ".temp -20" in text
    assert "l=0.13u" in text


def test_pmos_deck_turns_sources_round():
    text = deck_text("sg13_lv_pmos", 1, "tt")
    assert "vd 0 d dc 0.4" in text
    assert "vg 0 g dc 0 ac 1" in text


@pytest.mark.parametrize("text", [
    "v-sweep a\n0 1\n0.005 2\n",
    "v-sweep @n.xm1.nsg13_lv_nmos[ids]\n0 1\n0.005 x\n",
])
def test_unparsable_sweep_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        convert("sg13_lv_nmos", path, "", tmp_path / "out.csv")


def test_sweep_with_missing_points_raises(tmp_path):
    names = [f"@n.xm1.nsg13_lv_nmos[{name}]"
             for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")]
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep " + " ".join(names) + "\n"
                    + "0 1e-9 3e-8 1e-9 1e-14 1e-15 1e-15 0.3\n"
                    + "0.005 1.1e-9 3.3e-8 1e-9 1e-14 1e-15 1e-15 0.3\n")
    with pytest.raises(MeasurementError, match="sweep points"):
        convert("sg13_lv_nmos", path, "", tmp_path / "out.csv")


@pytest.mark.skipif(shutil.which("ngspice") is None or not (kit_folder() / "osdi").is_dir(),
                    reason="ngspice or the ihp-sg13g2 kit is not installed")
def test_real_sweep(tmp_path):
    table = load_table(run_sweep("sg13_lv_nmos", 1, "tt", tmp_path))
    assert len(table["vgs"]) == 241
    assert 25 < table["gm_id"].max() < 40
    point = operating_point(table, 12, 100e-6)
    assert 0.2 < point.vgs < 0.6
    assert 1e8 < point.ft_hz < 1e10
