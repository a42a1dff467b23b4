# ----------------------------------------------------------------------------
# model.py                 Behavioural model of the MATIN modulator
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

# Loop as designed
FCLK        = 10.24e6      # Hz
VREF        = 0.6          # V, vrefh - vrefl, the differential full scale
R_UNIT      = 100e3        # ohm
C_INT       = 2e-12        # F, C1 and C2 per side
SUBSTEPS    = 4            # exact steps per half period, for the OTA curves
SETTLE      = 1024         # cycles dropped ahead of a record


class ModelError(ValueError):
    """Parameters or a request that the model cannot run."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    """Loop parameters, each in the unit that its comment gives.

    Path gains are integrator slopes: V/s of differential output per V of
    differential input (k_in, k_21), or per unit of the decision b = +-1
    (k_dac1, k_dac2, k_dac3), with the sign that the netlist gives them.
    """
    fclk:      float = FCLK
    duty:      float = 0.5          # clock high time over period
    vref:      float = VREF         # V, reference span

    k_in:      float = 0.0          # 1/s
    k_dac1:    float = 0.0          # V/s
    k_21:      float = 0.0          # 1/s
    k_dac2:    float = 0.0          # V/s
    k_dac3:    float = 0.0          # V/s

    gain1:     float = math.inf     # OTA centre gain, integrator1
    gain2:     float = math.inf
    leak1:     float = 0.0          # 1/s, summing-node conductance over C
    leak2:     float = 0.0
    curve1:    tuple = ()           # static-curve residual, (start, step, values) in V
    curve2:    tuple = ()
    tau_ota1:  float = 0.0          # s, integrator delay, summing-node current to output
    tau_ota2:  float = 0.0

    tau_dac1:  float = 0.0          # s, DAC current delay (first moment) from the edge of d or d3
    tau_dac2:  float = 0.0
    tau_dac3:  float = 0.0
    t_ff1:     float = 0.0          # s, falling clock edge to d
    t_ff2:     float = 0.0          # s, rising clock edge to d3

    offset1:   float = 0.0          # V, OTA input offsets
    offset2:   float = 0.0
    offset_q:  float = 0.0          # V, comparator offset referred to x2
    polarity:  int   = 1            # d is high when polarity * x2 > 0, as quantizer_sign holds

    supply_gain: float = 0.0        # input-referred V per V of supply, x1 at zero
    supply_slope: float = 0.0       # its change per V of differential x1 (OTA gain moving with VDD)
    edge_supply1: float = 0.0       # s per V of supply, DAC1 edge (FF1 and switch)
    edge_supply2: float = 0.0       # s per V, DAC2 edge (FF1 and switch)
    edge_supply3: float = 0.0       # s per V, DAC3 edge (FF2 and switch)
    noise_frequency: tuple = ()     # Hz
    noise_density:   tuple = ()     # V/sqrt(Hz), input-referred

    @property
    def period(self):
        return 1.0 / self.fclk


def ideal_parameters(fclk=FCLK):
    """The loop as designed: ideal OTAs, 0.1 ns path and integrator delays, no noise."""
    r1, r21, r22, r23 = 5 * R_UNIT, 2 * R_UNIT, 546e3, 1.166e6
    return Parameters(
        fclk=fclk,
        k_in=1 / (r1 * C_INT),
        k_dac1=-VREF / (r1 * C_INT),
        k_21=1 / (r21 * C_INT),
        k_dac2=-VREF / (r22 * C_INT),
        k_dac3=+VREF / (r23 * C_INT),
        tau_ota1=0.1e-9, tau_ota2=0.1e-9,
        tau_dac1=0.1e-9, tau_dac2=0.1e-9, tau_dac3=0.1e-9,
    )


def check(params):
    """Raise ModelError on parameters that are missing or out of any sense."""
    p = params
    for name in ("k_in", "k_dac1", "k_21", "k_dac2", "k_dac3"):
        value = getattr(p, name)
        if not math.isfinite(value) or value == 0:
            raise ModelError(f"path gain {name} is {value}")
    for name in ("gain1", "gain2"):
        if not getattr(p, name) > 1:
            raise ModelError(f"{name} is {getattr(p, name)}")
    for name in ("leak1", "leak2", "tau_ota1", "tau_ota2", "t_ff1", "t_ff2"):
        value = getattr(p, name)
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} is {value}")
    # A DAC current may lead its d edge, where charge couples straight into the
    # summing node, but never its clock edge
    for name, t_ff in (("tau_dac1", p.t_ff1), ("tau_dac2", p.t_ff1), ("tau_dac3", p.t_ff2)):
        value = getattr(p, name)
        if not (math.isfinite(value) and value + t_ff > 0):
            raise ModelError(f"{name} is {value}, which leads the clock edge")
    if not 0.4 <= p.duty <= 0.6:
        raise ModelError(f"clock duty {p.duty} is outside 0.4 to 0.6")
    if p.t_ff2 >= p.duty * p.period or p.duty * p.period + p.t_ff1 >= p.period:
        raise ModelError("a flip-flop delay reaches the next clock edge")
    if p.polarity not in (1, -1):
        raise ModelError(f"polarity {p.polarity}")
    if len(p.noise_frequency) != len(p.noise_density):
        raise ModelError("noise frequencies and densities differ in length")
    for name in ("supply_gain", "supply_slope", "edge_supply1", "edge_supply2", "edge_supply3"):
        if not math.isfinite(getattr(p, name)):
            raise ModelError(f"{name} is {getattr(p, name)}")


# ----------------------------------------------------------------------------
# Loop equations
# ----------------------------------------------------------------------------

# State s = (z1, x1, z2, x2, c1, c2, c3, r1, r2, r3). z is the charge on C
# over C, x the OTA output, e the summing-node voltage that the OTA needs to
# hold x, c each DAC path's current in units of the decision and r its rate
# times its delay.
# Between DAC edges
#
#   dz1/dt = k_in u + k_dac1 c1 - leak1 e1
#   dx1/dt = (z1 - e1 - x1)/tau_ota1
#   dz2/dt = k_21 x1 + k_dac2 c2 + k_dac3 c3 - leak2 e2
#   dx2/dt = (z2 - e2 - x2)/tau_ota2
#   dc/dt  = r/tau_dac
#   dr/dt  = (b - c - r)/(0.3 tau_dac)
#
# with e = x/gain + residual(x) + offset. The residual is the OTA's static
# curve less its centre slope, held over each step. Input w = (u, b, b3,
# residual1 + offset1, residual2 + offset2).
#
# A DAC path is a chain of resistor units with their distributed capacitance,
# an RC line whose current answers a step as 1/(1 + s tau + 0.3 (s tau)^2)
# to second order, with tau its first moment. A plain lag would round the
# integrator's turning points too much and a pure delay too little.
#
# Wiring capacitance from a DAC output to the summing node brings part of the
# charge in at the edge, and can put the first moment ahead of the edge of d.
# Below TAU_LINE the line keeps tau_line = TAU_LINE and the current into the
# integrator takes a lead of lead = tau - TAU_LINE, as c - lead dc/dt, which
# keeps the first moment at tau:
#
#   i = k (c - lead r/tau_line)
STATES = 10
INPUTS = 5
RC_LINE = 0.3
TAU_LINE = 0.1e-9


def dac_line(tau):
    """(tau_line, lead) of a DAC path whose current has first moment tau."""
    return (tau, 0.0) if tau >= TAU_LINE else (TAU_LINE, tau - TAU_LINE)


def _rate(tau, what):
    if not tau > 0:
        raise ModelError(f"a {what} of zero is solved as a fast pole, give it a value")
    return 1.0 / tau


def loop_matrices(p):
    a = np.zeros((STATES, STATES))
    b = np.zeros((STATES, INPUTS))

    a[0, 1] = -p.leak1 / p.gain1
    b[0, 0] = p.k_in
    b[0, 3] = -p.leak1
    a[2, 1] = p.k_21
    a[2, 3] = -p.leak2 / p.gain2
    b[2, 4] = -p.leak2

    # Integrator outputs
    for z, x, tau, gain, w in ((0, 1, p.tau_ota1, p.gain1, 3), (2, 3, p.tau_ota2, p.gain2, 4)):
        rate = _rate(tau, "integrator delay")
        a[x, z] = rate
        a[x, x] = -rate * (1 + 1 / gain)
        b[x, w] = -rate

    # DAC currents
    for c, r, tau, k, row, w in ((4, 7, p.tau_dac1, p.k_dac1, 0, 1), (5, 8, p.tau_dac2, p.k_dac2, 2, 1),
                                 (6, 9, p.tau_dac3, p.k_dac3, 2, 2)):
        line, lead = dac_line(tau)
        rate = _rate(line, "DAC delay")
        a[c, r] = rate
        a[r, c] = -rate / RC_LINE
        a[r, r] = -rate / RC_LINE
        b[r, w] = rate / RC_LINE
        a[row, c] = k
        a[row, r] = -k * lead * rate
    return a, b


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discretise(a, b, step):
    """Exact state and input maps over a step with inputs held."""
    block = np.zeros((STATES + INPUTS, STATES + INPUTS))
    block[:STATES, :STATES] = a * step
    block[:STATES, STATES:] = b * step
    full = expm(block)
    return full[:STATES, :STATES], full[:STATES, STATES:]


def residual(table, x):
    """Gate voltage beyond x/gain at output x, from a (start, step, values) table.

    Outside the table the end segments run on, so a railing OTA needs an ever
    larger gate voltage.
    """
    if not table:
        return 0.0
    start, step, values = table
    position = (x - start) / step
    last = len(values) - 2
    index = 0 if position <= 0 else last if position >= last else int(position)
    low = values[index]
    return low + (values[index + 1] - low) * (position - index)


# ----------------------------------------------------------------------------
# Noise and input
# ----------------------------------------------------------------------------

def noise_sequence(params, cycles, seed):
    """Input-referred noise, one value per clock period, shaped to the density."""
    if not params.noise_density:
        return np.zeros(cycles)
    frequency = np.asarray(params.noise_frequency, float)
    density = np.asarray(params.noise_density, float)
    if np.any(~np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise density is not a rising, finite table")
    rng = np.random.default_rng(seed)
    white = np.fft.rfft(rng.standard_normal(cycles))
    bins = np.fft.rfftfreq(cycles, params.period)

    # Flat beyond both ends of the table, on log axes inside it
    inside = np.clip(bins, frequency[0], frequency[-1])
    shape = np.exp(np.interp(np.log(inside), np.log(frequency), np.log(density)))
    return np.fft.irfft(white * shape * math.sqrt(params.fclk / 2), cycles)


def supply_sequence(rms, band, cycles, period, seed):
    """White supply noise from DC to band, one value per clock period, scaled to exactly rms."""
    if not (math.isfinite(rms) and rms >= 0):
        raise ModelError(f"a supply noise of {rms} V rms")
    if not rms:
        return np.zeros(cycles)
    if not (math.isfinite(band) and 0 < band < 0.5 / period):
        raise ModelError(f"a supply noise band of {band} Hz")
    rng = np.random.default_rng([seed, 1])
    content = np.fft.rfft(rng.standard_normal(cycles))
    bins = np.fft.rfftfreq(cycles, period)
    content[(bins == 0) | (bins > band)] = 0
    values = np.fft.irfft(content, cycles)
    if not np.any(values):
        raise ModelError(f"a supply noise band of {band} Hz holds no bin of a {cycles}-cycle run")
    return values * rms / math.sqrt(np.mean(values ** 2))


def jitter_sequence(sigma, cycles, seed):
    """(rising, falling) clock edge errors in s, white and Gaussian, one pair per cycle."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError(f"a clock jitter of {sigma} s rms")
    if not sigma:
        return np.zeros((cycles, 2))
    return sigma * np.random.default_rng([seed, 2]).standard_normal((cycles, 2))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

@dataclass
class Result:
    bits: np.ndarray           # d at each rising edge, 0 or 1
    x1: np.ndarray             # x1 at each rising edge, V differential
    x2: np.ndarray
    x1_peak: np.ndarray        # largest |x1| within each cycle
    x2_peak: np.ndarray


def simulate(params, amplitude=0.5, frequency=0.0, cycles=4096, seed=1, noise=True, start=None,
             supply=(0.0, 0.0), substeps=SUBSTEPS, supply_noise=(0.0, 0.0), jitter=0.0):
    """Run the loop for a number of clock cycles.

    The input is amplitude times full scale, as a sine at frequency, or as a
    DC level when frequency is 0. start gives (x1, x2, d, d3) at the first
    rising edge; otherwise the loop starts from reset. supply is a ripple
    (amplitude in V, frequency in Hz) that reaches the input through the
    supply gain, and supply_noise a seeded white noise (V rms, band in Hz)
    that does the same. Both also move the DAC edges by the edge_supply
    sensitivities. jitter is the rms error in s of every clock edge, white
    and seeded, which moves the DAC edges that the edge drives.
    """
    check(params)
    if cycles < 1 or substeps < 1:
        raise ModelError("cycles and substeps must be positive")
    p = params
    ts = p.period
    a, b = loop_matrices(p)

    # Segments of a cycle: d3 moves t_ff2 after the rising edge, d t_ff1
    # after the falling edge
    lengths = (p.t_ff2, p.duty * ts + p.t_ff1 - p.t_ff2, ts - p.duty * ts - p.t_ff1)
    counts = (1, substeps, substeps)
    maps = [discretise(a, b, length / count) for length, count in zip(lengths, counts)]
    offsets = np.cumsum((0.0,) + lengths)[:3]

    noise_values = noise_sequence(p, cycles, seed) if noise else np.zeros(cycles)
    ripple, ripple_frequency = supply
    supply_rms, supply_band = supply_noise
    supply_values = supply_sequence(supply_rms, supply_band, cycles, ts, seed)
    edge_errors = jitter_sequence(jitter, cycles, seed)
    full_scale = p.vref

    # Edge shifts
    # An edge that moves by delta leaves the old level on for delta longer.
    # This is applied as an impulse of (old - new) delta into the path's RC
    # line, exact to first order in delta, because exact segment lengths would
    # need a matrix exponential per cycle and per path.
    sensitivities = (p.edge_supply1, p.edge_supply2, p.edge_supply3)
    moving = bool(jitter) or bool((ripple or supply_rms) and any(sensitivities))
    kicks = [1 / (RC_LINE * dac_line(tau)[0]) for tau in (p.tau_dac1, p.tau_dac2, p.tau_dac3)]
    largest_shift = ts / 8

    def supply_at(time, cycle):
        value = supply_values[cycle]
        if ripple:
            value += ripple * math.sin(2 * math.pi * ripple_frequency * time)
        return value

    def u_at(time, cycle):
        if frequency > 0:
            signal = amplitude * full_scale * math.sin(2 * math.pi * frequency * time)
        else:
            signal = amplitude * full_scale
        if ripple:
            signal += p.supply_gain * ripple * math.sin(2 * math.pi * ripple_frequency * time)
        if supply_rms:
            signal += p.supply_gain * supply_values[cycle]
        return signal + noise_values[cycle]

    def shift(base, sensitivity, time, cycle):
        value = base + sensitivity * supply_at(time, cycle)
        if not abs(value) < largest_shift:
            raise ModelError(f"a DAC edge moves by {value * 1e9:.3g} ns, beyond the model's first order")
        return value

    # Start
    state = np.zeros(STATES)
    d, d3 = 0, 0
    if start is not None:
        x1, x2, d, d3 = start
        e1 = x1 / p.gain1 + residual(p.curve1, x1) + p.offset1
        e2 = x2 / p.gain2 + residual(p.curve2, x2) + p.offset2
        state[:7] = (x1 + e1, x1, x2 + e2, x2, 2 * d - 1, 2 * d - 1, 2 * d3 - 1)

        # A running integrator's output trails z by its delay times its slope
        w0 = np.array((u_at(0.0, 0), 2 * d - 1, 2 * d3 - 1, e1 - x1 / p.gain1, e2 - x2 / p.gain2))
        slope = a @ state + b @ w0
        state[0] += p.tau_ota1 * slope[0]
        state[2] += p.tau_ota2 * slope[2]
    else:
        state[4:7] = -1.0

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

        peak1, peak2 = abs(state[1]), abs(state[3])
        for part, ((phi, gamma), count, offset, (level, level3), segment) in enumerate(
                zip(maps, counts, offsets, levels, lengths)):
            # d3 edge ahead of segment 1, d edge ahead of segment 2
            if moving and part == 1 and level3 != levels[0][1]:
                time = edge_time + offset
                area = (levels[0][1] - level3) * shift(edge_errors[cycle, 0], p.edge_supply3, time, cycle)
                state[9] += area * kicks[2]
            if moving and part == 2 and level != levels[1][0]:
                time = edge_time + offset
                for path, row in ((0, 7), (1, 8)):
                    area = (levels[1][0] - level) * shift(edge_errors[cycle, 1], sensitivities[path], time, cycle)
                    state[row] += area * kicks[path]
            step = segment / count
            for index in range(count):
                time = edge_time + offset + (index + 0.5) * step
                w[0] = u_at(time, cycle)
                if p.supply_slope and (ripple or supply_rms):
                    w[0] += p.supply_slope * state[1] * supply_at(time, cycle)
                w[1] = level
                w[2] = level3
                w[3] = residual(p.curve1, state[1]) + p.offset1
                w[4] = residual(p.curve2, state[3]) + p.offset2
                state = phi @ state + gamma @ w
                peak1 = max(peak1, abs(state[1]))
                peak2 = max(peak2, abs(state[3]))
        d = decision
        bits[cycle] = d
        x1_peak[cycle] = peak1
        x2_peak[cycle] = peak2
    return Result(bits, x1_edge, x2_edge, x1_peak, x2_peak)
