# ============================================================================
# test_noise.py  noise estimates and the noise post script
# ============================================================================

import math

import pytest

from measurement import MeasurementError
from measurement.noise import (hold_capacitor_power, hold_node_power, input_noise_ua,
                               sampled_noise_ua)
from test_post import run, write_params

BOLTZMANN = 1.380649e-23
KT_27C    = BOLTZMANN * 300.15


# ----------------------------------------------------------------------------
# Hold-capacitor term
# ----------------------------------------------------------------------------

def test_kt_over_c_term_alone():
    value = input_noise_ua(0.0, 1e-3, 1e-12, 1e-12, 27.0)
    assert value == pytest.approx(1e-3 * math.sqrt(KT_27C / 1e-12 / 2) * 1e6)
    assert value == pytest.approx(0.04552, abs=1e-5)


def test_kt_over_c_sides_in_either_order():
    expected = 1e-6 * KT_27C * (1 / 1e-12 + 1 / 2e-12) / 4
    assert hold_capacitor_power(1e-3, 1e-12, 2e-12, 27.0) == pytest.approx(expected)
    assert hold_capacitor_power(1e-3, 2e-12, 1e-12, 27.0) == pytest.approx(expected)


def test_kt_over_c_halves_with_twice_the_capacitance():
    small = hold_capacitor_power(1e-3, 1e-12, 1e-12, 27.0)
    large = hold_capacitor_power(1e-3, 2e-12, 2e-12, 27.0)
    assert small / large == pytest.approx(2.0)


def test_terms_add_in_power():
    value = input_noise_ua(0.05e-6, 1e-3, 1e-12, 1e-12, 27.0)
    assert value == pytest.approx(math.hypot(0.05, 0.045519), abs=1e-5)


def test_noise_grows_with_temperature():
    hot = input_noise_ua(0.0, 1e-3, 1e-12, 1e-12, 85.0)
    cold = input_noise_ua(0.0, 1e-3, 1e-12, 1e-12, -20.0)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 253.15))


@pytest.mark.parametrize("gm2, c_p, c_n", [
    (1e-3, 0.0, 1e-12), (1e-3, 1e-12, 0.0), (1e-3, -1e-12, 1e-12), (1e-3, 1e-12, -1e-12),
    (0.0, 1e-12, 1e-12), (-1e-3, 1e-12, 1e-12), (math.nan, 1e-12, 1e-12),
])
def test_noise_rejects_non_positive_inputs(gm2, c_p, c_n):
    with pytest.raises(MeasurementError):
        input_noise_ua(1e-8, gm2, c_p, c_n, 27.0)


@pytest.mark.parametrize("inoise", [-1e-8, math.nan, math.inf])
def test_noise_rejects_invalid_rms(inoise):
    with pytest.raises(MeasurementError):
        input_noise_ua(inoise, 1e-3, 1e-12, 1e-12, 27.0)


def test_noise_rejects_temperature_below_absolute_zero():
    with pytest.raises(MeasurementError, match="absolute zero"):
        input_noise_ua(0.0, 1e-3, 1e-12, 1e-12, -300.0)


# ----------------------------------------------------------------------------
# Hold-node term and the sampled estimate
# ----------------------------------------------------------------------------

def test_hold_node_term_is_half_the_difference():
    # 100 uV differential through 2 mS is 0.2 uA of side current, 0.1 uA of i
    assert math.sqrt(hold_node_power(2e-3, 100e-6)) == pytest.approx(0.1e-6)


def test_sampled_estimate_adds_three_terms():
    hold_cap = hold_capacitor_power(1e-3, 0.9e-12, 0.9e-12, 85.0)
    expected = math.sqrt(40e-9 ** 2 + (1e-3 * 120e-6 / 2) ** 2 + hold_cap) * 1e6
    value = sampled_noise_ua(40e-9, 1e-3, 120e-6, 0.9e-12, 0.9e-12, 85.0)
    assert value == pytest.approx(expected)
    # 40 nA, 60 nA and 52.4 nA of kT/C at 0.9 pF and 85 C
    assert value == pytest.approx(0.0891, abs=2e-4)


def test_sampled_estimate_reduces_to_the_row():
    row = input_noise_ua(40e-9, 1e-3, 1e-12, 1e-12, 27.0)
    assert sampled_noise_ua(40e-9, 1e-3, 0.0, 1e-12, 1e-12, 27.0) == pytest.approx(row)


@pytest.mark.parametrize("hold_noise", [-1e-6, math.nan])
def test_sampled_estimate_rejects_invalid_hold_noise(hold_noise):
    with pytest.raises(MeasurementError):
        sampled_noise_ua(40e-9, 1e-3, hold_noise, 1e-12, 1e-12, 27.0)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

VALUES = {"inoise_a": 30e-9, "gm2_s": 1e-3, "hold_noise_v": 100e-6,
          "c_hold_p_f": 2e-12, "c_hold_n_f": 2e-12,
          "c_hold_best_p_f": 1.8e-12, "c_hold_best_n_f": 1.8e-12}


@pytest.fixture
def noise_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_params(tmp_path / "noise_values.txt", VALUES)
    return tmp_path


def test_post_noise_known_answer(noise_folder):
    result, figures = run("post_noise", noise_folder)
    assert result.returncode == 0, result.stderr
    run_cap = 1e-6 * KT_27C / 2e-12 / 2
    best_cap = 1e-6 * KT_27C / 1.8e-12 / 2
    hold_node = (1e-3 * 100e-6 / 2) ** 2
    assert figures["noise_ua"] == pytest.approx(math.sqrt(900e-18 + run_cap) * 1e6, rel=1e-4)
    assert figures["noise_sampled_ua"] == pytest.approx(
        math.sqrt(900e-18 + hold_node + best_cap) * 1e6, rel=1e-4)
    assert figures["noise_hold_node_ua"] == pytest.approx(0.05, rel=1e-4)
    assert figures["noise_band_ua"] == pytest.approx(0.03, rel=1e-4)


def test_post_noise_needs_a_temperature(noise_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    result, _ = run("post_noise", noise_folder)
    assert result.returncode == 1
    assert "SIGNOFF_TEMP" in result.stderr


def test_post_noise_garbled_temperature(noise_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    result, _ = run("post_noise", noise_folder)
    assert result.returncode == 1
    assert "SIGNOFF_TEMP" in result.stderr


def test_post_noise_missing_file(noise_folder):
    (noise_folder / "noise_values.txt").unlink()
    result, _ = run("post_noise", noise_folder)
    assert result.returncode == 1
    assert "not found" in result.stderr


@pytest.mark.parametrize("key", list(VALUES))
def test_post_noise_missing_key(noise_folder, key):
    write_params(noise_folder / "noise_values.txt",
                 {name: value for name, value in VALUES.items() if name != key})
    result, _ = run("post_noise", noise_folder)
    assert result.returncode == 1
    assert key in result.stderr


def test_post_noise_garbled_value(noise_folder):
    write_params(noise_folder / "noise_values.txt", {**VALUES, "hold_noise_v": "1e-4V"})
    result, _ = run("post_noise", noise_folder)
    assert result.returncode == 1
    assert "hold_noise_v" in result.stderr


@pytest.mark.parametrize("side", ["p", "n"])
def test_post_noise_rejects_best_case_above_the_run(noise_folder, side):
    write_params(noise_folder / "noise_values.txt", {**VALUES, f"c_hold_best_{side}_f": 2.2e-12})
    result, _ = run("post_noise", noise_folder)
    assert result.returncode == 1
    assert f"side {side}" in result.stderr
