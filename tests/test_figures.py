# ============================================================================
# test_figures.py  transimpedance and ripple figures
# ============================================================================

import numpy as np
import pytest

from measurement import MeasurementError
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
