"""SNDR of a modulator bitstream."""
import numpy as np

from .measure import MeasurementError

SIGNAL_SPREAD = 2
FIRST_BIN = 3
MIN_RECORD = 1024


def _record(levels):
    if levels is None:
        raise MeasurementError("no record to measure")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasurementError(f"the record must be a non-empty sequence, got shape {levels.shape}")
    size = levels.size
    if size & (size - 1):
        raise MeasurementError(f"the record holds {size} samples, not a power of two")
    if size < MIN_RECORD:
        raise MeasurementError(f"the record holds {size} samples, fewer than {MIN_RECORD}")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("the record holds a sample that is not a number")
    return levels


def sndr_of_levels(levels, signal_bin, band_edge_bin):
    """Return the SNDR in dB of a real record with a coherent tone at signal_bin.

    The record is Hann-windowed. The signal is bins signal_bin - 2 to
    signal_bin + 2, and noise and distortion are the other bins from 3 to
    band_edge_bin, both ends included. Bins 0 to 2 hold the window's spread
    of DC and are left out.
    """
    levels = _record(levels)
    half = levels.size // 2
    if int(band_edge_bin) != band_edge_bin or not FIRST_BIN < band_edge_bin <= half:
        raise MeasurementError(f"band edge bin {band_edge_bin} is outside {FIRST_BIN + 1}..{half}")
    if (int(signal_bin) != signal_bin or signal_bin - SIGNAL_SPREAD < FIRST_BIN
            or signal_bin + SIGNAL_SPREAD > band_edge_bin):
        raise MeasurementError(f"signal bin {signal_bin} and its {SIGNAL_SPREAD} neighbours either side "
                               f"are not inside the band {FIRST_BIN}..{band_edge_bin}")
    signal_bin, band_edge_bin = int(signal_bin), int(band_edge_bin)

    # window and power spectrum
    spectrum = np.fft.rfft(levels * np.hanning(levels.size + 1)[:-1])
    power = np.abs(spectrum) ** 2

    # split the band into signal and the rest
    band = np.arange(FIRST_BIN, band_edge_bin + 1)
    is_signal = np.abs(band - signal_bin) <= SIGNAL_SPREAD
    peak = band[np.argmax(power[band])]
    if abs(peak - signal_bin) > SIGNAL_SPREAD:
        raise MeasurementError(f"the largest in-band bin is {peak}, outside the signal bins around {signal_bin}")
    signal = np.sum(power[band[is_signal]])
    rest = np.sum(power[band[~is_signal]])
    if rest <= 0.0:
        raise MeasurementError("the band holds no noise or distortion power")
    return float(10.0 * np.log10(signal / rest))


def sndr_db(bits, signal_bin, band_edge_bin):
    """Return the SNDR in dB of a bitstream of 0 and 1, taken as levels -1 and +1."""
    if bits is None:
        raise MeasurementError("no bitstream to measure")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("the bitstream must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("the bitstream holds a value other than 0 and 1")
    return sndr_of_levels(2.0 * bits - 1.0, signal_bin, band_edge_bin)


def _is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def prime_bin(band_edge_bin, fraction):
    """Return the prime bin nearest fraction * band_edge_bin that keeps the signal bins in the band.

    A prime bin has no factor in common with a power-of-two record, so the
    tone is coherent and every sample falls at a different phase.
    """
    if not 0.0 < fraction < 1.0:
        raise MeasurementError(f"the tone must lie inside the band, got fraction {fraction}")
    low, high = FIRST_BIN + SIGNAL_SPREAD, int(band_edge_bin) - SIGNAL_SPREAD
    candidates = [b for b in range(low, high + 1) if _is_prime(b)]
    if not candidates:
        raise MeasurementError(f"no prime bin fits a band edge of {band_edge_bin}")
    target = fraction * band_edge_bin
    return min(candidates, key=lambda b: (abs(b - target), b))
