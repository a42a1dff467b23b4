# ----------------------------------------------------------------------------
# measure.py               Figures from MATIN bench waveforms
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

# Bench window and limits
FIRST_CYCLE     = 33       # first counted cycle after reset release
WINDOW_CYCLES   = 128      # counted cycles, weights 1..64..1
OPERATING_LIMIT = 0.020    # V, single-ended distance from the intended operating point
LINEAR_SWING    = 0.125    # V, single-ended output excursion in normal operation
COMMON_LIMIT    = 0.050    # V, output common mode against its settled value
LONGEST_RUN     = 8        # equal bits in a row that still count as normal operation
PSR_FREQUENCY   = 10e3     # Hz
RC_FREQUENCY    = 50e3     # Hz, where an integrator's R C is read


class BadData(Exception):
    """A bench file is missing, garbled or too short to give its figure."""


class Void(Exception):
    """The circuit was not at the operating point that the figure assumes."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a whitespace-separated file of floats, each with this many columns."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BadData(f"{path}:{number} is not a line of numbers") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise BadData(f"{path}:{number} has {len(values)} values where {columns} finite ones were expected")
        rows.append(values)
    if not rows:
        raise BadData(f"{path} is empty")
    return np.array(rows)


def read_complex(path):
    """(frequency, response) from ngspice wrdata of one complex vector."""
    table = read_table(path, 3)
    frequency = table[:, 0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BadData(f"{path} holds no rising frequency sweep")
    return frequency, table[:, 1] + 1j * table[:, 2]


def read_pair(path):
    """(frequency, tv, ti) from ngspice wrdata of two complex vectors."""
    table = read_table(path, 6)
    if not np.array_equal(table[:, 0], table[:, 3]):
        raise BadData(f"{path} holds two sweeps on different frequencies")
    frequency = table[:, 0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BadData(f"{path} holds no rising frequency sweep")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


# ----------------------------------------------------------------------------
# Clocked waveforms
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def cycle_samples(time, clock, reset_n, signal, vdd):
    """The signal at each rising clock edge after reset release, cycle 1 first."""
    releases = crossings(time, reset_n, vdd / 2)
    if len(releases) != 1:
        raise BadData(f"reset was released {len(releases)} times, where once was expected")
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges > releases[0]]
    return edges, np.interp(edges, time, signal)


def bits_from_levels(levels, vdd):
    """Logic value of each sampled level, which must be clearly high or low."""
    levels = np.asarray(levels)
    unclear = np.nonzero((levels > 0.2 * vdd) & (levels < 0.8 * vdd))[0]
    if len(unclear):
        raise BadData(f"the bitstream is between levels at cycle {unclear[0] + 1}")
    return (levels > vdd / 2).astype(int)


# ----------------------------------------------------------------------------
# DC accuracy
# ----------------------------------------------------------------------------

def triangular_weights(count=WINDOW_CYCLES):
    """1, 2, ... count/2, count/2, ... 2, 1."""
    if count < 2 or count % 2:
        raise ValueError("a triangular window needs an even count of two or more")
    half = np.arange(1, count // 2 + 1)
    return np.concatenate([half, half[::-1]])


def bitstream_mean(bits, first=FIRST_CYCLE, count=WINDOW_CYCLES):
    """Triangular-weighted mean of the bipolar bitstream over the window; bits[0] is cycle 1."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise BadData("the bitstream holds values other than 0 and 1")
    window = bits[first - 1:first - 1 + count]
    if len(window) < count:
        raise BadData(f"the bitstream has {len(bits)} cycles, too few for cycles {first} to {first + count - 1}")
    weights = triangular_weights(count)
    return float(np.sum(weights * (2 * window - 1)) / np.sum(weights))


def dc_error_pct(bits, vin_fs):
    """Distance of the weighted bitstream mean from the input, in percent of full scale."""
    return abs(bitstream_mean(bits) - vin_fs) * 100


# ----------------------------------------------------------------------------
# Operating point of the AC benches
# ----------------------------------------------------------------------------

def check_operating_points(path):
    """Raise Void where an integrator output is more than the limit from its intended point."""
    table = read_table(path, 6)
    for x1, x2, x1_target, x2_target, _, _ in table:
        for name, value, target in (("x1", x1, x1_target), ("x2", x2, x2_target)):
            if abs(value - target) / 2 > OPERATING_LIMIT:
                raise Void(f"{name} sits at {value * 1e3:.1f} mV against {target * 1e3:.1f} mV intended")
    return table


# ----------------------------------------------------------------------------
# Gain, unity-gain frequency and phase margin
# ----------------------------------------------------------------------------

def unity_crossing(frequency, magnitude, last=True):
    """Frequency of the last (or first) fall of the magnitude through 1, interpolated on log axes."""
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise Void("the magnitude never falls through 1 in the sweep")
    index = falls[-1] if last else falls[0]
    lf, lm = np.log10(frequency[index:index + 2]), np.log10(magnitude[index:index + 2])
    return float(10 ** (lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0]))), index


def gain_and_ugf(frequency, response):
    """(gain in dB at the first frequency, unity-gain frequency in Hz).

    In place, C1 feeds the gate forward to the output, so above the crossover the gain settles near
    C1/(C1 + CL), just under 1, and can graze 1 again. The first fall is the OTA's own crossover.
    """
    magnitude = np.abs(response)
    ugf, _ = unity_crossing(frequency, magnitude, last=False)
    return float(20 * np.log10(magnitude[0])), ugf


def middlebrook(tv, ti):
    """Loop gain from the voltage- and current-injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """(phase margin in degrees, crossover in Hz) at the last 0 dB crossing of the loop gain."""
    magnitude = np.abs(loop)
    crossover, index = unity_crossing(frequency, magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    step = (np.log10(crossover) - np.log10(frequency[index])) / (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    at_crossover = phase[index] + step * (phase[index + 1] - phase[index])
    return float(180 + at_crossover), crossover


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def rejection_db(from_input, from_supply):
    """Input-referred rejection: gain from the input over gain from the supply."""
    if from_input <= 0 or from_supply <= 0:
        raise BadData("a gain magnitude is not positive")
    return 20 * math.log10(from_input / from_supply)


def worst_rejection(rows):
    """(worst rejection in dB, its x1 target) over rows of x1_target x1 x2 gate1 a_in a_vdd."""
    figures = [(rejection_db(a_in, a_vdd), target) for target, _, _, _, a_in, a_vdd in rows]
    return min(figures)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settle_cycle(bits, swings, commons):
    """First cycle (from 1) from which every later cycle is in normal operation.

    swings holds each cycle's largest single-ended excursion of either integrator, and commons each
    cycle's output common modes (one column an integrator).
    """
    bits, swings, commons = np.asarray(bits), np.asarray(swings), np.asarray(commons, dtype=float)
    count = len(bits)
    if count < 2 * LONGEST_RUN or len(swings) != count or len(commons) != count:
        raise BadData("the start-up record is too short or its columns differ in length")
    settled = np.mean(commons[-LONGEST_RUN * 2:], axis=0)
    normal = (swings <= LINEAR_SWING) & np.all(np.abs(commons - settled) <= COMMON_LIMIT, axis=1)
    run = 1
    for index in range(1, count):
        run = run + 1 if bits[index] == bits[index - 1] else 1
        if run > LONGEST_RUN:
            normal[index - run + 1:index + 1] = False
    bad = np.nonzero(~normal)[0]
    if not len(bad):
        return 1
    if bad[-1] >= count - LONGEST_RUN * 2:
        raise Void(f"the modulator is still out of normal operation at cycle {bad[-1] + 1} of {count}")
    return int(bad[-1] + 2)


def cycle_extremes(time, edges, signal):
    """Largest absolute value of the signal within each cycle that starts at an edge."""
    bounds = np.append(edges, edges[-1] + np.median(np.diff(edges)))
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        result.append(np.max(np.abs(signal[inside])) if np.any(inside) else abs(np.interp(start, time, signal)))
    return np.array(result)


# ----------------------------------------------------------------------------
# Integrator time constant
# ----------------------------------------------------------------------------

def time_constant(frequency, response, at=RC_FREQUENCY):
    """R C from the integrator's |H| = 1/(2 pi f R C) at one frequency, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BadData(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise BadData("the response is zero at some frequency")
    level = math.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude)))
    return 1 / (2 * math.pi * at * level)


# ----------------------------------------------------------------------------
# Bench entry points
# ----------------------------------------------------------------------------

def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def _setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BadData(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise BadData(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None


def _transient(name):
    """time, clk, rst_n, bs, x1p, x1n, x2p, x2n from the bench's wrdata file."""
    table = read_table(_folder() / name, 14)
    if not np.array_equal(table[:, 0], table[:, 12]):
        raise BadData(f"{name} holds vectors on different time points")
    return [table[:, 0]] + [table[:, column] for column in range(1, 14, 2)]


def run_dc_error():
    vdd, vin_fs = _setting("vdd"), _setting("vin_fs")
    time, clock, reset_n, bitstream, x1p, x1n, x2p, x2n = _transient("modulator.txt")
    edges, levels = cycle_samples(time, clock, reset_n, bitstream, vdd)
    bits = bits_from_levels(levels, vdd)
    swing = cycle_extremes(time, edges, (x1p - x1n) / 2)
    window = slice(FIRST_CYCLE - 1, FIRST_CYCLE - 1 + WINDOW_CYCLES)
    print(f"mean_fs = {bitstream_mean(bits):.6f}")
    print(f"x1_peak_mv = {np.max(swing[window]) * 1e3:.3f}")
    print(f"error_pct = {dc_error_pct(bits, vin_fs):.4f}")


def run_startup():
    vdd = _setting("vdd")
    time, clock, reset_n, bitstream, x1p, x1n, x2p, x2n = _transient("modulator.txt")
    edges, levels = cycle_samples(time, clock, reset_n, bitstream, vdd)
    bits = bits_from_levels(levels, vdd)
    swings = np.maximum(cycle_extremes(time, edges, (x1p - x1n) / 2), cycle_extremes(time, edges, (x2p - x2n) / 2))
    commons = np.column_stack([np.interp(edges, time, (x1p + x1n) / 2), np.interp(edges, time, (x2p + x2n) / 2)])
    print(f"x1_common_mv = {commons[-1, 0] * 1e3:.2f}")
    print(f"x2_common_mv = {commons[-1, 1] * 1e3:.2f}")
    print(f"settle_cycles = {settle_cycle(bits, swings, commons)}")


def run_ota_ac():
    check_operating_points(_folder() / "oppoint.txt")
    gain_db, ugf = gain_and_ugf(*read_complex(_folder() / "ota_ac.txt"))
    print(f"gain_db = {gain_db:.3f}")
    print(f"ugf_mhz = {ugf / 1e6:.3f}")


def run_stability():
    check_operating_points(_folder() / "oppoint.txt")
    for stage in (1, 2):
        frequency, tv, ti = read_pair(_folder() / f"loop{stage}.txt")
        margin, crossover = phase_margin(frequency, middlebrook(tv, ti))
        print(f"crossover{stage}_mhz = {crossover / 1e6:.3f}")
        print(f"pm{stage}_deg = {margin:.2f}")


def run_psr():
    points = check_operating_points(_folder() / "oppoint.txt")
    rows = read_table(_folder() / "psr.txt", 6)
    if len(rows) != len(points):
        raise BadData("psr.txt and oppoint.txt hold different numbers of operating points")
    for target, _, _, _, a_in, a_vdd in rows:
        print(f"psr_at_{'m' if target < 0 else 'p'}{abs(target) * 1e3:.0f}mv_db = {rejection_db(a_in, a_vdd):.3f}")
    worst, target = worst_rejection(rows)
    print(f"psr_db = {worst:.3f}")


def run_int1_rc():
    check_operating_points(_folder() / "oppoint.txt")
    tau = time_constant(*read_complex(_folder() / "int1_rc.txt"))
    print(f"tau_us = {tau * 1e6:.4f}")


ENTRIES = {"dc_error": run_dc_error, "startup": run_startup, "ota_ac": run_ota_ac, "stability": run_stability, "psr": run_psr,
           "int1_rc": run_int1_rc}
FIGURES = {"dc_error": ["error_pct"], "startup": ["settle_cycles"], "ota_ac": ["gain_db", "ugf_mhz"],
           "stability": ["pm1_deg", "pm2_deg"], "psr": ["psr_db"], "int1_rc": ["tau_us"]}


def main(argv):
    if len(argv) != 1 or argv[0] not in ENTRIES:
        print(f"usage: python3 -m matin.measure {{{','.join(ENTRIES)}}}", file=sys.stderr)
        return 2
    try:
        ENTRIES[argv[0]]()
    except Void as reason:
        # The figure is printed without a value, so the row is missed rather than met.
        print(f"void: {reason}")
        for figure in FIGURES[argv[0]]:
            print(f"{figure} = void")
        return 0
    except BadData as reason:
        print(f"measure failed: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
