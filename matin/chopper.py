# ----------------------------------------------------------------------------
# chopper.py               Model of a chopped first OTA
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from matin import extract, measure, model, netlist, spectrum
from matin.measure import BadData, Void
from matin.model import INPUTS, STATES, ModelError, Result, residual

# Study settings
DIVIDERS       = (2, 4, 8)     # chopping at fclk/2, fclk/4 and fclk/8
SNDR_LEVEL     = 0.5           # of full scale, -6 dBFS
SNDR_TONE      = 5e3           # Hz, nearest tone prime to the record is taken
SNDR_CYCLES    = 1 << 16
RIPPLE         = 0.02          # V peak on VDD
RIPPLE_TONE    = 10e3          # Hz
RIPPLE_LEVELS  = (-0.5, 0.5)   # of full scale, DC, where x1 sits near -59 and +59 mV
RIPPLE_CYCLES  = 1 << 16
DC_LEVELS      = (-0.5, 0.5)   # of full scale
OFFSET_PROBE   = 0.1234        # of full scale, off the levels where the loop locks into a short pattern
DC_CYCLES      = 1 << 15
OFFSET_LIMIT   = 1.35e-3       # V, the int1_offset row's bound
SEED           = 1

# Worst psr sample
# Slow, sample 19 of the psr row's 20: x1 target in V, then the gains to x1
# from the input and from VDD at 10 kHz. The x1 = 0 row is the offset's
# dependence on VDD, and the change across x1 is the OTA gain's.
WORST_PSR = ((-0.059, 12.0130, 0.1066640),
             (0.000,  12.0552, 0.0627219),
             (0.059,  12.0016, 0.0174383))


@dataclass
class Chopping:
    """Chopper of the first OTA and the supply coupling that goes with it.

    edge_gain and edge_offset give the change of z1 at every chopper edge,
    per volt of x1 and at x1 = 0. supply_slope is the input-referred supply
    gain per volt of x1, which follows x1 and is not chopped. With
    delayed_state set, what the OTA's delay holds at an edge comes out of it
    with the new sign.
    """
    divider:       int   = 0       # chopping at fclk/divider, 0 for none
    edge_gain:     float = 0.0
    edge_offset:   float = 0.0     # V
    supply_slope:  float = 0.0     # 1/V
    delayed_state: bool  = True


def chopper_sign(cycle, divider):
    """+1 or -1 through the cycle that starts at this rising edge."""
    if not divider:
        return 1
    return 1 if (cycle // (divider // 2)) % 2 == 0 else -1


def _check(params, chopping):
    model.check(params)
    if chopping.divider not in (0,) + DIVIDERS:
        raise ModelError(f"a chopper divider of {chopping.divider}")
    for name in ("edge_gain", "edge_offset", "supply_slope"):
        if not math.isfinite(getattr(chopping, name)):
            raise ModelError(f"chopper {name} is {getattr(chopping, name)}")
    moved = [field.name for field in fields(params) if field.name.startswith("edge_supply")
             and getattr(params, field.name)]
    if moved:
        raise ModelError(f"{', '.join(moved)} move the DAC edges, which this loop does not model")


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def simulate(params, chopping=Chopping(), amplitude=0.5, frequency=0.0, cycles=4096, seed=1, noise=True,
             supply=(0.0, 0.0), substeps=model.SUBSTEPS):
    """model.simulate from reset with the first OTA between two choppers.

    The chopper edges fall on rising clock edges, after the comparator has
    decided. The OTA sees its own offset, its static-curve residual and the
    offset's supply dependence with the chopper sign. At each edge the part of
    x1 that the OTA's delay still holds changes sign, and z1 takes the edge
    error.
    """
    _check(params, chopping)
    if cycles < 1 or substeps < 1:
        raise ModelError("cycles and substeps must be positive")
    p = params
    ts = p.period
    a, b = model.loop_matrices(p)
    chopped = chopping.divider > 0
    if chopped and noise:
        raise ModelError("the noise sequence is unchopped, so a chopped run counts noise from its density")
    if chopped and supply[0] and p.supply_gain and not p.leak1 > 0:
        raise ModelError("the supply reaches the chopped OTA's gate through leak1, which is zero")

    lengths = (p.t_ff2, p.duty * ts + p.t_ff1 - p.t_ff2, ts - p.duty * ts - p.t_ff1)
    counts = (1, substeps, substeps)
    maps = [model.discretise(a, b, length / count) for length, count in zip(lengths, counts)]
    offsets = np.cumsum((0.0,) + lengths)[:3]

    noise_values = model.noise_sequence(p, cycles, seed) if noise else np.zeros(cycles)
    ripple, ripple_frequency = supply
    full_scale = p.vref

    # Supply into the input, or onto the gate as an offset when chopped
    gate_per_input = -p.k_in / p.leak1 if chopped and p.leak1 > 0 else 0.0

    def ripple_at(time):
        return ripple * math.sin(2 * math.pi * ripple_frequency * time) if ripple else 0.0

    def u_at(time, cycle, x1):
        if frequency > 0:
            signal = amplitude * full_scale * math.sin(2 * math.pi * frequency * time)
        else:
            signal = amplitude * full_scale
        vdd = ripple_at(time)
        if vdd and not chopped:
            signal += p.supply_gain * vdd
        if vdd and chopping.supply_slope:
            signal += chopping.supply_slope * x1 * vdd
        return signal + noise_values[cycle]

    def gate1(x1, sign, time):
        value = sign * (residual(p.curve1, sign * x1) + p.offset1)
        if chopped:
            value += sign * gate_per_input * p.supply_gain * ripple_at(time)
        return value

    state = np.zeros(STATES)
    state[4:7] = -1.0
    d, d3 = 0, 0
    sign = 1

    bits = np.zeros(cycles, dtype=np.int64)
    x1_edge = np.zeros(cycles)
    x2_edge = np.zeros(cycles)
    x1_peak = np.zeros(cycles)
    x2_peak = np.zeros(cycles)
    w = np.zeros(INPUTS)

    for cycle in range(cycles):
        edge_time = cycle * ts
        x1_edge[cycle] = state[1]
        x2_edge[cycle] = state[3]

        # Comparator on the rising edge
        decision = 1 if p.polarity * (state[3] + p.offset_q) > 0 else 0
        levels = ((2 * d - 1, 2 * d3 - 1), (2 * d - 1, 2 * d - 1), (2 * decision - 1, 2 * d - 1))
        d3 = d

        # Chopper edge
        # What the OTA's delay still holds, the target less x1, comes out
        # with the new sign, so x1 moves by twice it and recovers through the
        # delay. z1 takes the charge of the switches and the OTA gates.
        new_sign = chopper_sign(cycle, chopping.divider)
        if new_sign != sign:
            x1 = state[1]
            if chopping.delayed_state:
                target = state[0] - x1 / p.gain1 - gate1(x1, sign, edge_time)
                state[1] = x1 - 2 * (target - x1)
            state[0] += chopping.edge_gain * x1 + chopping.edge_offset
            sign = new_sign

        peak1, peak2 = abs(state[1]), abs(state[3])
        for (phi, gamma), count, offset, (level, level3), segment in zip(maps, counts, offsets, levels, lengths):
            step = segment / count
            for index in range(count):
                time = edge_time + offset + (index + 0.5) * step
                w[0] = u_at(time, cycle, state[1])
                w[1] = level
                w[2] = level3
                w[3] = gate1(state[1], sign, time)
                w[4] = residual(p.curve2, state[3]) + p.offset2
                state = phi @ state + gamma @ w
                peak1 = max(peak1, abs(state[1]))
                peak2 = max(peak2, abs(state[3]))
        d = decision
        bits[cycle] = d
        x1_peak[cycle] = peak1
        x2_peak[cycle] = peak2
    return Result(bits, x1_edge, x2_edge, x1_peak, x2_peak)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def in_band_error(bits, tone, rate=spectrum.RATE, band=spectrum.BAND):
    """(signal, in-band error) of a decision record, both as powers relative to a full-scale sine.

    The DC and tone bins are refilled at the mean of the other in-band bins, so the error covers the
    whole band and an offset is not counted.
    """
    values = spectrum.bipolar(bits)
    count = len(values)
    edge = math.floor(band * count / rate + spectrum.BIN_SLACK)
    k = round(tone * count / rate)
    if abs(tone * count / rate - k) > spectrum.BIN_SLACK or not 2 * spectrum.LOBE_BINS < k <= edge:
        raise BadData(f"the tone at {tone:g} Hz is not on an in-band bin clear of DC")
    if edge < spectrum.BAND_BINS:
        raise BadData(f"{count} samples give {edge} bins in the band")
    power = spectrum.power_spectrum(values)
    lobe = spectrum.LOBE_BINS
    signal = float(np.sum(power[k - lobe:k + lobe + 1]))
    counted = np.zeros(len(power), dtype=bool)
    counted[lobe + 1:edge + 1] = True
    counted[k - lobe:k + lobe + 1] = False
    error = float(np.mean(power[counted]) * edge)
    if not (signal > 0 and error > 0):
        raise BadData("the signal or the in-band error is zero")
    return signal, error


def whole_band_sndr(signal, error, noise_v2, vref):
    """SNDR in dB from the noiseless error and an input noise power in V^2."""
    if not (signal > 0 and error >= 0 and noise_v2 >= 0 and vref > 0):
        raise BadData("a power or the reference span is not positive")
    return 10 * math.log10(signal / (error + noise_v2 / (vref ** 2 / 2)))


def spur_rejection(bits, ripple, frequency, vref, rate=spectrum.RATE):
    """Supply rejection in dB from the tone that a ripple leaves in a decision record."""
    amplitude, _, _ = spectrum.tone_fit(spectrum.bipolar(bits), frequency, rate)
    if not amplitude > 0:
        raise BadData("the ripple left no tone")
    return 20 * math.log10(ripple / (amplitude * vref))


def residual_offset(bits, level, vref):
    """Input-referred DC error in V of a record at a DC input of level times full scale.

    The mean is weighted by a triangle, as in the DC accuracy bench, so the loop's state at the
    ends of the record hardly moves it.
    """
    values = spectrum.bipolar(bits)
    weights = measure.triangular_weights(len(values) - len(values) % 2)
    values = values[:len(weights)]
    return (float(np.sum(weights * values) / np.sum(weights)) - level) * vref


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def supply_coupling(rows=WORST_PSR):
    """(input-referred gain at x1 = 0, its change per volt of x1) from psr rows of x1, a_in and a_vdd.

    The bench gives magnitudes, so a line through x1 = 0 is fitted with its sign taken from the
    two ends: |g0 + g1 x|^2 - |g0 - g1 x|^2 = 4 g0 g1 x.
    """
    table = {round(x, 6): (a_in, a_vdd) for x, a_in, a_vdd in rows}
    if len(table) != 3 or 0.0 not in table or any(not (a_in > 0 and a_vdd >= 0) for a_in, a_vdd in table.values()):
        raise BadData("the psr rows are not three points about x1 = 0 with positive gains")
    ends = sorted(x for x in table if x)
    if ends[0] != -ends[1]:
        raise BadData("the psr rows are not symmetric about x1 = 0")
    gain = {x: a_vdd / a_in for x, (a_in, a_vdd) in table.items()}
    g0, x = gain[0.0], ends[1]
    if g0 == 0:
        raise BadData("the supply gain at x1 = 0 is zero")
    return g0, (gain[x] ** 2 - gain[-x] ** 2) / (4 * g0 * x)


def flicker_fit(frequency, power):
    """(white, flicker) of power = white + flicker/f, least squares with both kept non-negative."""
    frequency, power = np.asarray(frequency, float), np.asarray(power, float)
    if len(frequency) < 3 or np.any(frequency <= 0) or np.any(~np.isfinite(power)) or np.any(power <= 0):
        raise BadData("the noise table is too short or not positive")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if white < 0:
        white, flicker = 0.0, float(np.sum(power / frequency) / np.sum(1 / frequency ** 2))
    if flicker < 0:
        white, flicker = float(np.mean(power)), 0.0
    return float(white), float(flicker)


def noise_split(folder):
    """(frequency, total, OTA, R1, OTA flicker) densities in V/sqrt(Hz) from a noise bench folder."""
    folder = Path(folder)
    names, values, frequency, gain = measure.noise_vectors(folder)
    try:
        mos = [device.name for device in netlist.cell_devices(folder / "cells.spice", "integrator1", "xint1",
                                                               netlist.MOS)]
        resistors = [device.name for device in netlist.cell_devices(folder / "cells.spice", "integrator1", "xint1",
                                                                     ("rppd",))]
    except netlist.NetlistError as reason:
        raise BadData(str(reason)) from None
    ota = np.sqrt(np.sum(measure.device_densities(names, values, mos) ** 2, axis=0)) / gain
    r1 = np.sqrt(np.sum(measure.device_densities(names, values, resistors) ** 2, axis=0)) / gain
    _, flicker = flicker_fit(frequency, ota ** 2)
    return frequency, values[:, names.index("inoise_spectrum")], ota, r1, np.sqrt(flicker / frequency)


def chopped_density(total, flicker):
    """The input density with the OTA's flicker moved out of the band."""
    remaining = np.asarray(total) ** 2 - np.asarray(flicker) ** 2
    if np.any(remaining <= 0):
        raise BadData("the OTA's flicker exceeds the whole input noise at some frequency")
    return np.sqrt(remaining)


def switch_edge(log):
    """(edge gain, edge offset in V) that the chopper_switch deck printed."""
    return extract.printed(log, "edge_gain"), extract.printed(log, "edge_offset_mv") * 1e-3


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def _label(divider):
    return "unchopped" if not divider else f"chopped{divider}"


def _sndr_parts(p, chopping, tone):
    result = simulate(p, chopping, SNDR_LEVEL, tone, model.SETTLE + SNDR_CYCLES, seed=SEED, noise=False)
    return in_band_error(result.bits[model.SETTLE:], tone, p.fclk)


def _dc_error(p, chopping, level):
    result = simulate(p, chopping, level, 0.0, model.SETTLE + DC_CYCLES, seed=SEED, noise=False)
    return residual_offset(result.bits[model.SETTLE:], level, p.vref)


def _offset(p, chopping):
    """Input-referred offset as the mean of the DC errors at two opposite inputs.

    At zero input the loop can lock into a pattern whose mean is exactly zero, which would hide an
    offset, and the gain error cancels between the two signs.
    """
    return (_dc_error(p, chopping, OFFSET_PROBE) + _dc_error(p, chopping, -OFFSET_PROBE)) / 2


def study(p, edge_gain, edge_offset, frequency, total, flicker, report=print):
    """Figures of the unchopped loop and of each chopping frequency; returns {label: (sndr, psr, offset)}."""
    g0, g1 = supply_coupling()
    noise = {False: spectrum.noise_power(frequency, total),
             True: spectrum.noise_power(frequency, chopped_density(total, flicker))}
    _, tone = spectrum.tone_bin(SNDR_TONE, SNDR_CYCLES, p.fclk)
    report(f"input noise 1 Hz to 20 kHz: {math.sqrt(noise[False]) * 1e6:.2f} uV unchopped, "
           f"{math.sqrt(noise[True]) * 1e6:.2f} uV with the OTA's flicker out of the band")
    report(f"worst psr sample: {-20 * math.log10(g0):.1f} dB at x1 = 0, {g1:.4g} per V of x1")
    report(f"chopper edge: z1 moves by {edge_gain:.5f} of x1 and {edge_offset * 1e6:.3f} uV")

    figures = {}
    for divider in (0,) + DIVIDERS:
        chopping = Chopping(divider, edge_gain if divider else 0.0, edge_offset if divider else 0.0, g1)
        label = _label(divider)

        # SNDR at -6 dBFS
        signal, error = _sndr_parts(p, chopping, tone)
        sndr = whole_band_sndr(signal, error, noise[bool(divider)], p.vref)

        # Supply spur with the worst sample's coupling, worse of the two signs of x1
        supplied = replace(p, supply_gain=g0)
        rejections = []
        for level in RIPPLE_LEVELS:
            result = simulate(supplied, chopping, level, 0.0, model.SETTLE + RIPPLE_CYCLES, seed=SEED, noise=False,
                              supply=(RIPPLE, RIPPLE_TONE))
            rejections.append(spur_rejection(result.bits[model.SETTLE:], RIPPLE, RIPPLE_TONE, p.vref, p.fclk))
        psr = min(rejections)

        # Offset, as extracted and at the int1_offset bound, and the error at half scale
        offset = _offset(p, chopping)
        bound = _offset(replace(p, offset1=OFFSET_LIMIT), chopping)
        halves = [_dc_error(p, chopping, level) for level in DC_LEVELS]

        report(f"{label}: SNDR {sndr:.2f} dB, noiseless error alone {10 * math.log10(signal / error):.2f} dB")
        report(f"{label}: 10 kHz supply rejection {rejections[0]:.2f} dB at {RIPPLE_LEVELS[0]:+.1f} FS and "
               f"{rejections[1]:.2f} dB at {RIPPLE_LEVELS[1]:+.1f} FS")
        report(f"{label}: offset {offset * 1e6:.1f} uV, {bound * 1e6:.1f} uV with the OTA offset at "
               f"{OFFSET_LIMIT * 1e3:.2f} mV")
        report(f"{label}: DC error {halves[0] * 1e6:.1f} uV at {DC_LEVELS[0]:+.1f} FS and {halves[1] * 1e6:.1f} uV "
               f"at {DC_LEVELS[1]:+.1f} FS, {max(map(abs, halves)) / p.vref * 100:.3f} % of FS at worst")
        report(f"{label}_dc_error_pct = {max(map(abs, halves)) / p.vref * 100:.3f}")
        report(f"{label}_sndr_db = {sndr:.2f}")
        report(f"{label}_psr_db = {psr:.2f}")
        report(f"{label}_offset_uv = {bound * 1e6:.1f}")
        figures[label] = (sndr, psr, bound)

    # Edge error and delayed state apart, at fclk/2
    for name, chopping in (("edge error alone", Chopping(2, edge_gain, edge_offset, g1, delayed_state=False)),
                           ("delayed state alone", Chopping(2, 0.0, 0.0, g1))):
        signal, error = _sndr_parts(p, chopping, tone)
        report(f"chopped2 with the {name}: noiseless error {10 * math.log10(signal / error):.2f} dB, "
               f"DC error {_dc_error(p, chopping, DC_LEVELS[1]) * 1e6:.1f} uV at {DC_LEVELS[1]:+.1f} FS")

    best = max(figures[_label(divider)][0] for divider in DIVIDERS)
    report(f"sndr_loss_db = {figures['unchopped'][0] - best:.2f}")
    return figures


def run_study():
    runner = extract._runner()
    p = extract._parameters(runner, extract._corner())
    p = replace(p, **{field.name: 0.0 for field in fields(p) if field.name.startswith("edge_supply")})
    where, log = runner.run("chopper_switch")
    edge_gain, edge_offset = switch_edge(log)
    frequency, total, ota, r1, flicker = noise_split(runner.folder / "noise")
    rest = np.sqrt(total ** 2 - flicker ** 2)
    corner = frequency[np.argmin(np.abs(np.log(flicker / rest)))]
    print(f"input noise {total[0] * 1e9:.0f} nV/sqrt(Hz) at {frequency[0]:g} Hz, OTA {ota[0] * 1e9:.0f}, "
          f"R1 {r1[0] * 1e9:.0f}; the OTA's flicker meets the rest near {corner:.0f} Hz")
    study(p, edge_gain, edge_offset, frequency, total, flicker)


def main(argv):
    if argv:
        print("usage: python3 -m matin.chopper", file=sys.stderr)
        return 2
    try:
        run_study()
    except (BadData, Void, ModelError) as reason:
        print(f"error: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
