# ----------------------------------------------------------------------------
# measure.py               Figures from MATIN bench waveforms
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from matin import netlist

# Bench window and limits
FIRST_CYCLE      = 33       # first counted cycle after reset release
WINDOW_CYCLES    = 128      # counted cycles, weights 1..64..1
OPERATING_LIMIT  = 0.020    # V, single-ended distance from the intended operating point
LINEAR_SWING     = 0.125    # V, single-ended output excursion in normal operation
COMMON_LIMIT     = 0.050    # V, output common mode against its settled value
COMMON_SETTLED   = 0.005    # V, output common mode within this of its final value
LONGEST_RUN      = 8        # equal bits in a row that still count as normal operation
RELEASE_MARGIN   = 0.125    # periods, least distance of the reset release from either clock edge
NO_LOOP_DB       = -40      # dB, a loop gain that never reaches this is a broken injection
FINAL_CYCLES     = 16       # last cycles of a start-up run, whose mean is the settled value
PSR_FREQUENCY    = 10e3     # Hz
MARGIN_FREQUENCY = 50e6     # Hz, the unity-gain row's limit
RC_FREQUENCY     = 50e3     # Hz, where an integrator's R C is read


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


def read_raw(path):
    """(names, values) of an ngspice ASCII raw file of real vectors; values has one row a point.

    Names may hold spaces, and ngspice writes some names twice, so they are kept as a list.
    """
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BadData(f"{path} has no variable list")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BadData(f"{path} does not give its numbers of variables and points") from None
    if header.get("Flags") != "real":
        raise BadData(f"{path} holds {header.get('Flags')!r} vectors where real ones were expected")
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) < 3 or fields[0].strip() != str(len(names)):
            raise BadData(f"{path}: variable line {line!r} is garbled")
        names.append(fields[1])
    start = number + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise BadData(f"{path} has no values after its {count} variables")
    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise BadData(f"{path} holds {len(words)} numbers where {points * (count + 1)} were expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BadData(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise BadData(f"{path} has misnumbered points or values that are not finite")
    return names, table[:, 1:]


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
    """The signal at each rising clock edge after reset release, cycle 1 first.

    The release must fall while the clock is low and clear of both edges. FF1 then leaves reset
    before its first falling edge, so cycle 1 carries the reset state of d and cycle k the decision
    taken at cycle k - 1.
    """
    releases = crossings(time, reset_n, vdd / 2)
    if len(releases) != 1:
        raise BadData(f"reset was released {len(releases)} times, where once was expected")
    release = releases[0]
    rising = crossings(time, clock, vdd / 2)
    falling = crossings(time, clock, vdd / 2, rising=False)
    if len(rising) < 2 or not np.any(falling <= release) or not np.any(rising > release):
        raise BadData("the clock has no falling edge before the reset release or no rising edge after it")
    period = np.median(np.diff(rising))
    last_fall = falling[falling <= release][-1]
    next_rise = rising[rising > release][0]
    if np.any((rising > last_fall) & (rising <= release)):
        raise BadData("reset is released while the clock is high")
    if min(release - last_fall, next_rise - release) < RELEASE_MARGIN * period:
        raise BadData(f"reset is released {(release - last_fall) * 1e9:.2f} ns after a falling clock edge and "
                      f"{(next_rise - release) * 1e9:.2f} ns before a rising one, inside the recovery race")
    edges = rising[rising > release]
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


def dc_error_pct(bits, vin_fs, first=FIRST_CYCLE):
    """Distance of the weighted bitstream mean from the input, in percent of full scale."""
    return abs(bitstream_mean(bits, first) - vin_fs) * 100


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

    The input inverters' gate-drain capacitance feeds the drive forward to the output, so above the
    crossover the gain levels off under 1 and can graze 1 again. The first fall is the crossover.
    """
    magnitude = np.abs(response)
    ugf, _ = unity_crossing(frequency, magnitude, last=False)
    return float(20 * np.log10(magnitude[0])), ugf


def gain_at(frequency, response, at):
    """|A| in dB at a frequency inside the sweep, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BadData(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not reach {at:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise BadData("the response has a zero magnitude")
    level = np.interp(np.log10(at), np.log10(frequency), np.log10(magnitude))
    return float(20 * level)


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


def disk_margin(loop):
    """Symmetric disk margin as a phase, 2 atan(min |1 + T| / |1 - T|), in degrees.

    At a 0 dB crossing the ratio is tan(PM/2), so the figure equals the phase margin where the
    crossing is the loop's closest approach to -1 and is smaller otherwise. It needs no crossing.
    """
    loop = np.asarray(loop)
    with np.errstate(divide="ignore"):
        ratio = np.abs(1 + loop) / np.abs(1 - loop)
    return float(np.degrees(2 * np.arctan(np.min(ratio))))


def common_mode_margin(frequency, loop):
    """(peak gain in dB, (phase margin, crossover) or None without a crossing, disk margin in degrees)."""
    peak_db = float(20 * np.log10(np.max(np.abs(loop))))
    if peak_db < NO_LOOP_DB:
        raise BadData(f"the common-mode loop gain peaks at {peak_db:.1f} dB, so the injection sees no loop")
    try:
        crossing = phase_margin(frequency, loop)
    except Void:
        crossing = None
    return peak_db, crossing, disk_margin(loop)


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


def read_gm(path):
    """{x1 target: {device: gm}} from the psr bench's lines of target, device and gm."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            target, device, gm = float(words[0]), words[1], float(words[2])
        except (IndexError, ValueError):
            raise BadData(f"{path}:{number} is not a line of target, device and gm") from None
        if len(words) != 3 or not math.isfinite(gm):
            raise BadData(f"{path}:{number} is not a line of target, device and gm")
        if device in points.setdefault(target, {}):
            raise BadData(f"{path}:{number} repeats {device}")
        points[target][device] = gm
    if not points:
        raise BadData(f"{path} is empty")
    return points


def pair_shares(gm, roles):
    """(input, diode, cross) shares of the gm-weighted PMOS mismatch, as fractions.

    Each share is the PMOS gm on outp less that on outn, over gm1, the mean of INV1's and INV2's
    NMOS plus PMOS gm. Their sum is delta, the supply error at the OTA gates that the PMOS devices
    alone would give. The integrator input sees twice the gate error, because the input and DAC1
    resistors both load the summing node.
    """
    def total(key):
        try:
            return sum(gm[name] for name in roles[key])
        except KeyError as missing:
            raise BadData(f"no gm for {missing}") from None

    gm1 = sum(total(("input", polarity, output)) for polarity in "np" for output in ("outp", "outn")) / 2
    if gm1 <= 0:
        raise BadData("the input inverters have no transconductance")
    return tuple((total((pair, "p", "outp")) - total((pair, "p", "outn"))) / gm1 for pair in ("input", "diode", "cross"))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def device_densities(names, values, device_names):
    """Output noise density of each device, from its total vector onoise_NAME.

    ngspice also writes each device's sources under longer names that start with the total's, so only
    the exact name is taken, and it must be there exactly once.
    """
    columns = []
    for device in device_names:
        found = [index for index, name in enumerate(names) if name == f"onoise_{device}"]
        if len(found) != 1:
            raise BadData(f"onoise_{device} appears {len(found)} times in the noise vectors")
        columns.append(values[:, found[0]])
    return np.array(columns)


def input_noise(frequency, densities, gain):
    """rms input-referred noise over the sweep: output densities added in power, divided by the gain."""
    if len(densities) == 0:
        raise BadData("no device noise to add")
    if np.any(gain <= 0) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BadData("the noise sweep or its gain is not usable")
    power = np.sum(np.asarray(densities) ** 2, axis=0) / gain ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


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
    settled = final_values(commons)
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


def final_values(record):
    """Mean of each column over the last cycles of a start-up run."""
    return np.mean(np.asarray(record, dtype=float)[-FINAL_CYCLES:], axis=0)


def common_settle_cycle(commons):
    """First cycle (from 1) from which every integrator's output common mode stays settled.

    commons holds one row a cycle and one column an integrator. Settled means within COMMON_SETTLED
    of the mean over the last cycles of the run.
    """
    commons = np.asarray(commons, dtype=float)
    if commons.ndim != 2 or len(commons) < 2 * FINAL_CYCLES or not np.all(np.isfinite(commons)):
        raise BadData("the common-mode record is too short, not one column an integrator, or not finite")
    bad = np.nonzero(np.any(np.abs(commons - final_values(commons)) > COMMON_SETTLED, axis=1))[0]
    if not len(bad):
        return 1
    if bad[-1] >= len(commons) - FINAL_CYCLES:
        raise Void(f"an output common mode still moves at cycle {bad[-1] + 1} of {len(commons)}")
    return int(bad[-1] + 2)


def cycle_means(time, edges, signal):
    """Mean of the signal over each whole cycle between consecutive edges."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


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

def print_figure(name, compute):
    """Print one figure, or void with its reason, so that a void figure leaves the others standing."""
    try:
        value = compute()
    except Void as reason:
        print(f"void: {reason}")
        value = "void"
    print(f"{name} = {value}")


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


def window_first():
    """First counted cycle, from the bench parameter window_first where it is set."""
    value = os.environ.get("SIGNOFF_WINDOW_FIRST")
    if value is None:
        return FIRST_CYCLE
    try:
        first = float(value)
    except ValueError:
        raise BadData(f"SIGNOFF_WINDOW_FIRST = {value!r} is not a number") from None
    if not (math.isfinite(first) and first == int(first) and first >= 1):
        raise BadData(f"SIGNOFF_WINDOW_FIRST = {value!r} is not a cycle number from 1")
    return int(first)


def run_dc_error():
    vdd, vin_fs, first = _setting("vdd"), _setting("vin_fs"), window_first()
    time, clock, reset_n, bitstream, x1p, x1n, x2p, x2n = _transient("modulator.txt")
    edges, levels = cycle_samples(time, clock, reset_n, bitstream, vdd)
    bits = bits_from_levels(levels, vdd)
    swing = cycle_extremes(time, edges, (x1p - x1n) / 2)
    window = slice(first - 1, first - 1 + WINDOW_CYCLES)
    print(f"mean_fs = {bitstream_mean(bits, first):.6f}")
    print(f"x1_peak_mv = {np.max(swing[window]) * 1e3:.3f}")
    print(f"error_pct = {dc_error_pct(bits, vin_fs, first):.4f}")


def run_startup():
    vdd = _setting("vdd")
    time, clock, reset_n, bitstream, x1p, x1n, x2p, x2n = _transient("modulator.txt")
    edges, levels = cycle_samples(time, clock, reset_n, bitstream, vdd)
    bits = bits_from_levels(levels, vdd)
    swings = np.maximum(cycle_extremes(time, edges, (x1p - x1n) / 2), cycle_extremes(time, edges, (x2p - x2n) / 2))
    commons = np.column_stack([np.interp(edges, time, (x1p + x1n) / 2), np.interp(edges, time, (x2p + x2n) / 2)])

    # Common mode as cycle means, which the comparator's kickback does not move
    means = np.column_stack([cycle_means(time, edges, (x1p + x1n) / 2), cycle_means(time, edges, (x2p + x2n) / 2)])
    if len(means) < FIRST_CYCLE + FINAL_CYCLES:
        raise BadData(f"the run has {len(means)} whole cycles, too few to settle after cycle {FIRST_CYCLE}")
    for column, name in enumerate(("x1", "x2")):
        print(f"{name}_cm_first_mv = {means[FIRST_CYCLE - 1, column] * 1e3:.2f}")
        print(f"{name}_cm_end_mv = {final_values(means)[column] * 1e3:.2f}")

    print_figure("settle_cycles", lambda: settle_cycle(bits, swings, commons))
    print_figure("cm_settle_cycles", lambda: common_settle_cycle(means))


def _integrator1(kinds):
    """integrator1's devices of these kinds in the netlist that the run simulated."""
    try:
        return netlist.cell_devices(_folder() / "cells.spice", "integrator1", "xint1", kinds)
    except netlist.NetlistError as reason:
        raise BadData(str(reason)) from None


def run_ota_ac():
    check_operating_points(_folder() / "oppoint.txt")
    frequency, response = read_complex(_folder() / "ota_ac.txt")
    gain_db, ugf = gain_and_ugf(frequency, response)
    print(f"gain_db = {gain_db:.3f}")
    print(f"ugf_mhz = {ugf / 1e6:.3f}")
    print(f"gain_50mhz_db = {gain_at(frequency, response, MARGIN_FREQUENCY):.3f}")


def run_offset():
    point = check_operating_points(_folder() / "oppoint.txt")
    if len(point) != 1:
        raise BadData(f"oppoint.txt holds {len(point)} operating points where one was expected")
    print(f"offset_mv = {point[0, 4] * 1e3:.5g}")


def noise_vectors(folder):
    """(names, values, frequency, gain from input to output) of a noise bench's spectra."""
    names, values = read_raw(Path(folder) / "noise_spectra.raw")
    columns = {}
    for wanted in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if names.count(wanted) != 1:
            raise BadData(f"the noise vectors hold {wanted} {names.count(wanted)} times")
        columns[wanted] = values[:, names.index(wanted)]
    return names, values, columns["frequency"], columns["onoise_spectrum"] / columns["inoise_spectrum"]


def run_noise():
    names, values, frequency, gain = noise_vectors(_folder())

    # Every MOS in integrator1 is the OTA or an idle reset device, and every rppd is R1.
    mos = [device.name for device in _integrator1(netlist.MOS)]
    resistors = [device.name for device in _integrator1(("rppd",))]
    ota = input_noise(frequency, device_densities(names, values, mos), gain)
    r1 = input_noise(frequency, device_densities(names, values, resistors), gain)
    print(f"noise_mos_count = {len(mos)}")
    print(f"noise_rppd_count = {len(resistors)}")
    print(f"noise_ota_uv = {ota * 1e6:.4f}")
    print(f"noise_r1_uv = {r1 * 1e6:.4f}")


def run_stability():
    check_operating_points(_folder() / "oppoint.txt")
    for stage in (1, 2):
        frequency, tv, ti = read_pair(_folder() / f"loop{stage}.txt")
        margin, crossover = phase_margin(frequency, middlebrook(tv, ti))
        print(f"crossover{stage}_mhz = {crossover / 1e6:.3f}")
        print(f"pm{stage}_deg = {margin:.2f}")
    for stage in (1, 2):
        frequency, tv, ti = read_pair(_folder() / f"cmloop{stage}.txt")
        peak_db, crossing, margin = common_mode_margin(frequency, middlebrook(tv, ti))
        print(f"cm{stage}_peak_db = {peak_db:.2f}")
        if crossing is None:
            print(f"cm{stage}: below 0 dB at every frequency, so no phase margin")
        else:
            print(f"cm{stage}_crossover_mhz = {crossing[1] / 1e6:.3f}")
            print(f"cm{stage}_pm_deg = {crossing[0]:.2f}")
        print(f"cm{stage}_margin_deg = {margin:.2f}")


def run_psr():
    points = check_operating_points(_folder() / "oppoint.txt")
    rows = read_table(_folder() / "psr.txt", 6)
    if len(rows) != len(points):
        raise BadData("psr.txt and oppoint.txt hold different numbers of operating points")
    for target, _, _, _, a_in, a_vdd in rows:
        print(f"psr_at_{'m' if target < 0 else 'p'}{abs(target) * 1e3:.0f}mv_db = {rejection_db(a_in, a_vdd):.3f}")
    worst, target = worst_rejection(rows)
    print(f"psr_db = {worst:.3f}")

    # Pair shares at x1 = 0
    # Away from zero the loads carry a systematic imbalance of a few percent
    # that cancels between the diode and cross pairs, so the mismatch shares
    # are read where the outputs are balanced.
    try:
        roles = netlist.ota_inverters(_integrator1(netlist.MOS))
    except netlist.NetlistError as reason:
        raise BadData(str(reason)) from None
    points = read_gm(_folder() / "gm.txt")
    if set(points) != set(rows[:, 0]):
        raise BadData("gm.txt and psr.txt hold different operating points")
    if 0.0 not in points:
        raise BadData("gm.txt holds no devices at x1 = 0")
    shares = pair_shares(points[0.0], roles)
    delta = sum(shares)
    for name, share in zip(("inv12", "diode", "cross"), shares):
        print(f"delta_{name}_pct = {share * 100:.4f}")
    print(f"delta_pct = {delta * 100:.4f}")
    if delta != 0:
        print(f"delta_rejection_db = {-20 * math.log10(abs(delta)):.3f}")

def run_int1_rc():
    check_operating_points(_folder() / "oppoint.txt")
    tau = time_constant(*read_complex(_folder() / "int1_rc.txt"))
    print(f"tau_us = {tau * 1e6:.4f}")


# ----------------------------------------------------------------------------
# Pin loads
# ----------------------------------------------------------------------------

def pin_resistances(points):
    """(per-side input resistance, p against n mismatch in percent, per-side common-mode resistance).

    points holds three lines of step_differential step_common v_p v_n i_p i_n i_refh i_refl: the
    nominal point, a differential step and a common-mode step, currents out of the sources.
    """
    points = np.asarray(points, dtype=float)
    if points.shape != (3, 8):
        raise BadData(f"the DC points hold {points.shape} values where 3 lines of 8 were expected")
    nominal, differential, common = points
    if nominal[0] or nominal[1] or not differential[0] or differential[1] or common[0] or not common[1]:
        raise BadData("the DC points are not the nominal, differential and common-mode steps in that order")

    def resistance(step, side):
        current = step[4 + side] - nominal[4 + side]
        if current == 0:
            raise Void("an input step drew no current")
        return (step[2 + side] - nominal[2 + side]) / current

    positive, negative = resistance(differential, 0), resistance(differential, 1)
    mean = (positive + negative) / 2
    common_mode = (resistance(common, 0) + resistance(common, 1)) / 2
    return mean, 100 * (positive - negative) / mean, common_mode


def window_charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoidal on the simulator's own steps."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BadData(f"the window {start:.3g} s to {stop:.3g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def reference_charges(time, d, d3, currents, vdd, before=2e-9, quiet=20e-9):
    """Charge per edge of d and of d3 drawn from each reference above its quiet current.

    d and d3 must rise and fall once each. Every window opens before its edge and closes the same
    time before the next edge, or at the end of the record. Returns ({(signal, reference): mean
    charge of the rising and falling edge}, largest single-edge charge, quiet currents).
    """
    edges = []
    for name, signal in (("d", d), ("d3", d3)):
        rising, falling = crossings(time, signal, vdd / 2), crossings(time, signal, vdd / 2, False)
        if len(rising) != 1 or len(falling) != 1:
            raise BadData(f"{name} has {len(rising)} rising and {len(falling)} falling edges where one each was expected")
        edges += [(rising[0], name), (falling[0], name)]
    edges.sort()
    first = edges[0][0] - before
    if first - quiet < time[0]:
        raise BadData("the record holds no quiet time before the first edge")
    baselines = [window_charge(time, current, first - quiet, first) / quiet for current in currents]

    charges, largest = {}, 0.0
    for index, (edge, name) in enumerate(edges):
        stop = edges[index + 1][0] - before if index + 1 < len(edges) else time[-1]
        for reference, (current, baseline) in enumerate(zip(currents, baselines)):
            excess = current - baseline
            charge = window_charge(time, excess, edge - before, stop)
            tail = window_charge(time, excess, stop - (stop - edge + before) / 10, stop)
            if abs(tail) > 0.01 * abs(charge):
                raise Void(f"the reference current after the {name} edge at {edge * 1e9:.1f} ns has not settled")
            charges.setdefault((name, reference), []).append(charge)
            largest = max(largest, abs(charge))
    return {key: float(np.mean(value)) for key, value in charges.items()}, largest, baselines


def run_pins():
    check_operating_points(_folder() / "oppoint.txt")
    points = read_table(_folder() / "pins_dc.txt", 8)
    resistance, mismatch, common_mode = pin_resistances(points)
    print(f"r_in_kohm = {resistance / 1e3:.3f}")
    print(f"r_in_match_pct = {mismatch:.4f}")
    print(f"r_cm_kohm = {common_mode / 1e3:.3f}")

    # refl takes current in, so its load is the current into its source
    refh_load, refl_load = points[0, 6], -points[0, 7]
    print(f"refh_load_ua = {refh_load * 1e6:.4f}")
    print(f"refl_load_ua = {refl_load * 1e6:.4f}")
    print(f"ref_load_ua = {max(abs(refh_load), abs(refl_load)) * 1e6:.4f}")

    table = read_table(_folder() / "pins_tran.txt", 8)
    if not all(np.array_equal(table[:, 0], table[:, column]) for column in (2, 4, 6)):
        raise BadData("pins_tran.txt holds vectors on different time points")
    time = table[:, 0]
    charges, largest, _ = reference_charges(time, table[:, 1], table[:, 3], (table[:, 5], -table[:, 7]),
                                            _setting("vdd"))
    for (name, reference), charge in sorted(charges.items()):
        print(f"{('refh', 'refl')[reference]}_charge_{name}_fc = {charge * 1e15:.3f}")
    print(f"charge_edge_fc = {largest * 1e15:.3f}")

    # The busiest bitstream moves d and d3 once every period.
    busy = max(abs(load) + (abs(charges[("d", reference)]) + abs(charges[("d3", reference)])) * _setting("fclk")
               for reference, load in enumerate((refh_load, refl_load)))
    print(f"ref_busy_ua = {busy * 1e6:.4f}")


ENTRIES = {"dc_error": run_dc_error, "startup": run_startup, "ota_ac": run_ota_ac, "stability": run_stability,
           "psr": run_psr, "offset": run_offset, "noise": run_noise, "int1_rc": run_int1_rc, "pins": run_pins}
FIGURES = {"dc_error": ["error_pct"], "startup": ["settle_cycles", "cm_settle_cycles"],
           "ota_ac": ["gain_db", "ugf_mhz", "gain_50mhz_db"],
           "stability": ["pm1_deg", "pm2_deg", "cm1_margin_deg", "cm2_margin_deg"], "psr": ["psr_db"],
           "offset": ["offset_mv"], "noise": ["noise_ota_uv", "noise_r1_uv"], "int1_rc": ["tau_us"],
           "pins": ["r_in_kohm", "r_in_match_pct", "r_cm_kohm", "ref_load_ua", "charge_edge_fc", "ref_busy_ua"]}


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
