# ============================================================================
# test_post.py  post scripts as the decks call them
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_loop import analytic_margin, two_pole
from test_sampling import (AMPLITUDE, EARLY, FREQUENCY, GAIN, LATE, PERIOD, PHASE,
                           STEP, VDD, sample_and_hold)

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run(module, folder, use_environment=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    arguments = [sys.executable, "-m", f"measurement.{module}"]
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        arguments.append(str(folder))
    result = subprocess.run(arguments, cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")


def write_params(path, params):
    path.write_text("".join(f"{key} {value}\n" for key, value in params.items()))


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

THD_PARAMS = {"amplitude_a": AMPLITUDE, "frequency_hz": FREQUENCY, "phase_rad": PHASE,
              "skip": 2, "count": 64, "early_s": EARLY, "late_s": LATE,
              "clock_threshold_v": VDD / 2, "tone_bin": 7}


@pytest.fixture
def thd_folder(tmp_path):
    t, clock, output = sample_and_hold(67, hd3_dbc=-50)
    write_table(tmp_path / "thd.txt", {"time": t, "vclk": clock, "vdiff": output})
    write_params(tmp_path / "thd_params.txt", THD_PARAMS)
    return tmp_path


@pytest.mark.parametrize("use_environment", [True, False])
def test_post_thd(thd_folder, use_environment):
    result, figures = run("post_thd", thd_folder, use_environment)
    assert result.returncode == 0, result.stderr
    assert figures["thd_dbc"] == pytest.approx(-50, abs=0.1)
    assert 0.30 < figures["sample_error_pct"] < 0.33


def test_post_thd_flags_swapped_output(thd_folder):
    data = np.loadtxt(thd_folder / "thd.txt", skiprows=1)
    write_table(thd_folder / "thd.txt", {"time": data[:, 0], "vclk": data[:, 1],
                                         "vdiff": -data[:, 2]})
    result, _ = run("post_thd", thd_folder)
    assert result.returncode == 1
    assert "sign is swapped" in result.stderr


def test_post_thd_flags_incoherent_record(thd_folder):
    write_params(thd_folder / "thd_params.txt", {**THD_PARAMS, "tone_bin": 6})
    result, _ = run("post_thd", thd_folder)
    assert result.returncode == 1
    assert "not coherent" in result.stderr


@pytest.mark.parametrize("name", ["thd.txt", "thd_params.txt"])
def test_post_thd_missing_file(thd_folder, name):
    (thd_folder / name).unlink()
    result, _ = run("post_thd", thd_folder)
    assert result.returncode == 1
    assert name in result.stderr and "not found" in result.stderr


@pytest.mark.parametrize("name, text", [
    ("thd.txt", "time vclk vdiff\n0 0 0\n1e-9 0 x\n"),
    ("thd_params.txt", "amplitude_a 40e-6 extra\n"),
    ("thd_params.txt", "amplitude_a forty\n"),
    ("thd_params.txt", "amplitude_a 40e-6\n"),
    ("thd_params.txt", "".join(f"{k} {v}\n" for k, v in THD_PARAMS.items()).replace("count 64", "count 64.5")),
])
def test_post_thd_garbled_file(thd_folder, name, text):
    (thd_folder / name).write_text(text)
    result, _ = run("post_thd", thd_folder)
    assert result.returncode == 1
    assert name in result.stderr


def test_post_without_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measurement.post_thd"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

RIPPLE_Z_T  = 5e3
RIPPLE_PEAK = 1e-3


@pytest.fixture
def ripple_folder(tmp_path):
    t = np.arange(0, 45 * PERIOD + STEP / 2, STEP)
    _, clock, _ = sample_and_hold(45)
    phase = np.mod(t, PERIOD)
    sampled = np.where(phase >= PERIOD / 2, t - phase + PERIOD / 2, t)
    output = 0.02 + RIPPLE_PEAK * np.sin(2 * np.pi * 1e6 * sampled + 0.4)
    write_table(tmp_path / "ripple.txt", {"time": t, "vclk": clock, "vdiff": output})
    write_params(tmp_path / "ripple_params.txt", {
        "skip": 3, "count": 40, "late_s": LATE, "clock_threshold_v": VDD / 2, "tone_bin": 2,
        "step_v0": -0.1, "step_v1": 0.1, "step_i0": -20e-6, "step_i1": 20e-6})
    return tmp_path


def test_post_ripple(ripple_folder):
    result, figures = run("post_ripple", ripple_folder)
    assert result.returncode == 0, result.stderr
    assert figures["z_t_ohm"] == pytest.approx(RIPPLE_Z_T)
    assert figures["ripple_error_ua"] == pytest.approx(RIPPLE_PEAK / RIPPLE_Z_T * 1e6, rel=1e-4)


def test_post_ripple_rejects_inverted_steps(ripple_folder):
    text = (ripple_folder / "ripple_params.txt").read_text()
    (ripple_folder / "ripple_params.txt").write_text(text.replace("step_v0 -0.1", "step_v0 0.3"))
    result, _ = run("post_ripple", ripple_folder)
    assert result.returncode == 1
    assert "not positive" in result.stderr


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_post_loop_on_ngspice_tian_probe():
    result, figures = run("post_loop", CASES / "tian_two_pole")
    assert result.returncode == 0, result.stderr
    expected = analytic_margin(1000, 1e3, 5e6)
    assert figures["margin_track"] == pytest.approx(expected, abs=0.5)
    assert figures["margin_hold"] == pytest.approx(expected, abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


def tian_columns(name, gain):
    # probe at the input of an ideal amplifier: V1 = 1/(1+T), I1 = 0, V2 = 0, I2 = 1
    return {f"{name}_v1_re": (1 / (1 + gain)).real, f"{name}_v1_im": (1 / (1 + gain)).imag,
            f"{name}_i1_re": 0 * gain.real, f"{name}_i1_im": 0 * gain.real,
            f"{name}_v2_re": 0 * gain.real, f"{name}_v2_im": 0 * gain.real,
            f"{name}_i2_re": 1 + 0 * gain.real, f"{name}_i2_im": 0 * gain.real}


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_post_loop_reports_the_worst_case(tmp_path, order):
    freq = np.logspace(1, 9, 161)
    loops = {"wide": (1000, 1e3, 5e6), "narrow": (300, 1e4, 1e6)}
    columns = {"frequency": freq}
    for name in order:
        columns.update(tian_columns(name, two_pole(freq, *loops[name])))
    write_table(tmp_path / "loop.txt", columns)
    result, figures = run("post_loop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["margin_wide"] == pytest.approx(analytic_margin(*loops["wide"]), abs=0.5)
    assert figures["margin_narrow"] == pytest.approx(analytic_margin(*loops["narrow"]), abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(figures["margin_narrow"])


def test_post_loop_incomplete_case(tmp_path):
    freq = np.logspace(1, 9, 161)
    columns = {"frequency": freq, **tian_columns("track", two_pole(freq, 1000, 1e3, 5e6))}
    del columns["track_i2_im"]
    write_table(tmp_path / "loop.txt", columns)
    result, _ = run("post_loop", tmp_path)
    assert result.returncode == 1
    assert "track_i2_im" in result.stderr


def test_post_loop_missing_file(tmp_path):
    result, _ = run("post_loop", tmp_path)
    assert result.returncode == 1
    assert "loop.txt" in result.stderr
