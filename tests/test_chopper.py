# ----------------------------------------------------------------------------
# test_chopper.py          Known answers for the chopped first OTA
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from matin import chopper, model, spectrum
from matin.chopper import Chopping
from matin.measure import BadData
from matin.model import ModelError

CYCLES = 1 << 14
LEVEL  = 0.25


def offset_loop(offset1=1e-3):
    """Ideal loop whose first OTA sees both R1 at its gate, so an offset reads twice at the input."""
    p = model.ideal_parameters()
    return replace(p, offset1=offset1, leak1=2 * p.k_in)


def residual(p, chopping):
    result = chopper.simulate(p, chopping, LEVEL, 0.0, model.SETTLE + CYCLES, noise=False)
    return chopper.residual_offset(result.bits[model.SETTLE:], LEVEL, p.vref)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_without_chopping_the_loop_is_the_model():
    p = replace(offset_loop(), gain1=80.0, gain2=60.0, leak2=1e5, tau_ota1=0.3e-9, offset_q=2e-3,
                supply_gain=0.01, noise_frequency=(10.0, 1e3, 1e5), noise_density=(2e-6, 2e-7, 1e-7))
    _, tone = spectrum.tone_bin(5e3, 4096, p.fclk)
    ours = chopper.simulate(p, Chopping(), 0.5, tone, 4096, supply=(0.02, 10e3))
    theirs = model.simulate(p, 0.5, tone, 4096, supply=(0.02, 10e3))
    assert np.array_equal(ours.bits, theirs.bits)
    assert np.array_equal(ours.x1, theirs.x1) and np.array_equal(ours.x2_peak, theirs.x2_peak)


def test_sign_toggles_at_the_chopping_frequency():
    assert [chopper.chopper_sign(cycle, 2) for cycle in range(4)] == [1, -1, 1, -1]
    assert [chopper.chopper_sign(cycle, 8) for cycle in range(9)] == [1] * 4 + [-1] * 4 + [1]
    assert chopper.chopper_sign(5, 0) == 1


def test_fs2_chopper_removes_the_offset():
    p = offset_loop()
    assert residual(p, Chopping()) == pytest.approx(-2e-3, abs=0.1e-3)
    assert abs(residual(p, Chopping(2))) < 0.05e-3


def test_edge_charge_leaves_a_known_residual():
    # z1 moves by q once a cycle, which the loop cancels as an input of q fclk/k_in.
    p = offset_loop()
    charge = 1e-4
    expected = charge * p.fclk / p.k_in
    assert residual(p, Chopping(2, edge_offset=charge)) == pytest.approx(expected, rel=0.05)
    assert residual(p, Chopping(4, edge_offset=charge)) == pytest.approx(expected / 2, rel=0.05)


def test_chopped_supply_spur_falls():
    p = replace(offset_loop(0.0), supply_gain=0.01)
    spurs = {}
    for divider in (0, 2):
        result = chopper.simulate(p, Chopping(divider), 0.5, 0.0, model.SETTLE + 8192, noise=False,
                                  supply=(0.02, 10e3))
        spurs[divider] = chopper.spur_rejection(result.bits[model.SETTLE:], 0.02, 10e3, p.vref, p.fclk)
    assert spurs[0] == pytest.approx(40.0, abs=0.5)
    assert spurs[2] > spurs[0] + 20


def test_bad_settings_fail():
    p = offset_loop()
    for chopping in (Chopping(3), Chopping(2, edge_gain=math.nan)):
        with pytest.raises(ModelError):
            chopper.simulate(p, chopping, 0.5, 0.0, 64, noise=False)
    with pytest.raises(ModelError):
        chopper.simulate(replace(p, noise_frequency=(10.0, 1e3), noise_density=(1e-6, 1e-7)), Chopping(2))
    with pytest.raises(ModelError):
        chopper.simulate(replace(p, leak1=0.0, supply_gain=0.01), Chopping(2), noise=False, supply=(0.02, 10e3))


# ----------------------------------------------------------------------------
# Counting and block figures
# ----------------------------------------------------------------------------

def test_whole_band_sndr_known_answer():
    # -6 dBFS against 1 uV^2 of input noise at a 0.6 V span
    assert chopper.whole_band_sndr(0.25, 0.0, 1e-6, 0.6) == pytest.approx(10 * math.log10(0.25 * 0.18 / 1e-6))
    assert chopper.whole_band_sndr(0.25, 0.25e-7, 0.0, 0.6) == pytest.approx(70.0)


def test_flicker_fit_and_chopped_density():
    frequency = np.geomspace(10, 20e3, 40)
    white, flicker = chopper.flicker_fit(frequency, 4e-16 + 5e-13 / frequency)
    assert white == pytest.approx(4e-16, rel=1e-6) and flicker == pytest.approx(5e-13, rel=1e-6)
    total = np.sqrt(1e-15 + 5e-13 / frequency)
    left = chopper.chopped_density(total, np.sqrt(5e-13 / frequency))
    assert left == pytest.approx(np.full(40, math.sqrt(1e-15)))
    with pytest.raises(BadData):
        chopper.chopped_density(total, 2 * total)


def test_supply_coupling_in_both_orders():
    rows = ((-0.05, 10.0, 0.03), (0.0, 10.0, 0.02), (0.05, 10.0, 0.01))
    g0, g1 = chopper.supply_coupling(rows)
    assert g0 == pytest.approx(0.002) and g1 == pytest.approx(-0.02)
    assert chopper.supply_coupling(rows[::-1]) == (g0, g1)
    g0, g1 = chopper.supply_coupling(((-0.05, 10.0, 0.01), (0.0, 10.0, 0.02), (0.05, 10.0, 0.03)))
    assert g1 == pytest.approx(0.02)


@pytest.mark.parametrize("rows", [(), ((-0.05, 10.0, 0.03), (0.05, 10.0, 0.01)),
                                  ((-0.05, 10.0, 0.03), (0.0, 0.0, 0.02), (0.05, 10.0, 0.01)),
                                  ((-0.05, 10.0, 0.03), (0.0, 10.0, 0.02), (0.06, 10.0, 0.01))])
def test_garbled_supply_rows_fail(rows):
    with pytest.raises(BadData):
        chopper.supply_coupling(rows)


def test_switch_log_and_noise_folder_must_be_there(tmp_path):
    assert chopper.switch_edge("edge_gain = -5.2e-03\nedge_offset_mv = 0.2\n") == (-5.2e-3, pytest.approx(2e-4))
    for log in ("edge_gain = -5.2e-03\n", "edge_gain = x\nedge_offset_mv = 0\n"):
        with pytest.raises(BadData):
            chopper.switch_edge(log)
    with pytest.raises(BadData):
        chopper.noise_split(tmp_path)
