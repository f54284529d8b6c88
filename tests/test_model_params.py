# ============================================================================
# test_model_params.py  fits and readings behind the real-number model
# ============================================================================

import math

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.model_bench import agreement_db
from measurement.model_params import (Parameter, copy_transfer, evaluate_law, gate_capacitance,
                                      gate_law, node_capacitance, output_lag, quadratic_through,
                                      switch_time_constant, write_defaults, write_overrides)

CENTER = 0.32
LAW    = [1.46e-3, 4.3e-3, -2e-3, 0.0, 0.0]


# ----------------------------------------------------------------------------
# DC laws
# ----------------------------------------------------------------------------

def sweep():
    gate = CENTER + np.linspace(-0.035, 0.03, 49)
    return evaluate_law(LAW, gate - CENTER), gate


def test_gate_law_recovers_centre_and_slope():
    current, gate = sweep()
    center, law = gate_law(current, gate)
    assert center == pytest.approx(CENTER, abs=1e-6)
    assert law[0] == pytest.approx(LAW[0], rel=1e-3)
    assert law[1] == pytest.approx(LAW[1], rel=1e-2)


def test_gate_law_takes_points_in_any_order():
    current, gate = sweep()
    assert gate_law(current[::-1], gate[::-1])[1][0] == pytest.approx(LAW[0], rel=1e-3)


def test_gate_law_falling_voltage_raises():
    current, gate = sweep()
    with pytest.raises(MeasurementError):
        gate_law(current, gate[::-1])


def test_gate_law_sweep_without_zero_raises():
    current, gate = sweep()
    with pytest.raises(MeasurementError):
        gate_law(current[current > 0], gate[current > 0])


def test_copy_transfer_recovers_resistance_and_curvature():
    x = np.linspace(-48e-6, 48e-6, 49)
    output = 0.646 - 4838.0 * (x + 4.0 * x ** 2 - 5e5 * x ** 3)
    rest, resistance, errors = copy_transfer(x, output)
    assert rest == pytest.approx(0.646, abs=1e-9)
    assert resistance == pytest.approx(4838.0, rel=1e-6)
    assert errors[0] == pytest.approx(4.0, rel=1e-4)
    assert errors[1] == pytest.approx(-5e5, rel=1e-4)


def test_copy_transfer_rising_output_raises():
    x = np.linspace(-48e-6, 48e-6, 49)
    with pytest.raises(MeasurementError):
        copy_transfer(x, 0.646 + 4838.0 * x)


def test_quadratic_through_three_points():
    assert quadratic_through([-1.0, 0.0, 2.0], [6.0, 1.0, 9.0]) == pytest.approx((1.0, -2.0, 3.0))


def test_quadratic_needs_three_distinct_points():
    with pytest.raises(MeasurementError):
        quadratic_through([0.0, 0.0, 1.0], [1.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        quadratic_through([0.0, 1.0], [1.0, 2.0])


# ----------------------------------------------------------------------------
# Small-signal readings
# ----------------------------------------------------------------------------

def test_gate_capacitance_and_input_pole():
    frequency, gm, capacitance, tau = 10e6, 1.46e-3, 6.75e-12, 2.7e-9
    omega = 2 * math.pi * frequency
    admittance = complex(gm - omega ** 2 * capacitance * tau, omega * capacitance)
    assert gate_capacitance(frequency, admittance, gm) == pytest.approx((capacitance, tau))


def test_gate_capacitance_inductive_admittance_raises():
    with pytest.raises(MeasurementError):
        gate_capacitance(1e6, complex(1e-3, -1e-5), 1e-3)


def test_switch_time_constant_of_a_lag():
    tau, frequency = 0.65e-9, 10e6
    ratio = 1 + 1j * 2 * math.pi * frequency * tau
    assert switch_time_constant(frequency, ratio) == pytest.approx(tau)
    with pytest.raises(MeasurementError):
        switch_time_constant(frequency, ratio.conjugate())


def test_node_capacitance_of_two_picofarads():
    frequency = 1e6
    voltage = 1 / (1j * 2 * math.pi * frequency * 2e-12)
    assert node_capacitance(frequency, voltage) == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        node_capacitance(frequency, -voltage)


def test_output_lag_of_an_inverting_stage():
    tau, high = 4.4e-9, 10e6
    low_ratio = -7.0
    high_ratio = low_ratio / (1 + 1j * 2 * math.pi * high * tau)
    assert output_lag(high, low_ratio, high_ratio) == pytest.approx(tau)
    with pytest.raises(MeasurementError):
        output_lag(high, high_ratio, low_ratio)


# ----------------------------------------------------------------------------
# Agreement and parameter files
# ----------------------------------------------------------------------------

def test_agreement_is_the_same_in_both_orders():
    assert agreement_db(-60.2, -61.1) == pytest.approx(0.9)
    assert agreement_db(-61.1, -60.2) == pytest.approx(0.9)


def test_parameter_files_separate_all_but_the_last(tmp_path):
    parameters = [Parameter("GATE_CENTER_P", 0.32, "transfer"), Parameter("OFFSET", 0.0, "nominal")]
    write_overrides(parameters, tmp_path / "overrides.svh")
    write_defaults(parameters, tmp_path / "defaults.svh", "a run")
    overrides = (tmp_path / "overrides.svh").read_text().splitlines()
    defaults = (tmp_path / "defaults.svh").read_text().splitlines()
    assert overrides[1].startswith(".GATE_CENTER_P") and "(3.200000000e-01)," in overrides[1]
    assert "," not in overrides[2].split("//")[0]
    assert defaults[-2].split("//")[0].rstrip().endswith(",")
    assert "," not in defaults[-1].split("//")[0]


def test_extract_without_block_runs_raises(tmp_path):
    from measurement.model_params import extract
    with pytest.raises(MeasurementError):
        extract(tmp_path, 1.2, 1.2)


def test_extract_with_a_garbled_transfer_raises(tmp_path):
    from measurement.model_params import extract
    (tmp_path / "transfer").mkdir()
    (tmp_path / "transfer" / "transfer.txt").write_text("i-sweep gate_p\n0.0 0.3 0.4\n")
    with pytest.raises(MeasurementError):
        extract(tmp_path, 1.2, 1.2)
