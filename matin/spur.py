# ----------------------------------------------------------------------------
# spur.py                  Supply-ripple spur of the whole modulator
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from matin import measure, model, spectrum
from matin.extract import Runner, _corner, _parameters, _runner, run_entry, supply_coupling
from matin.measure import BadData

# Ripple and record
RIPPLE          = 0.020     # V peak on VDD
RIPPLE_LOW      = 10e3      # Hz
RIPPLE_NYQUIST  = 5.13e6    # Hz, folds to 10 kHz against the bitstream's fs/2 content
SETTLE_CYCLES   = 64
RECORD_CYCLES   = 1024
SPUR_INPUT      = 0.37      # of full scale, away from mid-scale and its idle pattern
PSR_SAMPLES     = 20        # the psr row's own samples, seeds 1 to 20
MODEL_PERIODS   = 16        # the model's longer record, whose own floor is four times lower

# Kit sections that carry mismatch (two MOS, resistors, capacitors, HBT); the
# diode section has none
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)\s*$", re.I | re.M)


# ----------------------------------------------------------------------------
# Spur from a bitstream
# ----------------------------------------------------------------------------

def folded(frequency, rate):
    """In-band image of a supply tone once the bitstream's content at multiples of fs/2 has mixed it down."""
    half = rate / 2
    return abs(frequency - half * round(frequency / half))


def spur(bits, frequency, rate, vref):
    """(input-referred spur amplitude in V, mean) of a 0/1 bitstream at a known frequency."""
    amplitude, _, mean = spectrum.tone_fit(spectrum.bipolar(bits), frequency, rate)
    return amplitude * vref, mean


def rejection_db(ripple, spur_volts):
    if not ripple > 0:
        raise BadData(f"a ripple of {ripple:g} V has no rejection")
    if not spur_volts > 0:
        raise BadData(f"a spur of {spur_volts:g} V gives no rejection")
    return 20 * math.log10(ripple / spur_volts)


def window(bits, periods=1):
    """The record cycles of a run, whole ripple periods after the settling cycles."""
    bits = np.asarray(bits)
    count = periods * RECORD_CYCLES
    if len(bits) < SETTLE_CYCLES + count:
        raise BadData(f"the run has {len(bits)} cycles, fewer than {SETTLE_CYCLES} settling and {count} recorded")
    return bits[SETTLE_CYCLES:SETTLE_CYCLES + count]


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def transistor_bits(runner, corner, ripple_frequency):
    """Bitstream of the whole modulator with the ripple on VDD, one bit a cycle from reset release."""
    settings = {"vin_fs": SPUR_INPUT, "ripple": RIPPLE, "ripple_frequency": ripple_frequency,
                "settle_cycles": SETTLE_CYCLES, "record_cycles": RECORD_CYCLES}
    where, _ = runner.run("supply_spur", settings)
    table = measure.read_table(where / "bitstream.txt", 6)
    if not (np.array_equal(table[:, 0], table[:, 2]) and np.array_equal(table[:, 0], table[:, 4])):
        raise BadData("bitstream.txt holds vectors on different time points")
    time, clock, reset_n, bitstream = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    edges, levels = measure.cycle_samples(time, clock, reset_n, bitstream, corner["vdd"])
    return measure.bits_from_levels(levels, corner["vdd"])


def report_spur(label, bits, frequency, rate, vref, periods=1):
    """Print one spur with its mean, and return its rejection in dB."""
    amplitude, mean = spur(window(bits, periods), frequency, rate, vref)
    rejection = rejection_db(RIPPLE, amplitude)
    print(f"{label}: spur {amplitude * 1e6:.2f} uV at {frequency / 1e3:.2f} kHz, {rejection:.2f} dB, "
          f"mean {mean:.5f} of full scale")
    return rejection


# ----------------------------------------------------------------------------
# Supply coupling of the worst psr sample
# ----------------------------------------------------------------------------

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and the sample's seed."""
    text = Path(header).read_text()
    text, count = MISMATCH_SECTIONS.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count != 5:
        raise BadData(f"the header has {count} kit sections that carry mismatch, where 5 were expected")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BadData("the header sets no single seed")
    return text


def worst_psr_sample(runner):
    """(sample, rejection in dB, coupling, slope) of the psr sample with the lowest rejection.

    The rejection is the psr row's figure, the worst of its three x1 points, and the coupling and
    its slope are read from the same points as the model's nominal ones.
    """
    worst = None
    for sample in range(1, PSR_SAMPLES + 1):
        header = runner.folder / f"header_sample_{sample}.spice"
        header.write_text(mismatch_header(runner.header, sample))
        sampled = Runner(runner.folder / f"psr_sample_{sample}", header, runner.netlist)
        where, _ = sampled.run("psr")
        points = measure.check_operating_points(where / "oppoint.txt")
        rows = measure.read_table(where / "psr.txt", 6)
        if len(rows) != len(points):
            raise BadData(f"psr sample {sample} holds different numbers of operating points")
        figure, _ = measure.worst_rejection(rows)
        if worst is None or figure < worst[1]:
            worst = (sample, figure) + supply_coupling(rows)
    return worst


def model_spur(p, label, frequency, rate, vref, periods):
    """Rejection in dB of the model's spur over a record of whole ripple periods."""
    cycles = SETTLE_CYCLES + periods * RECORD_CYCLES
    run = model.simulate(p, SPUR_INPUT, 0.0, cycles, noise=False, supply=(RIPPLE, RIPPLE_LOW))
    return report_spur(f"{label}, {periods} ripple period{'s' if periods > 1 else ''}", run.bits, frequency, rate,
                       vref, periods)


# ----------------------------------------------------------------------------
# Bench entry points
# ----------------------------------------------------------------------------

def run_ripple():
    """Spur of a 10 kHz ripple on the transistors and on the model."""
    corner, runner = _corner(), _runner()
    rate, vref = corner["fclk"], corner["vrefh"] - corner["vrefl"]
    frequency = folded(RIPPLE_LOW, rate)

    # Transistors
    bits = transistor_bits(runner, corner, RIPPLE_LOW)
    transistors = report_spur("transistors", bits, frequency, rate, vref)

    # Model with the coupling of the nominal devices and of the worst sample
    # The model's own figure is read over a longer record, so that its idle
    # pattern adds less to the comparison than the transistors' one period.
    p = _parameters(runner, corner)
    sample, worst_db, gain, slope = worst_psr_sample(runner)
    print(f"worst psr sample {sample} of {PSR_SAMPLES}: {worst_db:.2f} dB, supply gain {gain:.4g} at x1 = 0, "
          f"moving by {slope:.4g} per V of x1")
    worst = replace(p, supply_gain=gain, supply_slope=slope)
    for label, q in (("model, nominal coupling", p), ("model, worst sample coupling", worst)):
        model_spur(q, label, frequency, rate, vref, 1)
    nominal = model_spur(p, "model, nominal coupling", frequency, rate, vref, MODEL_PERIODS)
    worst_model = model_spur(worst, "model, worst sample coupling", frequency, rate, vref, MODEL_PERIODS)

    # The same fit without ripple reads the idle pattern's own content at the
    # spur frequency, which bounds how well a spur is read.
    quiet = model.simulate(p, SPUR_INPUT, 0.0, SETTLE_CYCLES + MODEL_PERIODS * RECORD_CYCLES, noise=False)
    for periods in (1, MODEL_PERIODS):
        print(f"model without ripple, {periods} ripple periods: "
              f"{spur(window(quiet.bits, periods), frequency, rate, vref)[0] * 1e6:.2f} uV at {frequency / 1e3:.2f} kHz")

    print(f"rejection_db = {transistors:.3f}")
    print(f"model_rejection_db = {nominal:.3f}")
    print(f"model_worst_rejection_db = {worst_model:.3f}")
    print(f"model_difference_db = {abs(nominal - transistors):.3f}")


def run_nyquist():
    """Spur of a ripple near fs/2 on the transistors, where it moves the DAC and flip-flop edges."""
    corner, runner = _corner(), _runner()
    rate, vref = corner["fclk"], corner["vrefh"] - corner["vrefl"]
    bits = transistor_bits(runner, corner, RIPPLE_NYQUIST)
    rejection = report_spur("transistors", bits, folded(RIPPLE_NYQUIST, rate), rate, vref)
    print(f"rejection_db = {rejection:.3f}")


ENTRIES = {"ripple": run_ripple, "nyquist": run_nyquist}


def main(argv):
    return run_entry("matin.spur", ENTRIES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
