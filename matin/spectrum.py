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
