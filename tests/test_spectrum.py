# ----------------------------------------------------------------------------
# test_spectrum.py         Known answers for the spectrum and SNDR
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from matin import spectrum
from matin.measure import BadData

RATE   = spectrum.RATE
BAND   = spectrum.BAND
COUNT  = 2 ** 16


def sine(amplitude, k, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(count) / count + phase)


def noise(sigma, count=COUNT, seed=1):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def band_sndr(amplitude, sigma, rate=RATE, band=BAND):
    """SNDR of a sine over white noise whose variance spreads evenly from DC to rate/2."""
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (rate / 2)))


def modulator(inputs):
    """0/1 decisions of an ideal second-order loop, V = z^-2 U + (1 - z^-1)^2 E."""
    x1 = x2 = 0.0
    decisions = np.empty(len(inputs), dtype=int)
    for n, u in enumerate(inputs):
        v = 1 if x2 >= 0 else -1
        x2 += x1 - 2 * v
        x1 += u - v
        decisions[n] = (v + 1) // 2
    return decisions


# ----------------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------------

def test_tone_bin_is_nearest_prime_to_the_record():
    assert spectrum.tone_bin(7e3, COUNT) == (45, 7031.25)
    assert spectrum.tone_bin(6.9e3, COUNT)[0] == 45
    assert spectrum.tone_bin(6.8e3, COUNT)[0] == 43
    assert spectrum.tone_bin(14.4, 1000, rate=1000)[0] == 13
    for frequency in (0, -1e3, RATE / 2, math.nan):
        with pytest.raises(BadData):
            spectrum.tone_bin(frequency, COUNT)


# ----------------------------------------------------------------------------
# Level and white noise
# ----------------------------------------------------------------------------

def test_sine_reads_its_level():
    k = 45
    for amplitude, full_scale, level in ((1.0, 1.0, 0.0), (0.5, 1.0, -6.0206), (0.3, 0.6, -6.0206),
                                         (0.1, 1.0, -20.0)):
        record = sine(amplitude, k) + noise(1e-4)
        assert spectrum.sndr(record, k * RATE / COUNT, full_scale=full_scale)[1] == pytest.approx(level, abs=0.02)
        power = spectrum.power_spectrum(record, full_scale)
        assert 10 * math.log10(power[k - 2:k + 3].sum()) == pytest.approx(level, abs=0.02)


def test_white_noise_adds_up_to_its_variance():
    power = spectrum.power_spectrum(noise(0.1, seed=2))
    assert power.sum() == pytest.approx(0.01 / 0.5, rel=0.02)


def test_white_noise_gives_the_known_sndr():
    # 2^20 samples put 2048 bins in the band, so the noise estimate spreads by about 0.15 dB.
    count = 2 ** 20
    k, tone = spectrum.tone_bin(BAND / 3, count)
    for sigma in (1e-3, 2e-3):
        figure, level, found = spectrum.sndr(sine(0.5, k, count) + noise(sigma, count, seed=3), tone)
        assert figure == pytest.approx(band_sndr(0.5, sigma), abs=0.5)
        assert level == pytest.approx(-6.0206, abs=0.02)
        assert found == k


# ----------------------------------------------------------------------------
# Distortion, sign and tone bin
# ----------------------------------------------------------------------------

def test_harmonic_counts_as_distortion():
    k = 31
    tone = k * RATE / COUNT
    assert spectrum.sndr(sine(0.5, k) + sine(5e-4, 2 * k), tone)[0] == pytest.approx(60.0, abs=0.01)
    assert spectrum.sndr(sine(0.5, k) + sine(5e-4, 3 * k), tone)[0] == pytest.approx(60.0, abs=0.01)

    # A second harmonic at the noise power lowers the SNDR by 3 dB
    # Its cross term with the noise in its five bins changes sign with the harmonic, so the noise
    # power is averaged over the harmonic and its negative.
    record = sine(0.5, k) + noise(4e-3, seed=4)
    clean = spectrum.sndr(record, tone)[0]
    noise_power = 0.125 / 10 ** (clean / 10)
    harmonic = sine(math.sqrt(2 * noise_power), 2 * k)
    with_harmonic = np.mean([0.125 / 10 ** (spectrum.sndr(record + sign * harmonic, tone)[0] / 10) for sign in (1, -1)])
    assert 10 * math.log10(0.125 / with_harmonic) == pytest.approx(clean - 3.0103, abs=0.02)

    # Above the band it is left out
    assert spectrum.sndr(record + sine(0.01, 5 * k), tone)[0] == pytest.approx(clean, abs=0.01)


def test_negated_record_reads_the_same():
    k = 45
    tone = k * RATE / COUNT
    record = sine(0.5, k) + noise(1e-3, seed=5)
    assert spectrum.sndr(-record, tone) == pytest.approx(spectrum.sndr(record, tone), abs=1e-9)
    bits = modulator(sine(0.5, k))
    assert spectrum.sndr(1 - bits, tone, decisions=True) == pytest.approx(
        spectrum.sndr(bits, tone, decisions=True), abs=1e-9)
    assert spectrum.sndr(2 * bits - 1, tone, decisions=True) == spectrum.sndr(bits, tone, decisions=True)


def test_tone_at_another_bin_is_not_the_signal():
    record = sine(0.5, 45) + noise(1e-3, seed=6)
    figure, level, found = spectrum.sndr(record, 55 * RATE / COUNT)
    assert found == 55
    assert level < -80 and figure < -70


# ----------------------------------------------------------------------------
# Ideal second-order modulator
# ----------------------------------------------------------------------------

def test_ideal_modulator_bitstream():
    k, tone = spectrum.tone_bin(BAND / 3, COUNT)
    inputs = sine(0.5, k)
    figure, level, _ = spectrum.sndr(modulator(inputs), tone, decisions=True)
    assert figure > 90
    assert level == pytest.approx(-6.0206, abs=0.05)

    # Input noise stays white in the band, where it sits 30 dB over the shaped quantization noise.
    # Over 128 bins the noise estimate spreads by about 0.6 dB, and the bins left out put it 0.24 dB
    # high, so the known answer is held loosely and the step from doubling the noise tightly.
    extra = noise(2e-3, seed=7)
    noisy = spectrum.sndr(modulator(inputs + extra), tone, decisions=True)[0]
    louder = spectrum.sndr(modulator(inputs + 2 * extra), tone, decisions=True)[0]
    assert noisy == pytest.approx(band_sndr(0.5, 2e-3), abs=1.5)
    assert noisy - louder == pytest.approx(6.0206, abs=0.3)


# ----------------------------------------------------------------------------
# Worst result
# ----------------------------------------------------------------------------

def test_worst_sndr_in_both_orders():
    results = {"tt": 74.2, "slow": 71.5, "fast": 73.0}
    for order in (results, dict(reversed(list(results.items())))):
        assert spectrum.worst_sndr(order) == ("slow", 71.5)
    assert spectrum.worst_sndr({"tt": np.float64(70.0)}) == ("tt", 70.0)


def test_worst_sndr_of_garbled_results_fails():
    for results in ({}, None, [("tt", 70.0)], {"tt": 70.0, "slow": math.nan}, {"tt": "70"}, {"tt": None},
                    {"tt": -math.inf}):
        with pytest.raises(BadData):
            spectrum.worst_sndr(results)


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------

def test_garbled_records_fail():
    tone = 45 * RATE / COUNT
    good = sine(0.5, 45) + noise(1e-3)
    with_nan, with_inf = good.copy(), good.copy()
    with_nan[100], with_inf[200] = math.nan, math.inf
    for record in ([], None, good[:4096], with_nan, with_inf, good.reshape(2, -1), np.array(["1"] * COUNT),
                   good + 1j):
        with pytest.raises(BadData):
            spectrum.sndr(record, tone)
    for wrong in (0, 2 * RATE / COUNT, -tone, 129 * RATE / COUNT, 1e6, 45.5 * RATE / COUNT, math.nan, None):
        with pytest.raises(BadData):
            spectrum.sndr(good, wrong)
    with pytest.raises(BadData):
        spectrum.sndr(good, 45 * RATE / COUNT, band=0)
    with pytest.raises(BadData):
        spectrum.power_spectrum(good, full_scale=0)


def test_garbled_decisions_fail():
    tone = 45 * RATE / COUNT
    bits = modulator(sine(0.5, 45))
    mixed = np.where(bits == 1, 1, -1) * (np.arange(COUNT) % 2)
    for record in (mixed, bits * 1.5, np.where(bits == 1, 1.0, 0.5), bits[:1000], np.zeros(COUNT)):
        with pytest.raises(BadData):
            spectrum.sndr(record, tone, decisions=True)
    with pytest.raises(BadData):
        spectrum.sndr(bits, tone, full_scale=0.6, decisions=True)
    with pytest.raises(BadData):
        spectrum.bipolar(sine(0.5, 45))


# ----------------------------------------------------------------------------
# Noise over the band
# ----------------------------------------------------------------------------

def flicker_table(flicker, white, points=200):
    frequency = np.geomspace(10.0, 20e3, points)
    return frequency, np.sqrt(flicker / frequency + white)


def test_noise_power_of_flicker_and_white():
    flicker, white = 4.6e-11, 3.4e-14
    frequency, density = flicker_table(flicker, white)
    exact = flicker * math.log(20e3 / 1.0) + white * (20e3 - 1.0)
    assert spectrum.noise_power(frequency, density) == pytest.approx(exact, rel=2e-3)
    assert spectrum.noise_power(frequency, density, low=10.0) == pytest.approx(exact - flicker * math.log(10.0) -
                                                                               white * 9.0, rel=2e-3)

    # Pure 1/f and pure white are power laws, so the table integrates them exactly
    assert spectrum.noise_power(*flicker_table(flicker, 0.0)) == pytest.approx(flicker * math.log(20e3), rel=1e-9)
    assert spectrum.noise_power(*flicker_table(0.0, white)) == pytest.approx(white * (20e3 - 1.0), rel=1e-9)


def test_garbled_noise_tables_fail():
    frequency, density = flicker_table(4.6e-11, 3.4e-14, points=5)
    for bad_frequency, bad_density in ((frequency[::-1], density), (frequency, -density), (frequency[:4], density),
                                       (frequency, np.where(frequency > 100, 0.0, density)),
                                       (np.where(frequency > 100, math.nan, frequency), density),
                                       (np.array([10.0, 10.0, 20.0, 30.0, 40.0]), density), ([], [])):
        with pytest.raises(BadData):
            spectrum.noise_power(bad_frequency, bad_density)
        with pytest.raises(BadData):
            spectrum.flicker_fit(bad_frequency, bad_density)
    for low, high in ((0.0, 20e3), (20e3, 1.0), (-1.0, 20e3), (1.0, math.inf)):
        with pytest.raises(BadData):
            spectrum.noise_power(frequency, density, low=low, high=high)


def test_flicker_fit_known_answer():
    assert spectrum.flicker_fit(*flicker_table(4.6e-11, 3.4e-14)) == pytest.approx((4.6e-11, 3.4e-14), rel=1e-9)
    assert spectrum.flicker_fit(*flicker_table(0.0, 3.4e-14)) == pytest.approx((0.0, 3.4e-14), abs=1e-20)

    # A density that rises with frequency is no flicker over a floor
    frequency = np.geomspace(10.0, 20e3, 50)
    with pytest.raises(BadData):
        spectrum.flicker_fit(frequency, 1e-8 * np.sqrt(frequency))


# ----------------------------------------------------------------------------
# Error over the whole band
# ----------------------------------------------------------------------------

def band_share(sigma, rate=RATE, band=BAND):
    """White noise power in the band from DC, relative to a full-scale sine."""
    return sigma ** 2 * band / (rate / 2) / 0.5


def test_white_noise_reads_its_share_of_the_band():
    # One 2^20-sample record spreads by about 3.6 %, so four are averaged
    count = 2 ** 20
    k, tone = spectrum.tone_bin(BAND / 3, count)
    errors = []
    for seed in (3, 4, 5, 6):
        signal, error, found = spectrum.band_error(sine(0.5, k, count) + noise(1e-3, count, seed=seed), tone)
        assert signal == pytest.approx(0.25, rel=1e-3)
        assert found == k
        errors.append(error)
    assert np.mean(errors) == pytest.approx(band_share(1e-3), rel=0.06)
    once = spectrum.band_error(sine(0.5, k, count) + noise(1e-3, count, seed=3), tone)

    # The tone stays within its own lobe, so doubling the noise quadruples the error exactly
    twice = spectrum.band_error(sine(0.5, k, count) + noise(2e-3, count, seed=3), tone)
    assert twice[1] / once[1] == pytest.approx(4.0, rel=1e-6)


def test_refilled_bins_do_not_read_low():
    # With 128 bins in the band, the DC and tone lobes hold 7 of them, and the former count left them
    # out. Each record is held against the noise alone summed over bins 1 to 128, which takes out
    # most of the spread from record to record.
    k, tone = spectrum.tone_bin(5e3, COUNT)
    refilled, left_out = [], []
    for seed in range(10, 26):
        alone = noise(1e-3, seed=seed)
        whole = spectrum.power_spectrum(alone)[1:129].sum()
        record = 0.2 + sine(0.5, k) + alone
        signal, error, _ = spectrum.band_error(record, tone)
        refilled.append(error / whole)
        left_out.append(signal / 10 ** (spectrum.sndr(record, tone)[0] / 10) / whole)
    assert np.mean(refilled) == pytest.approx(1.0, abs=0.02)
    assert np.mean(left_out) == pytest.approx(121 / 128, abs=0.02)


def test_band_error_of_decisions_and_its_sign():
    k, tone = spectrum.tone_bin(BAND / 3, COUNT)
    bits = modulator(sine(0.5, k) + noise(2e-3, seed=7))
    signal, error, _ = spectrum.band_error(bits, tone, decisions=True)
    assert spectrum.band_error(1 - bits, tone, decisions=True) == pytest.approx((signal, error, k), rel=1e-12)
    assert 10 * math.log10(signal / error) == pytest.approx(band_sndr(0.5, 2e-3), abs=1.5)


def test_garbled_band_error_fails():
    tone = 45 * RATE / COUNT
    good = sine(0.5, 45) + noise(1e-3)
    with_nan = good.copy()
    with_nan[100] = math.nan
    for record in ([], None, good[:4096], with_nan, good.reshape(2, -1), good + 1j):
        with pytest.raises(BadData):
            spectrum.band_error(record, tone)
    for wrong in (0, -tone, 129 * RATE / COUNT, 45.5 * RATE / COUNT, math.nan):
        with pytest.raises(BadData):
            spectrum.band_error(good, wrong)
    with pytest.raises(BadData):
        spectrum.band_error(good * 2, tone, decisions=True)

    # A tone at bin 5 covers every bin beside the DC lobe, so nothing is left to refill it from
    spectrum.sndr(sine(0.5, 5) + noise(1e-3), 5 * RATE / COUNT)
    with pytest.raises(BadData):
        spectrum.band_error(sine(0.5, 5) + noise(1e-3), 5 * RATE / COUNT)
