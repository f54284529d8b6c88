# ============================================================================
# test_figures.py  transimpedance, ripple and noise figures
# ============================================================================

import math

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.noise import input_noise_ua
from measurement.ripple import ripple_error_ua
from measurement.transimpedance import z_t


# ----------------------------------------------------------------------------
# Transimpedance
# ----------------------------------------------------------------------------

def test_z_t_from_steps_in_either_order():
    assert z_t(-0.1, 0.3, -20e-6, 20e-6) == pytest.approx(1e4)
    assert z_t(0.3, -0.1, 20e-6, -20e-6) == pytest.approx(1e4)


def test_z_t_rejects_equal_currents():
    with pytest.raises(MeasurementError, match="equal"):
        z_t(0.1, 0.2, 5e-6, 5e-6)


def test_z_t_rejects_inverted_output():
    with pytest.raises(MeasurementError, match="not positive"):
        z_t(0.3, -0.1, -20e-6, 20e-6)


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def test_ripple_is_peak_over_z_t():
    samples = 0.05 + 2e-3 * np.sin(2 * np.pi * 2 * np.arange(40) / 40 + 0.7)
    assert ripple_error_ua(samples, 2, 1e4) == pytest.approx(0.2, rel=1e-9)


def test_ripple_ignores_other_bins():
    index = np.arange(40)
    samples = 1e-3 * np.sin(2 * np.pi * 2 * index / 40) + 5e-3 * np.sin(2 * np.pi * 5 * index / 40)
    assert ripple_error_ua(samples, 2, 5e3) == pytest.approx(0.2, rel=1e-9)


def test_ripple_rejects_non_positive_z_t():
    with pytest.raises(MeasurementError):
        ripple_error_ua(np.ones(40), 2, 0.0)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_kt_over_c_term_alone():
    value = input_noise_ua(0.0, 1e-3, 1e-12, 27.0)
    assert value == pytest.approx(1e-3 * math.sqrt(1.380649e-23 * 300.15 / 1e-12 / 2) * 1e6)
    assert value == pytest.approx(0.04552, abs=1e-5)


def test_terms_add_in_power():
    value = input_noise_ua(0.05e-6, 1e-3, 1e-12, 27.0)
    assert value == pytest.approx(math.hypot(0.05, 0.045519), abs=1e-5)


def test_noise_grows_with_temperature():
    assert input_noise_ua(0.0, 1e-3, 1e-12, 85.0) > input_noise_ua(0.0, 1e-3, 1e-12, -20.0)


@pytest.mark.parametrize("gm2, c_hold", [(1e-3, 0.0), (1e-3, -1e-12), (0.0, 1e-12), (-1e-3, 1e-12)])
def test_noise_rejects_non_positive_inputs(gm2, c_hold):
    with pytest.raises(MeasurementError):
        input_noise_ua(1e-8, gm2, c_hold, 27.0)
