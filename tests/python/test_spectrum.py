import numpy as np
import pytest

from ocadel import spectrum
from ocadel.measure import MeasurementError

SIZE = 2**14
BAND_EDGE = 2048
AMPLITUDE = 0.5
SIGMA = 1e-3


def tone_record(tone_bin, sigma=SIGMA, size=SIZE, seed=3):
    n = np.arange(size)
    noise = np.random.default_rng(seed).normal(0.0, sigma, size)
    return AMPLITUDE * np.sin(2 * np.pi * tone_bin * n / size + 0.4) + noise


def predicted_sndr(sigma, band_edge=BAND_EDGE, size=SIZE):
    noise_bins = band_edge - spectrum.FIRST_BIN + 1 - (2 * spectrum.SIGNAL_SPREAD + 1)
    return 10 * np.log10((AMPLITUDE**2 / 2) / (sigma**2 * noise_bins / (size / 2)))


@pytest.mark.parametrize("sigma", [1e-3, 3e-5])
def test_sine_in_white_noise_gives_its_power_ratio(sigma):
    tone = spectrum.prime_bin(BAND_EDGE, 0.3)
    measured = spectrum.sndr_of_levels(tone_record(tone, sigma), tone, BAND_EDGE)
    expected = predicted_sndr(sigma)
    print(f"sigma {sigma:g}: SNDR {measured:.2f} dB against {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.3)


def test_distortion_counts_as_noise():
    tone = 101
    n = np.arange(SIZE)
    clean = tone_record(tone)
    harmonic = 0.01 * np.sin(2 * np.pi * 3 * tone * n / SIZE)
    measured = spectrum.sndr_of_levels(clean + harmonic, tone, BAND_EDGE)
    noise_power = SIGMA**2 * (BAND_EDGE - 7) / (SIZE / 2) + 0.01**2 / 2
    expected = 10 * np.log10((AMPLITUDE**2 / 2) / noise_power)
    print(f"with a 3rd harmonic at -34 dBc: {measured:.2f} dB against {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.3)


def test_bits_are_taken_as_plus_and_minus_one():
    tone = 43
    levels = np.sign(tone_record(tone, sigma=0.2))
    bits = (levels > 0).astype(int)
    assert spectrum.sndr_db(bits, tone, 128) == pytest.approx(spectrum.sndr_of_levels(levels, tone, 128))


@pytest.mark.parametrize("offset", [3, -3])
def test_tone_off_its_bin_fails(offset):
    tone = 401
    with pytest.raises(MeasurementError, match="outside the signal bins"):
        spectrum.sndr_of_levels(tone_record(tone + offset), tone, BAND_EDGE)


@pytest.mark.parametrize("size", [SIZE - 1, 3 * 2**12, 512])
def test_record_of_wrong_length_fails(size):
    with pytest.raises(MeasurementError):
        spectrum.sndr_of_levels(tone_record(43, size=size), 43, 128)


@pytest.mark.parametrize("record", [None, [], np.zeros((2, 1024))])
def test_missing_record_fails(record):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(record, 43, 128)


def test_garbled_record_fails():
    bits = (tone_record(43) > 0).astype(int)
    bits[100] = 2
    with pytest.raises(MeasurementError, match="other than 0 and 1"):
        spectrum.sndr_db(bits, 43, 128)
    levels = tone_record(43)
    levels[7] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        spectrum.sndr_of_levels(levels, 43, 128)


@pytest.mark.parametrize("signal_bin, band_edge", [(127, 128), (4, 128), (43, 20000), (43.5, 128)])
def test_signal_outside_the_band_fails(signal_bin, band_edge):
    with pytest.raises(MeasurementError):
        spectrum.sndr_of_levels(tone_record(43), signal_bin, band_edge)


def test_prime_bin():
    assert spectrum.prime_bin(128, 1 / 3) == 43
    assert spectrum.prime_bin(128, 0.55) == 71
    # 30 lies halfway between 29 and 31, and the lower bin is taken
    assert spectrum.prime_bin(100, 0.3) == 29
    assert spectrum.prime_bin(128, 0.999) == 113
    assert spectrum.prime_bin(128, 0.001) == 5
    with pytest.raises(MeasurementError):
        spectrum.prime_bin(128, 1.2)
    with pytest.raises(MeasurementError):
        spectrum.prime_bin(6, 0.5)
