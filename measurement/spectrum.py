# ============================================================================
# spectrum.py  coherent FFT of held samples
# ============================================================================

import numpy as np

from . import MeasurementError

HARMONICS  = range(2, 11)
FLOOR_DBC  = -300.0


# ----------------------------------------------------------------------------
# Record and bins
# ----------------------------------------------------------------------------

def _record(samples):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise MeasurementError(f"need a 1-D record of at least 8 samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a non-finite sample")
    return record


def _amplitudes(record):
    n = record.size
    amplitude = 2 * np.abs(np.fft.rfft(record)) / n
    amplitude[0] /= 2
    if n % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def _check_bin(n, bin_index):
    if int(bin_index) != bin_index or not 0 < bin_index < n / 2:
        raise MeasurementError(
            f"bin {bin_index} is not a tone bin of a {n}-point record (DC and Nyquist excluded)")
    return int(bin_index)


def folded_bin(bin_index, n):
    folded = bin_index % n
    return n - folded if folded > n // 2 else folded


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tone_amplitude(samples, bin_index):
    record = _record(samples)
    bin_index = _check_bin(record.size, bin_index)
    return float(_amplitudes(record)[bin_index])


def thd_dbc(samples, tone_bin):
    record = _record(samples)
    n = record.size
    tone_bin = _check_bin(n, tone_bin)
    amplitude = _amplitudes(record)

    largest = 1 + int(np.argmax(amplitude[1:]))
    if largest != tone_bin:
        raise MeasurementError(
            f"largest non-DC bin is {largest}, not the fundamental bin {tone_bin}")

    # harmonic bins, each counted once
    bins = set()
    for order in HARMONICS:
        folded = folded_bin(order * tone_bin, n)
        if folded == 0:
            raise MeasurementError(f"harmonic {order} of bin {tone_bin} folds onto DC")
        if folded == tone_bin:
            raise MeasurementError(f"harmonic {order} of bin {tone_bin} folds onto the fundamental")
        bins.add(folded)

    # A clean synthetic tone can leave exactly zero harmonic power, so the
    # ratio is floored rather than taking the logarithm of zero.
    ratio = sum(amplitude[b] ** 2 for b in bins) / amplitude[tone_bin] ** 2
    return float(10 * np.log10(max(ratio, 10 ** (FLOOR_DBC / 10))))


def sfdr_db(samples, tone_bin):
    """Fundamental over the largest other bin, DC excluded, in dB."""
    record = _record(samples)
    tone_bin = _check_bin(record.size, tone_bin)
    amplitude = _amplitudes(record)
    others = np.delete(amplitude[1:], tone_bin - 1)
    if not amplitude[tone_bin] > np.max(others):
        raise MeasurementError(f"bin {tone_bin} is not the largest non-DC bin")
    spur = max(float(np.max(others)), amplitude[tone_bin] * 10 ** (FLOOR_DBC / 20))
    return float(20 * np.log10(amplitude[tone_bin] / spur))
