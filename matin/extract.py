# ----------------------------------------------------------------------------
# extract.py               Model parameters from the block benches
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from matin import measure, model, spectrum
from matin.measure import BadData, Void

ROOT       = Path(__file__).resolve().parent.parent
BENCHES    = ROOT / "benches"
STDCELLS   = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PATH_FREQUENCY = 10e3      # Hz, model_paths' path gain point
DELAY_FREQUENCY = 1e6      # Hz, model_paths' integrator delay point
SNDR_LEVEL     = 0.5       # of full scale, -6 dBFS
SNDR_TONE      = 5e3       # Hz, nearest odd bin is taken
SNDR_CYCLES    = 1 << 16
SNDR_SEED      = 1
ERRORS         = re.compile(r"^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", re.M)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

class Runner:
    """Runs project decks at the corner with the configured netlist, one folder each."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BadData(f"{path} is missing")

    def deck(self, name, params=None):
        """Write benches/NAME.sp with the corner's header and netlist ahead of its body."""
        source = BENCHES / f"{name}.sp"
        if not source.is_file():
            raise BadData(f"{source} is missing")
        lines = source.read_text().splitlines()
        body = []
        for line in lines[1:]:
            if line.strip().lower() == ".end":
                continue
            match = re.match(r"(\s*\.include\s+)(\S+)", line, re.I)
            if match and not os.path.isabs(match.group(2)):
                line = match.group(1) + str((source.parent / match.group(2)).resolve())
            body.append(line)

        # ngspice keeps the first definition of a subcircuit, so the configured
        # netlist goes ahead of the deck's own includes of the same cells.
        text = [lines[0], f".include {self.header}", ".include cells.spice", f".include {STDCELLS}"]
        text += body
        text += [f".param {key} = {value}" for key, value in (params or {}).items()]
        text.append(".end")
        return "\n".join(text) + "\n"

    def run(self, name, params=None):
        """Simulate a deck in its own folder and return the folder and log."""
        where = self.folder / name
        if where.exists():
            shutil.rmtree(where)
        where.mkdir(parents=True)
        shutil.copy(self.netlist, where / "cells.spice")
        init = self.folder / ".spiceinit"
        if not init.is_file():
            init = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))

        # One thread per run, because several runs share the machine's cores
        (where / ".spiceinit").write_text("set num_threads=1\n" + init.read_text())
        # signoff fills in $ROOT in its own decks, so it is filled in here too
        text = self.deck(name, params).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
        (where / "run.sp").write_text(text.replace("$ROOT", str(ROOT)))
        environment = dict(os.environ, ROOT=str(ROOT), PDK="ihp-sg13g2")
        with open(where / "ngspice.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment).returncode
        text = (where / "ngspice.log").read_text(errors="replace")
        if status != 0 or ERRORS.search(text):
            tail = "\n".join(text.splitlines()[-15:])
            raise BadData(f"{name} failed in {where}:\n{tail}")
        return where, text


def printed(log, name):
    """A value that ngspice printed as 'name = value', once."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise BadData(f"the log prints {name} {len(values)} times where once was expected")
    try:
        value = float(values[0])
    except ValueError:
        raise BadData(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BadData(f"{name} is {value}")
    return value


def transfer_curve(path):
    """(input, x) of an ota_dc sweep written as input, out_p, input, out_n."""
    table = measure.read_table(path, 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise BadData(f"{path} holds two sweeps on different inputs")
    return table[:, 0], table[:, 1] - table[:, 3]


def residual_table(drive, output, points=201):
    """The OTA's static curve as (start, step, values) of the gate voltage beyond x/gain.

    Returns the table and the centre gain. The curve is kept from its zero crossing out to where it
    flattens into the rails, and is taken with a positive gain, because the signs of the loop come
    from the path gains.
    """
    order = np.argsort(drive)
    drive, output = drive[order], output[order]
    if output[-1] < output[0]:
        drive, output = -drive[::-1], output[::-1]
    crossing = np.nonzero((output[:-1] < 0) & (output[1:] >= 0))[0]
    if len(crossing) != 1:
        raise BadData(f"the OTA transfer curve crosses zero {len(crossing)} times")
    slope = np.diff(output) / np.diff(drive)
    centre = crossing[0]
    steep = slope > 0.02 * slope[centre]
    upper = centre
    while upper < len(steep) - 1 and steep[upper + 1]:
        upper += 1
    lower = centre
    while lower > 0 and steep[lower - 1]:
        lower -= 1
    drive, output = drive[lower:upper + 2], output[lower:upper + 2]
    if not output[0] < 0 < output[-1] or len(output) < 5:
        raise BadData("the OTA transfer curve does not reach both sides of zero")
    reach = min(-output[0], output[-1])
    grid = np.linspace(-reach, reach, points)
    gate = np.interp(grid, output, drive)
    centre = np.interp(0.0, output, drive)
    middle = points // 2
    slope = (gate[middle + 1] - gate[middle - 1]) / (grid[middle + 1] - grid[middle - 1])
    values = gate - centre - slope * grid
    return (float(grid[0]), float(grid[1] - grid[0]), tuple(float(v) for v in values)), 1 / slope


def integrator_fit(response, omega):
    """(k, pole) of k/(j omega + pole) from one complex response."""
    if response == 0 or not np.isfinite(response):
        raise BadData(f"integrator response {response}")
    inverse = 1 / response
    k = omega / inverse.imag
    return k, inverse.real * k


def read_paths(path, span, gain1, gain2):
    """Path gains and leaks from model_paths' three AC cases."""
    cases = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BadData(f"{path}:{number} is not a case and four numbers") from None
        if len(values) != 4 or words[0] in cases or not all(map(math.isfinite, values)):
            raise BadData(f"{path}:{number} is garbled or repeated")
        cases[words[0]] = (complex(values[0], values[1]), complex(values[2], values[3]))
    if set(cases) != {"input", "span_d3_high", "span_d3_low", "inject1", "inject2"}:
        raise BadData(f"{path} holds the cases {sorted(cases)}")

    omega = 2 * math.pi * PATH_FREQUENCY
    x1, x2 = cases["input"]
    k_in, pole1 = integrator_fit(x1, omega)
    k_21, pole2 = integrator_fit(x2 / x1, omega)
    x1_high, x2_high = cases["span_d3_high"]
    _, x2_low = cases["span_d3_low"]
    k_ref1, _ = integrator_fit(x1_high, omega)
    both = x2_high * (1j * omega + pole2) - k_21 * x1_high
    apart = x2_low * (1j * omega + pole2) - k_21 * cases["span_d3_low"][0]

    # Integrator delays as excess phase of the summing-node current response
    delays = []
    for response, pole in ((cases["inject1"][0], pole1), (cases["inject2"][1], pole2)):
        omega_delay = 2 * math.pi * DELAY_FREQUENCY
        rotated = response * (1j * omega_delay + pole)
        delay = -np.angle(rotated * np.sign(rotated.real)) / omega_delay
        if not 0 < delay < 0.1 / DELAY_FREQUENCY:
            raise BadData(f"an integrator delay of {delay * 1e9:.2f} ns is outside any sense")
        delays.append(float(delay))

    # The fit sees x = z gain/(gain + 1), so the slopes are scaled back
    scale1, scale2 = 1 + 1 / gain1, 1 + 1 / gain2
    return {
        "k_in": k_in * scale1,
        "k_dac1": k_ref1 * span * scale1,
        "k_21": k_21 * scale2,
        "k_dac2": 0.5 * (both + apart).real * span * scale2,
        "k_dac3": 0.5 * (both - apart).real * span * scale2,
        "leak1": pole1 * gain1 * scale1,
        "leak2": pole2 * gain2 * scale2,
        "tau_ota1": delays[0],
        "tau_ota2": delays[1],
    }


def supply_coupling(rows):
    """(coupling at x1 = 0, its slope per V of x1) from psr's three operating points.

    The bench gives magnitudes only, at x1 = -h, 0 and +h. A coupling c + s x1 with c and s in phase
    has |c + s h|^2 - |c - s h|^2 = 4 c s h and a mean square of c^2 + s^2 h^2, which gives s with its
    sign against c. c is taken positive, since only the sign of s against c shows in a spur.
    """
    points = {round(row[0], 6): row[5] / row[4] for row in rows}
    if len(points) != 3 or len(rows) != 3:
        raise BadData(f"psr.txt holds the x1 points {sorted(points)} where three were expected")
    low, middle, high = sorted(points)
    step = high - middle
    if middle != 0 or not step > 0 or not math.isclose(middle - low, step, rel_tol=1e-6):
        raise BadData(f"psr.txt holds the x1 points {sorted(points)}, not -h, 0 and +h")
    centre = points[middle]
    square = (points[high] ** 2 + points[low] ** 2) / 2 - centre ** 2
    slope = math.copysign(math.sqrt(max(square, 0.0)), points[high] ** 2 - points[low] ** 2) / step
    return centre, slope


def parameters(runner, corner):
    """Model parameters from the block benches at one corner; corner holds vrefh, vrefl and fclk."""
    span = corner["vrefh"] - corner["vrefl"]

    # OTA static curves and centre gains
    where, log = runner.run("ota_dc")
    curve1, _ = residual_table(*transfer_curve(where / "ota_dc_curve1.txt"))
    curve2, gain2 = residual_table(*transfer_curve(where / "ota_dc_curve2.txt"))

    # OTA gain, loop open at the gates
    where, log = runner.run("ota_ac")
    measure.check_operating_points(where / "oppoint.txt")
    frequency, response = measure.read_complex(where / "ota_ac.txt")
    gain1_db, _ = measure.gain_and_ugf(frequency, response)
    gain1 = 10 ** (gain1_db / 20)

    # Path gains, signs, leaks and integrator delays
    where, log = runner.run("model_paths")
    measure.check_operating_points(where / "oppoint.txt")
    paths = read_paths(where / "paths.txt", span, gain1, gain2)

    # Edges and DAC current delays
    where, log = runner.run("dac_path")
    delays = {name: printed(log, f"{name}_ns") * 1e-9
              for name in ("dac1_delay", "dac2_delay", "dac3_delay", "ff1_delay", "ff2_delay")}

    # Offsets
    where, log = runner.run("offset")
    point = measure.check_operating_points(where / "oppoint.txt")
    offset1, offset2 = point[0, 4], point[0, 5]
    where, log = runner.run("quantizer_offset")
    offset_q = -printed(log, "offset_mv") * 1e-3

    # Supply coupling and its change with x1
    where, log = runner.run("psr")
    supply_gain, supply_slope = supply_coupling(measure.read_table(where / "psr.txt", 6))

    # Input-referred noise
    where, log = runner.run("noise")
    names, values = measure.read_raw(where / "noise_spectra.raw")
    for wanted in ("frequency", "inoise_spectrum"):
        if names.count(wanted) != 1:
            raise BadData(f"the noise vectors hold {wanted} {names.count(wanted)} times")
    noise_frequency = values[:, names.index("frequency")]
    noise_density = values[:, names.index("inoise_spectrum")]

    p = model.Parameters(
        fclk=corner["fclk"], vref=span, gain1=gain1, gain2=gain2, curve1=curve1, curve2=curve2,
        tau_dac1=delays["dac1_delay"], tau_dac2=delays["dac2_delay"], tau_dac3=delays["dac3_delay"],
        t_ff1=delays["ff1_delay"], t_ff2=delays["ff2_delay"],
        offset1=float(offset1), offset2=float(offset2), offset_q=offset_q,
        supply_gain=float(supply_gain), supply_slope=float(supply_slope),
        noise_frequency=tuple(map(float, noise_frequency)), noise_density=tuple(map(float, noise_density)),
        **paths)
    model.check(p)
    return p


def describe(p):
    """Parameter lines for the log, in the loop's own units, not as figures."""
    ts = p.period
    lines = [
        f"path gains per period: input {p.k_in * ts:.5f}, DAC1 {p.k_dac1 * ts:.5f} V, x1 to x2 {p.k_21 * ts:.5f}, "
        f"DAC2 {p.k_dac2 * ts:.5f} V, DAC3 {p.k_dac3 * ts:.5f} V",
        f"OTA gains {20 * math.log10(p.gain1):.2f} and {20 * math.log10(p.gain2):.2f} dB, integrator delays "
        f"{p.tau_ota1 * 1e9:.3f} and {p.tau_ota2 * 1e9:.3f} ns, leaks {p.leak1:.4g} and {p.leak2:.4g} 1/s",
        f"DAC current delays {p.tau_dac1 * 1e9:.2f}, {p.tau_dac2 * 1e9:.2f} and {p.tau_dac3 * 1e9:.2f} ns, "
        f"flip-flops {p.t_ff1 * 1e9:.3f} and {p.t_ff2 * 1e9:.3f} ns",
        f"offsets: OTA1 {p.offset1 * 1e3:.4f} mV, OTA2 {p.offset2 * 1e3:.4f} mV, comparator {p.offset_q * 1e3:.4f} mV",
        f"supply gain {p.supply_gain:.4g} ({-20 * math.log10(p.supply_gain):.1f} dB rejection at 10 kHz) "
        f"at x1 = 0, moving by {p.supply_slope:.4g} per V of x1",
        f"input noise in 20 kHz from .noise: {in_band_noise(p) * 1e6:.2f} uV",
    ]
    return lines


def in_band_noise(p, band=20e3):
    frequency = np.asarray(p.noise_frequency)
    density = np.asarray(p.noise_density)
    grid = np.geomspace(frequency[0], band, 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density))) ** 2
    return math.sqrt(np.trapezoid(values, grid))


# ----------------------------------------------------------------------------
# Bench entry points
# ----------------------------------------------------------------------------

def _corner():
    return {name: measure._setting(name) for name in ("vrefh", "vrefl", "fclk", "vdd")}


def _runner():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BadData(f"{name} is not set")
    return Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def _parameters(runner, corner):
    """Parameters at the bench's corner, printed for the log."""
    p = parameters(runner, corner)
    for line in describe(p):
        print(line)
    return p


def input_noise(p, flicker=True):
    """Input-referred noise in V^2 over the band from spectrum.LOW_FREQUENCY, with or without flicker.

    Without flicker it is the white floor W of the K/f + W fit to the .noise table.
    """
    if flicker:
        return spectrum.noise_power(p.noise_frequency, p.noise_density)
    _, white = spectrum.flicker_fit(p.noise_frequency, p.noise_density)
    return white * (spectrum.BAND - spectrum.LOW_FREQUENCY)


def counted_sndr(p, bits, tone, noise=True, flicker=True):
    """(SNDR in dB, tone level in dBFS) of noiseless decisions with the .noise input noise added.

    The noise is referred to the decisions' full scale, the reference span, with the signal
    transfer taken as one across the band.
    """
    signal, error, _ = spectrum.band_error(bits, tone, rate=p.fclk, decisions=True)
    added = input_noise(p, flicker) / (p.vref ** 2 / 2) if noise else 0.0
    return 10 * math.log10(signal / (error + added)), 10 * math.log10(signal)


def _sndr(p, level, cycles, noise=True, flicker=True, disturbance=None, **changes):
    """(SNDR in dB, tone level in dBFS, tone in Hz, bits, result) of one run with a coherent tone.

    The run itself is noiseless, and the input noise of .noise is added to its error over the band.
    disturbance holds extra keywords of model.simulate (supply, supply_noise, jitter).
    """
    if changes:
        p = replace(p, **changes)
    _, tone = spectrum.tone_bin(SNDR_TONE, cycles, p.fclk)
    result = model.simulate(p, level, tone, model.SETTLE + cycles, seed=SNDR_SEED, noise=False,
                            **(disturbance or {}))
    bits = result.bits[model.SETTLE:]
    figure, level_dbfs = counted_sndr(p, bits, tone, noise, flicker)
    return figure, level_dbfs, tone, bits, result


def _played_sndr(p, level, cycles):
    """(SNDR in dB, bits) with the noise played into the run and counted from bin 3, the former way."""
    _, tone = spectrum.tone_bin(SNDR_TONE, cycles, p.fclk)
    result = model.simulate(p, level, tone, model.SETTLE + cycles, seed=SNDR_SEED, noise=True)
    bits = result.bits[model.SETTLE:]
    return spectrum.sndr(bits, tone, rate=p.fclk, decisions=True)[0], bits


def run_model():
    runner = _runner()
    p = _parameters(runner, _corner())
    figure, level, tone, bits, result = _sndr(p, SNDR_LEVEL, SNDR_CYCLES)
    white, _ = counted_sndr(p, bits, tone, flicker=False)
    noiseless, _ = counted_sndr(p, bits, tone, noise=False)
    flicker, floor = spectrum.flicker_fit(p.noise_frequency, p.noise_density)
    played, played_bits = _played_sndr(p, SNDR_LEVEL, SNDR_CYCLES)
    bin_width = p.fclk / SNDR_CYCLES

    # The spectrum plot reads the run with the noise played in, which shows the in-band floor
    np.savetxt(runner.folder / "model_bits.txt", played_bits, fmt="%d")
    print(f"model peak swings: x1 {result.x1_peak.max() * 500:.1f} mV, x2 {result.x2_peak.max() * 500:.1f} mV "
          f"single-ended, tone {tone:.1f} Hz at {level:.2f} dBFS")
    print(f"input noise from {spectrum.LOW_FREQUENCY:g} Hz to {spectrum.BAND / 1e3:g} kHz: "
          f"{math.sqrt(input_noise(p)) * 1e6:.2f} uV, white floor only {math.sqrt(input_noise(p, False)) * 1e6:.2f} uV "
          f"(K/f + W fit: {math.sqrt(floor) * 1e9:.1f} nV/sqrt(Hz) white, corner {flicker / floor:.0f} Hz)")
    print(f"noiseless run, error over the band with the DC and tone bins refilled: {noiseless:.2f} dB")
    print(f"cross-check, noise played in and counted from bin {spectrum.LOBE_BINS + 1} "
          f"({(spectrum.LOBE_BINS + 1) * bin_width:.0f} Hz) with the DC and tone bins left out: {played:.2f} dB")
    print(f"noise_low_hz = {spectrum.LOW_FREQUENCY:g}")
    print(f"sndr_white_db = {white:.2f}")
    print(f"sndr_db = {figure:.2f}")


def run_agreement():
    corner, runner = _corner(), _runner()
    p = _parameters(runner, corner)

    # Transistors at mid-scale
    where, log = runner.run("dc_accuracy", {"vin_fs": 0})
    table = measure.read_table(where / "modulator.txt", 14)
    if not np.array_equal(table[:, 0], table[:, 12]):
        raise BadData("modulator.txt holds vectors on different time points")
    time, clock, reset_n, bitstream, x1p, x1n, x2p, x2n = [table[:, 0]] + [table[:, c] for c in range(1, 14, 2)]
    edges, levels = measure.cycle_samples(time, clock, reset_n, bitstream, corner["vdd"])
    bits = measure.bits_from_levels(levels, corner["vdd"])
    first, count = measure.FIRST_CYCLE - 1, measure.WINDOW_CYCLES
    if len(edges) < first + count + 1:
        raise BadData(f"the run has {len(edges)} cycles, too few for the window")
    x1, x2 = x1p - x1n, x2p - x2n
    start, end = edges[first], edges[first + count]
    inside = (time >= start) & (time <= end)
    transistor_peak = float(np.max(np.abs(x1[inside])))

    # Model from the same state, offsets as measured, no noise
    state = (float(np.interp(start, time, x1)), float(np.interp(start, time, x2)),
             int(bits[first]), int(bits[first - 1]))
    result = model.simulate(p, 0.0, 0.0, count, noise=False, start=state)
    model_peak = float(np.max(result.x1_peak))
    same = int(np.sum(result.bits == bits[first + 1:first + 1 + count]))
    print(f"start at cycle {first + 1}: x1 {state[0] * 1e3:.2f} mV, x2 {state[1] * 1e3:.2f} mV, d {state[2]}, "
          f"d3 {state[3]}")
    print(f"bits equal in {same} of {count} cycles")
    print(f"x1 peak: transistors {transistor_peak * 1e3:.2f} mV, model {model_peak * 1e3:.2f} mV differential")

    # Sensitivity to the start state and the offset
    for label, start_change, offset_change in (("x1 start +30 mV", 0.03, 0.0), ("x1 start -30 mV", -0.03, 0.0),
                                               ("offset +0.5 mV", 0.0, 5e-4), ("offset -0.5 mV", 0.0, -5e-4)):
        moved = replace(p, offset1=p.offset1 + offset_change)
        shifted = (state[0] + start_change,) + state[1:]
        peak = float(np.max(model.simulate(moved, 0.0, 0.0, count, noise=False, start=shifted).x1_peak))
        print(f"with {label}: model x1 peak {peak * 1e3:.2f} mV, "
              f"{100 * abs(peak - transistor_peak) / transistor_peak:.2f} % from the transistors")
    print(f"swing_error_pct = {100 * abs(model_peak - transistor_peak) / transistor_peak:.2f}")


# ----------------------------------------------------------------------------
# Long model runs
# ----------------------------------------------------------------------------

LEVELS_DBFS    = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
LONG_CYCLES    = 1 << 18
TUNE_SCALES    = (0.8, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2)


def run_levels():
    """SNDR against input level, and one long spectrum at -6 dBFS."""
    p = _parameters(_runner(), _corner())
    folder = Path(os.environ["SIGNOFF_DIR"])
    rows = []
    for level_dbfs in LEVELS_DBFS:
        figure, _, _, _, result = _sndr(p, 10 ** (level_dbfs / 20), SNDR_CYCLES)
        rows.append((level_dbfs, figure, result.x1_peak.max() / 2, result.x2_peak.max() / 2))
        print(f"level {level_dbfs:6.1f} dBFS: SNDR {figure:7.2f} dB, peak x1 {rows[-1][2] * 1e3:6.1f} mV, "
              f"x2 {rows[-1][3] * 1e3:6.1f} mV single-ended")
    np.savetxt(folder / "levels.txt", rows, fmt="%.4f", header="level_dbfs sndr_db x1_peak_v x2_peak_v")
    peak = max(rows, key=lambda row: row[1])
    print(f"peak_sndr_db = {peak[1]:.2f}")
    print(f"peak_level_dbfs = {peak[0]:.1f}")

    figure, _, _, _, _ = _sndr(p, SNDR_LEVEL, LONG_CYCLES)
    _, played_bits = _played_sndr(p, SNDR_LEVEL, LONG_CYCLES)
    frequency = np.fft.rfftfreq(LONG_CYCLES, p.period)
    power = spectrum.power_spectrum(spectrum.bipolar(played_bits))
    np.savetxt(folder / "long_spectrum.txt", np.column_stack([frequency, 10 * np.log10(power + 1e-30)]),
               fmt="%.6g", header="frequency_hz power_dbfs")
    print(f"long_sndr_db = {figure:.2f}")


def run_tune():
    """SNDR without noise over R22 and R23 scalings, for the measured delays."""
    p = _parameters(_runner(), _corner())
    best = None
    for scale2 in TUNE_SCALES:
        for scale3 in TUNE_SCALES:
            figure = _sndr(p, SNDR_LEVEL, SNDR_CYCLES, noise=False,
                           k_dac2=p.k_dac2 / scale2, k_dac3=p.k_dac3 / scale3)[0]
            print(f"R22 x {scale2:.2f}, R23 x {scale3:.2f}: SNDR without noise {figure:.2f} dB")
            if best is None or figure > best[0]:
                best = (figure, scale2, scale3)
    as_built = _sndr(p, SNDR_LEVEL, SNDR_CYCLES, noise=False)[0]
    with_noise = _sndr(p, SNDR_LEVEL, SNDR_CYCLES)[0]
    tuned = _sndr(p, SNDR_LEVEL, SNDR_CYCLES, k_dac2=p.k_dac2 / best[1], k_dac3=p.k_dac3 / best[2])[0]
    print(f"as built: {as_built:.2f} dB without noise, {with_noise:.2f} dB with noise")
    print(f"best: R22 x {best[1]:.2f}, R23 x {best[2]:.2f}, {best[0]:.2f} dB without noise, {tuned:.2f} dB with noise")
    print(f"tune_gain_db = {tuned - with_noise:.2f}")


SWEEP_RC   = (0.8, 0.9, 1.0, 1.1, 1.2)
SWEEP_DUTY = (0.45, 0.5, 0.55)


def run_sweep():
    """Swings and SNDR with every R C scaled and over the clock duty."""
    p = _parameters(_runner(), _corner())
    worst = None
    for scale in SWEEP_RC:
        for duty in SWEEP_DUTY:
            figure, _, _, _, result = _sndr(p, SNDR_LEVEL, SNDR_CYCLES, duty=duty,
                                            **{name: getattr(p, name) / scale
                                               for name in ("k_in", "k_dac1", "k_21", "k_dac2", "k_dac3")})
            x1, x2 = result.x1_peak.max() / 2, result.x2_peak.max() / 2
            print(f"R C x {scale:.2f}, duty {duty:.2f}: SNDR {figure:.2f} dB, peak x1 {x1 * 1e3:.1f} mV, "
                  f"x2 {x2 * 1e3:.1f} mV single-ended")
            if worst is None or figure < worst:
                worst = figure
    print(f"sweep_worst_sndr_db = {worst:.2f}")


# ----------------------------------------------------------------------------
# Supply, ripple and jitter limits
# ----------------------------------------------------------------------------

LIMIT_SNDR     = 70.0      # dB, the sndr row
PSR_COUPLING   = 0.01      # V/V, the psr row's 40 dB
SUPPLY_STEP    = 0.03      # V, either side of the corner's supply for the edge sensitivities
SEARCH_STEPS   = 10
FOLD_FREQUENCY = 10e3      # Hz, nearest coprime bin; in-band tone, and ripple offset from fs/2


def edge_sensitivities(runner, vdd):
    """(DAC1, DAC2, DAC3) edge time per V of supply, in s/V, from dac_path either side of vdd.

    d moves with FF1 and d3 with FF2, and each DAC switch adds its own part.
    """
    delays = []
    for supply in (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP):
        side = Runner(runner.folder / f"vdd_{supply:.3f}", runner.header, runner.netlist)
        _, log = side.run("dac_path", {"vdd": f"{supply:.4f}"})
        delays.append({name: printed(log, f"{name}_ns") * 1e-9
                       for name in ("ff1_delay", "ff2_delay", "dac1_delay", "dac2_delay", "dac3_delay")})
    slopes = {name: (delays[1][name] - delays[0][name]) / (2 * SUPPLY_STEP) for name in delays[0]}
    print("delay per V of supply: " + ", ".join(f"{name.split('_')[0]} {value * 1e12:.1f} ps/V"
                                                for name, value in slopes.items()))
    return (slopes["ff1_delay"] + slopes["dac1_delay"], slopes["ff1_delay"] + slopes["dac2_delay"],
            slopes["ff2_delay"] + slopes["dac3_delay"])


def largest(name, low, high, sndr_at):
    """Largest value from low to high whose SNDR keeps LIMIT_SNDR, by a fixed number of bisections in log.

    Returns the value and whether the SNDR kept the limit up to high.
    """
    figure = sndr_at(low)
    print(f"{name} {low:.4g}: SNDR {figure:.2f} dB")
    if figure < LIMIT_SNDR:
        raise BadData(f"{name}: the SNDR is {figure:.2f} dB at {low:g}, below {LIMIT_SNDR:g} dB")
    figure = sndr_at(high)
    print(f"{name} {high:.4g}: SNDR {figure:.2f} dB")
    if figure >= LIMIT_SNDR:
        return high, True
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        figure = sndr_at(middle)
        print(f"{name} {middle:.4g}: SNDR {figure:.2f} dB")
        if figure >= LIMIT_SNDR:
            low = middle
        else:
            high = middle
    return low, False


def run_limits():
    corner, runner = _corner(), _runner()
    p = _parameters(runner, corner)
    edges = edge_sensitivities(runner, corner["vdd"])
    p = replace(p, edge_supply1=edges[0], edge_supply2=edges[1], edge_supply3=edges[2])
    _, tone = spectrum.tone_bin(FOLD_FREQUENCY, SNDR_CYCLES, p.fclk)
    undisturbed = _sndr(p, SNDR_LEVEL, SNDR_CYCLES)[0]
    print(f"edge time per V of supply: DAC1 {edges[0] * 1e12:.1f}, DAC2 {edges[1] * 1e12:.1f}, "
          f"DAC3 {edges[2] * 1e12:.1f} ps/V")
    print(f"supply coupling: psr row limit {PSR_COUPLING:g} V/V, nominal {p.supply_gain:.4g} V/V")
    print(f"SNDR without supply noise, ripple or jitter: {undisturbed:.2f} dB")

    def search(name, low, high, coupling, key, value_of, scale):
        moved = replace(p, supply_gain=coupling)
        limit, open_ended = largest(name, low, high,
                                    lambda value: _sndr(moved, SNDR_LEVEL, SNDR_CYCLES,
                                                        disturbance={key: value_of(value)})[0])
        if open_ended:
            print(f"{name}: the SNDR keeps {LIMIT_SNDR:g} dB up to the end of the search")
        print(f"{name} = {limit * scale:.4g}")

    # In-band supply noise and tone, at the psr row's coupling and the nominal one
    for suffix, coupling in (("", PSR_COUPLING), ("_nominal", p.supply_gain)):
        search(f"supply_noise{suffix}_mv", 1e-4, 1.2, coupling, "supply_noise",
               lambda rms: (rms, spectrum.BAND), 1e3)
        search(f"supply_tone{suffix}_mv", 1e-4, 1.2, coupling, "supply", lambda peak: (peak, tone), 1e3)

    # Ripple near fs/2, whose product with the decisions' fs/2 content falls on the tone above
    ripple_frequency = p.fclk / 2 + tone
    print(f"ripple near fs/2 at {ripple_frequency / 1e6:.5f} MHz, in-band tone at {tone:.2f} Hz")
    for suffix, coupling in (("", PSR_COUPLING), ("_edges", 0.0)):
        search(f"ripple_fs2{suffix}_mv", 1e-4, 1.2, coupling, "supply",
               lambda peak: (peak, ripple_frequency), 1e3)

    # Clock jitter
    search("jitter_ps", 1e-12, 2e-9, p.supply_gain, "jitter", lambda sigma: sigma, 1e12)


ENTRIES = {"model": run_model, "agreement": run_agreement, "levels": run_levels, "tune": run_tune,
           "sweep": run_sweep, "limits": run_limits}


def run_entry(module, entries, argv):
    """Run the entry that argv[1] names; exit status 1 with the reason when a run or figure fails."""
    if len(argv) != 2 or argv[1] not in entries:
        print(f"usage: python3 -m {module} {{{','.join(entries)}}}", file=sys.stderr)
        return 2
    try:
        entries[argv[1]]()
    except (BadData, Void, model.ModelError) as reason:
        print(f"error: {reason}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return run_entry("matin.extract", ENTRIES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
