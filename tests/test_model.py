# ----------------------------------------------------------------------------
# test_model.py            Known answers for the modulator model
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from matin import extract, model, spectrum
from matin.measure import BadData

CYCLES = 1 << 15


def sndr_of(params, level=0.5, cycles=CYCLES, **options):
    _, tone = spectrum.tone_bin(5e3, cycles, params.fclk)
    result = model.simulate(params, level, tone, model.SETTLE + cycles, **options)
    return spectrum.sndr(result.bits[model.SETTLE:], tone, rate=params.fclk, decisions=True), result


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_ideal_loop_is_second_order():
    (figure, level, _), result = sndr_of(model.ideal_parameters())
    assert figure > 90
    assert level == pytest.approx(-6.02, abs=0.1)
    assert result.x1_peak.max() / 2 == pytest.approx(0.080, abs=0.01)


def test_dac3_without_its_inversion_costs_resolution():
    p = model.ideal_parameters()
    (good, _, _), _ = sndr_of(p)
    (bad, _, _), _ = sndr_of(replace(p, k_dac3=-p.k_dac3))
    assert bad < good - 10


def test_dac2_at_dac3_value_makes_the_loop_unstable():
    p = model.ideal_parameters()
    (bad, _, _), result = sndr_of(replace(p, k_dac2=p.k_dac2 * 546e3 / 1.166e6))
    assert bad < 20
    assert result.x2_peak.max() > 1


@pytest.mark.parametrize("level", [0.25, -0.25, 0.5])
def test_dc_input_sets_the_bit_mean(level):
    result = model.simulate(model.ideal_parameters(), level, 0.0, 4096, noise=False)
    mean = 2 * result.bits[256:].mean() - 1
    assert mean == pytest.approx(level, abs=0.005)


def test_finite_gain_leaks_the_dc_level():
    p = model.ideal_parameters()
    gain, level = 10.0, 0.5
    leaky = replace(p, gain1=gain, leak1=2 * p.k_in, gain2=1e6, leak2=1.0, tau_ota1=1e-9, tau_ota2=1e-9)
    result = model.simulate(leaky, level, 0.0, 8192, noise=False)
    mean = 2 * result.bits[512:].mean() - 1

    # Integrator2 balances only at a mean x1 of -(k_dac2 + k_dac3) b/k_21.
    # That x1 sits on integrator1's gate as x1/gain and leaks through both R1.
    x1_mean = -(p.k_dac2 + p.k_dac3) * level / p.k_21
    expected = 2 * p.k_in * x1_mean / gain / -p.k_dac1
    assert level - mean == pytest.approx(expected, rel=0.1)


def test_start_state_is_taken():
    p = replace(model.ideal_parameters(), tau_ota1=1e-9, tau_ota2=1e-9)
    result = model.simulate(p, 0.0, 0.0, 8, noise=False, start=(0.05, -0.02, 1, 0))
    assert result.x1[0] == pytest.approx(0.05)
    assert result.x2[0] == pytest.approx(-0.02)
    assert result.bits[0] == 0


def test_discretisation_is_exact_for_an_integrator_lag():
    p = replace(model.ideal_parameters(), tau_ota1=5e-9)
    a, b = model.loop_matrices(p)
    phi, gamma = model.discretise(a, b, 12e-9)
    assert phi[1, 1] == pytest.approx(math.exp(-12 / 5), rel=1e-9)
    assert gamma[1, 3] == pytest.approx(math.exp(-12 / 5) - 1, rel=1e-9)


def dac1_step(p, step, count):
    """States after each of count steps of d from -1 to 1 into DAC1."""
    a, b = model.loop_matrices(p)
    phi, gamma = model.discretise(a, b, step)
    state = np.zeros(model.STATES)
    state[4] = -1.0
    w = np.array((0.0, 1.0, 0.0, 0.0, 0.0))
    states = []
    for index in range(count):
        state = phi @ state + gamma @ w
        states.append(state)
    return states


def test_dac_path_current_keeps_its_first_moment():
    tau, step = 8e-9, 0.5e-9
    states = dac1_step(replace(model.ideal_parameters(), tau_dac1=tau), step, 2000)
    levels = [-1.0] + [state[4] for state in states]
    moment = sum((1.0 - 0.5 * (before + after)) / 2 * step for before, after in zip(levels, levels[1:]))
    assert states[-1][4] == pytest.approx(1.0, abs=1e-6)
    assert moment == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("tau", [8e-9, 0.02e-9, -0.1e-9])
def test_dac_charge_keeps_its_first_moment(tau):
    # The charge into z1 after a step of d from -1 to 1 falls short of the
    # ideal by twice the first moment, a lead included
    p = replace(model.ideal_parameters(), tau_dac1=tau, t_ff1=0.3e-9)
    step, count = 0.05e-9, 2000
    state = dac1_step(p, step, count)[-1]
    moment = (count * step - state[0] / p.k_dac1) / 2
    assert moment == pytest.approx(tau, rel=1e-3, abs=1e-14)


def test_dac_lead_beyond_the_clock_edge_fails():
    p = replace(model.ideal_parameters(), tau_dac3=-0.2e-9, t_ff2=0.1e-9)
    with pytest.raises(model.ModelError):
        model.simulate(p, 0.5, 5e3, 16)


def test_residual_table_interpolates_and_runs_on():
    table = (-1.0, 1.0, (2.0, 0.0, 1.0))
    assert model.residual(table, -0.5) == pytest.approx(1.0)
    assert model.residual(table, 0.5) == pytest.approx(0.5)
    assert model.residual(table, 3.0) == pytest.approx(3.0)
    assert model.residual(table, -2.0) == pytest.approx(4.0)
    assert model.residual((), 5.0) == 0.0


def test_noise_follows_its_density():
    p = replace(model.ideal_parameters(), noise_frequency=(10.0, 1e6), noise_density=(1e-6, 1e-6))
    once = model.noise_sequence(p, 1 << 16, seed=3)
    assert np.var(once) == pytest.approx(1e-12 * p.fclk / 2, rel=0.05)
    twice = model.noise_sequence(replace(p, noise_density=(2e-6, 2e-6)), 1 << 16, seed=3)
    assert np.var(twice) / np.var(once) == pytest.approx(4, rel=1e-9)


@pytest.mark.parametrize("change", [{"k_in": 0.0}, {"k_dac2": math.nan}, {"polarity": 0}, {"gain1": 0.5},
                                    {"t_ff1": 60e-9}, {"duty": 0.7}, {"tau_dac1": -1.0},
                                    {"noise_density": (1e-6,)}])
def test_bad_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.simulate(replace(model.ideal_parameters(), **change), 0.5, 5e3, 16)


# ----------------------------------------------------------------------------
# Parameter extraction
# ----------------------------------------------------------------------------

def test_integrator_fit_known_answer():
    omega = 2 * math.pi * 1e4
    k, pole = -3e5, 2e4
    assert extract.integrator_fit(k / (1j * omega + pole), omega) == pytest.approx((k, pole))


def test_paths_known_answer(tmp_path):
    omega = 2 * math.pi * extract.PATH_FREQUENCY
    k_in, k_ref1, k_21, k_ref2, k_ref3 = 9e5, -9e5, 2.3e6, -8e5, 4e5
    pole1, pole2 = 2e4, 1.5e5
    x1_in = k_in / (1j * omega + pole1)
    x1_ref = k_ref1 / (1j * omega + pole1)
    lines = []
    for label, x1, dacs in (("input", x1_in, 0), ("span_d3_high", x1_ref, k_ref2 + k_ref3),
                            ("span_d3_low", x1_ref, k_ref2 - k_ref3)):
        x2 = (k_21 * x1 + dacs) / (1j * omega + pole2)
        lines.append(f"{label} {x1.real} {x1.imag} {x2.real} {x2.imag}")
    omega = 2 * math.pi * extract.DELAY_FREQUENCY
    x1 = -5e11 / (1j * omega + pole1) * np.exp(-1j * omega * 6e-9)
    x2 = 4e11 / (1j * omega + pole2) * np.exp(-1j * omega * 5e-9)
    lines.append(f"inject1 {x1.real} {x1.imag} 0 0")
    lines.append(f"inject2 0 0 {x2.real} {x2.imag}")
    (tmp_path / "paths.txt").write_text("\n".join(lines) + "\n")
    # The fit sees x = z gain/(gain + 1)
    paths = extract.read_paths(tmp_path / "paths.txt", 0.6, 100.0, 50.0)
    assert paths["k_in"] == pytest.approx(k_in * 1.01)
    assert paths["k_dac1"] == pytest.approx(0.6 * k_ref1 * 1.01)
    assert paths["k_21"] == pytest.approx(k_21 * 1.02)
    assert paths["k_dac2"] == pytest.approx(0.6 * k_ref2 * 1.02)
    assert paths["k_dac3"] == pytest.approx(0.6 * k_ref3 * 1.02)
    assert paths["leak1"] == pytest.approx(pole1 * 101)
    assert paths["leak2"] == pytest.approx(pole2 * 51)
    assert paths["tau_ota1"] == pytest.approx(6e-9)
    assert paths["tau_ota2"] == pytest.approx(5e-9)


@pytest.mark.parametrize("text", ["", "input 1 2 3\n", "input 1 2 3 4\ninput 1 2 3 4\n", "input a b c d\n",
                                  "input 1 2 3 4\nspan_d3_high 1 2 3 4\n",
                                  "input 1 2 3 4\nspan_d3_high 1 2 3 4\nspan_d3_low 1 2 3 4\ninject1 1 0 0 0\n"])
def test_garbled_paths_fail(tmp_path, text):
    (tmp_path / "paths.txt").write_text(text)
    with pytest.raises(BadData):
        extract.read_paths(tmp_path / "paths.txt", 0.6, 100.0, 100.0)


def test_residual_table_from_a_curve():
    drive = np.linspace(-0.02, 0.02, 401)
    output = 0.3 * np.tanh(100 * drive / 0.3)
    table, gain = extract.residual_table(drive, output)
    assert gain == pytest.approx(100, rel=1e-3)
    assert model.residual(table, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert model.residual(table, 0.2) > 0 > model.residual(table, -0.2)

    # An inverting curve gives the same table
    flipped, flipped_gain = extract.residual_table(drive, -output)
    assert flipped_gain == pytest.approx(gain)
    assert model.residual(flipped, 0.2) == pytest.approx(model.residual(table, 0.2))


def test_curve_without_a_single_crossing_fails():
    drive = np.linspace(-0.02, 0.02, 101)
    with pytest.raises(BadData):
        extract.residual_table(drive, np.abs(drive))
    with pytest.raises(BadData):
        extract.residual_table(drive, drive + 1.0)


def test_printed_values():
    log = "x = 1\ngain_db = 3.5e+01\ntwice = 1\ntwice = 2\nword = abc\n"
    assert extract.printed(log, "gain_db") == 35.0
    for name in ("missing", "twice", "word"):
        with pytest.raises(BadData):
            extract.printed(log, name)


def test_deck_puts_the_netlist_first(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt ota a b\n.ends\n")
    text = extract.Runner(tmp_path, header, netlist).deck("offset", {"vin_dc": 0.3}).splitlines()
    assert text[0].startswith("MATIN")
    assert text[1] == f".include {header}"
    assert text[2] == ".include cells.spice"
    include = [line for line in text if "int_chain.inc" in line]
    assert include and include[0].split()[1].startswith("/")
    assert text[-2:] == [".param vin_dc = 0.3", ".end"]


def test_missing_deck_or_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(BadData):
        extract.Runner(tmp_path, header, tmp_path / "none.spice")
    runner = extract.Runner(tmp_path, header, header)
    with pytest.raises(BadData):
        runner.deck("no_such_bench")


# ----------------------------------------------------------------------------
# Supply, ripple and jitter
# ----------------------------------------------------------------------------

def test_no_ripple_and_no_jitter_leave_the_run_as_it_was():
    p = model.ideal_parameters()
    moved = replace(p, edge_supply1=1e-9, edge_supply2=2e-9, edge_supply3=3e-9, supply_gain=0.01)
    plain = model.simulate(replace(p, supply_gain=0.01), 0.3, 5e3, 2048, seed=4)
    for params, options in ((moved, {}), (moved, {"supply": (0.0, 5.13e6), "supply_noise": (0.0, 20e3),
                                                   "jitter": 0.0}),
                            (replace(p, supply_gain=0.01), {"supply_noise": (0.0, 20e3), "jitter": 0.0})):
        same = model.simulate(params, 0.3, 5e3, 2048, seed=4, **options)
        assert np.array_equal(same.bits, plain.bits)
        assert np.array_equal(same.x1, plain.x1) and np.array_equal(same.x2, plain.x2)


def test_edge_shift_moves_x1_by_its_charge():
    # An edge late by delta leaves the old level on for delta longer, so integrator1 takes
    # k_dac1 (old - new) delta more. The falling clock edges carry the d edges.
    p = model.ideal_parameters()
    cycles, sigma, seed = 6, 200e-12, 7
    start = (0.02, -0.01, 1, 0)
    plain = model.simulate(p, 0.1, 0.0, cycles, noise=False, start=start)
    moved = model.simulate(p, 0.1, 0.0, cycles, noise=False, start=start, jitter=sigma, seed=seed)
    assert np.array_equal(plain.bits, moved.bits)
    levels = 2 * np.concatenate([[start[2]], plain.bits]) - 1
    shifts = model.jitter_sequence(sigma, cycles, seed)[:, 1]
    charge = p.k_dac1 * np.sum((levels[:-2] - levels[1:-1]) * shifts[:-1])
    assert abs(charge) > 1e-4
    assert moved.x1[-1] - plain.x1[-1] == pytest.approx(charge, rel=1e-3)


@pytest.mark.parametrize("sensitivity", [2e-8, -2e-8])
def test_edge_shift_moves_the_mean_by_its_charge(sensitivity):
    # A ripple at exactly fs/2 moves the d edges, half a period after each rising edge, by
    # +-sensitivity x ripple in turn. Integrator1 balances only if the decisions' mean gives up the
    # charge that the moved DAC1 edges add, sum((old - new) shift)/(N Ts). The loop mostly settles
    # into patterns that add no charge, and the level of 0.3 is one that keeps some.
    p = model.ideal_parameters()
    ts, cycles, first, level = p.period, 8192, 256, 0.3
    moved = replace(p, edge_supply1=sensitivity)
    result = model.simulate(moved, level, 0.0, cycles, noise=False, supply=(0.1, p.fclk / 2))
    levels = 2 * result.bits - 1
    old = np.concatenate([[-1], levels[:-1]])
    times = (np.arange(cycles) + p.duty) * ts
    shift = sensitivity * 0.1 * np.sin(2 * math.pi * p.fclk / 2 * times)
    charge = np.sum(((old - levels) * shift)[first:]) / ((cycles - first) * ts)
    assert abs(charge) > 0.004
    assert levels[first:].mean() - level == pytest.approx(-charge, abs=0.1 * abs(charge))


def test_supply_noise_reads_its_share_of_the_band():
    p = replace(model.ideal_parameters(), supply_gain=0.01)
    cycles = 1 << 15
    _, tone = spectrum.tone_bin(5e3, cycles, p.fclk)
    errors = []
    for rms in (0.0, 0.02):
        result = model.simulate(p, 0.5, tone, model.SETTLE + cycles, noise=False, supply_noise=(rms, 20e3))
        errors.append(spectrum.band_error(result.bits[model.SETTLE:], tone, rate=p.fclk, decisions=True)[1])
    share = (0.01 * 0.02) ** 2 / (p.vref ** 2 / 2)
    assert errors[1] - errors[0] == pytest.approx(share, rel=0.1)


def test_jitter_error_follows_sigma_squared():
    p = model.ideal_parameters()
    cycles = 1 << 14
    _, tone = spectrum.tone_bin(5e3, cycles, p.fclk)
    errors = []
    for sigma in (0.0, 100e-12, 200e-12):
        result = model.simulate(p, 0.5, tone, model.SETTLE + cycles, noise=False, jitter=sigma)
        errors.append(spectrum.band_error(result.bits[model.SETTLE:], tone, rate=p.fclk, decisions=True)[1])
    assert (errors[2] - errors[0]) / (errors[1] - errors[0]) == pytest.approx(4.0, rel=0.25)


@pytest.mark.parametrize("options", [{"jitter": -1e-12}, {"jitter": math.nan}, {"jitter": 1e-6},
                                     {"supply_noise": (-1e-3, 20e3)}, {"supply_noise": (1e-3, 0.0)},
                                     {"supply_noise": (1e-3, 6e6)}, {"supply_noise": (math.inf, 20e3)}])
def test_bad_supply_and_jitter_fail(options):
    with pytest.raises(model.ModelError):
        model.simulate(model.ideal_parameters(), 0.5, 5e3, 64, **options)


def test_bad_edge_sensitivity_fails():
    with pytest.raises(model.ModelError):
        model.simulate(replace(model.ideal_parameters(), edge_supply2=math.nan), 0.5, 5e3, 16)
    with pytest.raises(model.ModelError):
        model.simulate(replace(model.ideal_parameters(), edge_supply1=1e-6), 0.0, 0.0, 64, supply=(0.1, 5.13e6))
