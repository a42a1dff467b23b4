# ----------------------------------------------------------------------------
# spectrum.py              Spectrum and SNDR of modulator records
# ----------------------------------------------------------------------------

import math
import numbers
from collections.abc import Mapping

import numpy as np

from matin.measure import BadData

# Record and band
RATE       = 10.24e6    # Hz, modulator clock
BAND       = 20e3       # Hz, signal band
LOBE_BINS  = 2          # bins either side of DC or a tone that hold its power
BAND_BINS  = 16         # least number of bins that the band must span
BIN_SLACK  = 1e-6       # bins, largest distance of a tone from its bin
FLOOR_DB   = -200       # dB, least signal or noise against the whole record, above FFT rounding


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def _record(record):
    """The record as a 1-D array of finite floats."""
    try:
        values = np.asarray(record)
    except (TypeError, ValueError):
        raise BadData("the record is not an array of numbers") from None
    if values.ndim != 1:
        raise BadData(f"the record has {values.ndim} dimensions where 1 was expected")
    if values.dtype.kind not in "biuf":
        raise BadData(f"the record holds {values.dtype} values where real numbers were expected")
    values = values.astype(float)
    if len(values) < 2:
        raise BadData(f"the record has {len(values)} samples")
    if not np.all(np.isfinite(values)):
        raise BadData(f"the record holds a value that is not finite at sample {np.argmin(np.isfinite(values))}")
    return values


def _number(value, name):
    """A finite float, or BadData naming the value."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BadData(f"the {name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise BadData(f"the {name} {value!r} is not finite")
    return number


def bipolar(decisions):
    """Quantizer decisions as -1 and +1; a record of 0 and 1 is read with 1 as +1."""
    values = _record(decisions)
    if np.all((values == 0) | (values == 1)):
        return 2 * values - 1
    if np.all((values == -1) | (values == 1)):
        return values
    odd = np.nonzero((values != 0) & (values != 1) & (values != -1))[0]
    if not len(odd):
        raise BadData("the decisions mix 0 and -1")
    raise BadData(f"the decisions hold {values[odd[0]]:g} at sample {odd[0]}, where only 0 and 1 or -1 and +1 "
                  f"were expected")


# ----------------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------------

def tone_bin(frequency, count, rate=RATE):
    """(bin, frequency in Hz) of the tone prime to count nearest the wanted frequency.

    A bin prime to the record length puts the samples at count distinct phases of the tone, so the
    input sweeps many levels instead of repeating a short pattern. For a power-of-two record this
    is an odd bin.
    """
    frequency, rate = _number(frequency, "tone frequency"), _number(rate, "rate")
    if not isinstance(count, numbers.Integral) or count < 4 or not 0 < frequency < rate / 2:
        raise BadData(f"no tone at {frequency:g} Hz in a record of {count} samples at {rate:g} Hz")
    bins = np.arange(1, (count + 1) // 2)
    bins = bins[np.gcd(bins, count) == 1]
    k = int(bins[np.argmin(np.abs(bins - frequency * count / rate))])
    return k, k * rate / count


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def window(count):
    """Periodic Blackman window of count samples.

    DC and a coherent tone stay within two bins either side, and the sidelobes fall 18 dB an
    octave from -58 dB, so the shaped noise above the band leaks in far below the in-band floor.
    The periodic form is used because the symmetric one leaks a coherent tone into every bin at
    about -130 dB.
    """
    return np.blackman(count + 1)[:-1]


def power_spectrum(record, full_scale=1.0):
    """One-sided power of each bin, 0 to count/2, relative to a full-scale sine.

    A sine of amplitude full_scale reads 1 (0 dBFS) summed over its five bins, and the bins of
    white noise add up to its variance over the power of that sine.
    """
    values = _record(record)
    full_scale = _number(full_scale, "full scale")
    if full_scale <= 0:
        raise BadData(f"full scale {full_scale:g} is not positive")
    taper = window(len(values))
    power = np.abs(np.fft.rfft(values * taper)) ** 2 / (len(values) * np.sum(taper ** 2))
    power[1:(len(values) + 1) // 2] *= 2
    return power / (full_scale ** 2 / 2)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def sndr(record, tone, rate=RATE, band=BAND, full_scale=1.0, decisions=False):
    """(SNDR in dB, signal level in dBFS, tone bin) of a record with a coherent tone at tone Hz.

    With decisions set, the record holds quantizer decisions, 0 and 1 or -1 and +1, read with a
    full scale of 1 (the DAC level). Otherwise it holds real values, and full_scale is the amplitude
    of a full-scale sine. The signal is the tone's five bins. Noise and distortion are every other
    bin from bin 3, above DC's bins, to the band edge, so an in-band harmonic counts. The DC and
    tone bins add no noise, so with white noise a 2^16-sample record, whose 20 kHz band spans 128
    bins, reads 0.24 dB high.
    """
    # Record and band
    if decisions:
        if full_scale != 1.0:
            raise BadData("decisions have a full scale of 1")
        values = bipolar(record)
    else:
        values = _record(record)
    count = len(values)
    rate, band = _number(rate, "rate"), _number(band, "band")
    if not 0 < band <= rate / 2:
        raise BadData(f"a band of {band:g} Hz at a rate of {rate:g} Hz is not usable")
    edge = math.floor(band * count / rate + BIN_SLACK)
    if edge < BAND_BINS:
        raise BadData(f"{count} samples give {edge} bins in the {band:g} Hz band, fewer than {BAND_BINS}")

    # Tone on a bin clear of DC
    place = _number(tone, "tone frequency") * count / rate
    k = round(place)
    if abs(place - k) > BIN_SLACK:
        raise BadData(f"the tone at {tone:g} Hz falls between bins of a {count}-sample record")
    if not (2 * LOBE_BINS < k <= edge and k + LOBE_BINS < count / 2):
        raise BadData(f"the tone at bin {k} is not inside the band clear of DC, bins {2 * LOBE_BINS + 1} "
                      f"to {edge}")

    # Signal and noise bins
    power = power_spectrum(values, full_scale)
    signal = np.sum(power[k - LOBE_BINS:k + LOBE_BINS + 1])
    counted = np.zeros(len(power), dtype=bool)
    counted[LOBE_BINS + 1:edge + 1] = True
    counted[k - LOBE_BINS:k + LOBE_BINS + 1] = False
    noise = np.sum(power[counted])
    floor = np.sum(power) * 10 ** (FLOOR_DB / 10)
    if not (signal > floor and noise > floor):
        raise BadData("the signal or the noise is below the FFT's rounding, so the SNDR is undefined")
    return float(10 * math.log10(signal / noise)), float(10 * math.log10(signal)), k


def worst_sndr(results):
    """(name, SNDR in dB) of the lowest of a mapping from names to SNDR in dB."""
    if not isinstance(results, Mapping) or not results:
        raise BadData("there are no SNDR results to compare")
    for name, value in results.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise BadData(f"the SNDR of {name} is {value!r}, not a number")
    name = min(results, key=lambda name: (results[name], str(name)))
    return name, float(results[name])


# ----------------------------------------------------------------------------
# Noise over the band
# ----------------------------------------------------------------------------

LOW_FREQUENCY = 1.0     # Hz, lower end of the counted band


def _noise_table(frequency, density):
    """A .noise table as arrays, with positive rising frequencies and positive densities."""
    frequency, density = _record(frequency), _record(density)
    if len(frequency) != len(density):
        raise BadData(f"{len(frequency)} frequencies and {len(density)} densities")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BadData("the noise frequencies are not positive and rising")
    if np.any(density <= 0):
        raise BadData("a noise density is not positive")
    return frequency, density


def noise_power(frequency, density, low=LOW_FREQUENCY, high=BAND):
    """Integral of density^2 from low to high, in V^2 for a density in V/sqrt(Hz).

    The table is read as a power law between its points, which integrates exactly. Below its first
    point the slope of its first segment runs on, so a flicker density keeps its 1/f; above its
    last point the density is held flat.
    """
    frequency, density = _noise_table(frequency, density)
    low, high = _number(low, "lower frequency"), _number(high, "upper frequency")
    if not 0 < low < high:
        raise BadData(f"no band from {low:g} Hz to {high:g} Hz")
    power = density ** 2
    slopes = np.diff(np.log(power)) / np.diff(np.log(frequency))

    # Segments, with the first slope run on below the table and a flat end above it
    starts = np.concatenate([[min(low, frequency[0])], frequency])
    ends = np.concatenate([frequency, [max(high, frequency[-1])]])
    levels = np.concatenate([[power[0] * (starts[0] / frequency[0]) ** slopes[0]], power])
    exponents = np.concatenate([[slopes[0]], slopes, [0.0]])

    total = 0.0
    for start, end, level, exponent in zip(starts, ends, levels, exponents):
        a, b = max(start, low), min(end, high)
        if a >= b:
            continue
        if abs(exponent + 1) < 1e-9:
            total += level * start * math.log(b / a)
        else:
            total += level * start / (exponent + 1) * ((b / start) ** (exponent + 1) - (a / start) ** (exponent + 1))
    return total


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def tone_fit(record, frequency, rate=RATE):
    """(amplitude, phase, mean) of a tone at a known frequency, by a Hann-weighted least-squares fit.

    DC, sine and cosine are fitted together, so an offset does not leak into the tone. The record
    must span at least one period of the tone. Sample n is taken at n/rate, and the phase is that of
    a cosine at sample 0.
    """
    values = _record(record)
    frequency, rate = _number(frequency, "tone frequency"), _number(rate, "rate")
    count = len(values)
    if not 0 < frequency < rate / 2:
        raise BadData(f"no tone at {frequency:g} Hz at a rate of {rate:g} Hz")
    if count * frequency / rate < 1 - BIN_SLACK:
        raise BadData(f"{count} samples span {count * frequency / rate:.3f} periods of {frequency:g} Hz, "
                      f"less than one")
    phase = 2 * math.pi * frequency * np.arange(count) / rate
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    weights = np.sqrt(np.hanning(count + 2)[1:-1])
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    mean, cosine, sine = solution
    return float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine)), float(mean)


# ----------------------------------------------------------------------------
# Error over the whole band
# ----------------------------------------------------------------------------

NEIGHBOUR_BINS = 4      # bins beside a lobe whose mean refills it


def band_error(record, tone, rate=RATE, band=BAND, full_scale=1.0, decisions=False):
    """(signal, error, tone bin) of a record with a coherent tone, as powers relative to a full-scale sine.

    The record, tone and band are read as sndr reads them. The error is bins 1 to the band edge, which
    together span the band from DC. The DC and tone bins cannot be told apart from the DC and the tone,
    so each of those lobes is refilled at the mean power of the NEIGHBOUR_BINS bins beside it inside the
    band, rather than counted as silent.
    """
    _, _, k = sndr(record, tone, rate, band, full_scale, decisions)
    values = bipolar(record) if decisions else _record(record)
    rate, band = _number(rate, "rate"), _number(band, "band")
    edge = math.floor(band * len(values) / rate + BIN_SLACK)
    power = power_spectrum(values, full_scale)
    signal = float(np.sum(power[k - LOBE_BINS:k + LOBE_BINS + 1]))

    # Lobes and their neighbours, inside bins 1 to edge
    lobes = [np.arange(0, LOBE_BINS + 1), np.arange(k - LOBE_BINS, k + LOBE_BINS + 1)]
    inside = np.zeros(len(power), dtype=bool)
    inside[1:edge + 1] = True
    free = inside.copy()
    for lobe in lobes:
        free[lobe] = False

    error = float(np.sum(power[free]))
    for lobe in lobes:
        beside = np.concatenate([np.arange(lobe[0] - NEIGHBOUR_BINS, lobe[0]),
                                 np.arange(lobe[-1] + 1, lobe[-1] + 1 + NEIGHBOUR_BINS)])
        beside = beside[(beside >= 0) & (beside < len(power))]
        beside = beside[free[beside]]
        if len(beside) < 2:
            raise BadData(f"the lobe at bin {lobe[0]} has {len(beside)} free bins beside it to refill it from")
        error += float(np.count_nonzero(inside[lobe])) * float(np.mean(power[beside]))
    return signal, error, k


def flicker_fit(frequency, density):
    """(K, W) of the power density K/f + W in V^2/Hz that fits a .noise table best in relative terms.

    The fit is a least-squares one on density^2 with each point weighted by its own inverse, so that the
    flat top of the table counts as much as its steep bottom.
    """
    frequency, density = _noise_table(frequency, density)
    power = density ** 2
    basis = np.column_stack([1 / frequency, np.ones(len(frequency))]) / power[:, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones(len(frequency)), rcond=None)

    # Rounding leaves a flat table a flicker term a few digits below zero
    if -1e-9 * white * frequency[0] < flicker < 0:
        flicker = 0.0
    if not (flicker >= 0 and white > 0):
        raise BadData(f"the noise table fits K/f + W with K = {flicker:.3g} and W = {white:.3g}, "
                      f"not as flicker over a white floor")
    return float(flicker), float(white)
