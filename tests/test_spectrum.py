# ============================================================================
# test_spectrum.py  THD and tone amplitude of coherent records
# ============================================================================

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.spectrum import folded_bin, sfdr_db, thd_dbc, tone_amplitude

N    = 64
TONE = 7


def tone(bin_index, amplitude=1.0, phase=0.0, n=N):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(n) / n + phase)


def dbc(level):
    return 10 ** (level / 20)


def test_third_harmonic_at_minus_50():
    record = 0.3 + tone(TONE, 1.0, 0.2) + tone(3 * TONE, dbc(-50), 1.0)
    assert thd_dbc(record, TONE) == pytest.approx(-50, abs=0.1)


def test_two_harmonics_add_in_power():
    record = tone(TONE, 2.0) + tone(2 * TONE, 2 * dbc(-60)) + tone(3 * TONE, 2 * dbc(-60), 0.4)
    assert thd_dbc(record, TONE) == pytest.approx(-60 + 10 * np.log10(2), abs=0.1)


def test_folded_fifth_harmonic_is_counted():
    assert folded_bin(5 * TONE, N) == 29
    record = tone(TONE) + tone(29, dbc(-50))
    assert thd_dbc(record, TONE) == pytest.approx(-50, abs=0.1)


def test_tone_outside_harmonics_is_not_counted():
    record = tone(TONE) + tone(3, dbc(-40))
    assert thd_dbc(record, TONE) < -200


def test_pure_tone_reads_clean():
    assert thd_dbc(tone(TONE, 40e-6 * 5e3), TONE) < -200


@pytest.mark.parametrize("tone_bin", [16, 8])
def test_harmonic_folding_onto_fundamental_or_dc_raises(tone_bin):
    with pytest.raises(MeasurementError, match="folds onto"):
        thd_dbc(tone(tone_bin), tone_bin)


def test_fundamental_not_largest_raises():
    record = tone(TONE, 0.1) + tone(3, 1.0)
    with pytest.raises(MeasurementError, match="largest"):
        thd_dbc(record, TONE)


def test_non_finite_sample_raises():
    record = tone(TONE)
    record[5] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        thd_dbc(record, TONE)


def test_tone_amplitude_is_peak():
    record = 0.5 + tone(2, 0.37, 1.1, n=40)
    assert tone_amplitude(record, 2) == pytest.approx(0.37, rel=1e-9)


@pytest.mark.parametrize("bin_index", [0, 20, 2.5, -1])
def test_tone_amplitude_rejects_dc_nyquist_and_odd_bins(bin_index):
    with pytest.raises(MeasurementError):
        tone_amplitude(tone(2, n=40), bin_index)


# ----------------------------------------------------------------------------
# SFDR
# ----------------------------------------------------------------------------

def test_sfdr_reads_the_largest_spur():
    n = 4096
    record = tone(449, n=n) + dbc(-70) * tone(1347 - 1024, n=n) + dbc(-80) * tone(900, n=n)
    assert sfdr_db(record, 449) == pytest.approx(70.0, abs=0.01)


def test_sfdr_takes_the_larger_spur_in_either_order():
    first = tone(7) + dbc(-60) * tone(21) + dbc(-75) * tone(13)
    second = tone(7) + dbc(-75) * tone(21) + dbc(-60) * tone(13)
    assert sfdr_db(first, 7) == pytest.approx(60.0, abs=0.01)
    assert sfdr_db(second, 7) == pytest.approx(60.0, abs=0.01)


def test_sfdr_ignores_dc():
    assert sfdr_db(tone(7) + 0.5, 7) > 200


def test_sfdr_spur_above_tone_raises():
    with pytest.raises(MeasurementError):
        sfdr_db(tone(7, 0.1) + tone(9), 7)
