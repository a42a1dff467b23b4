# ----------------------------------------------------------------------------
# test_spur.py             Known answers for the tone fit and spur
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from matin import extract, model, spectrum, spur
from matin.measure import BadData
from test_spectrum import modulator

RATE   = 10.24e6
COUNT  = 1024
RIPPLE = 10e3      # one period over COUNT samples


def tone(amplitude, frequency=RIPPLE, count=COUNT, phase=0.7, mean=0.0):
    return mean + amplitude * np.cos(2 * np.pi * frequency * np.arange(count) / RATE + phase)


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def test_fit_reads_amplitude_phase_and_mean():
    amplitude, phase, mean = spectrum.tone_fit(tone(2e-3, mean=0.37), RIPPLE, RATE)
    assert amplitude == pytest.approx(2e-3, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert mean == pytest.approx(0.37, rel=1e-9)


def test_negated_tone_reads_the_same_amplitude_half_a_turn_away():
    amplitude, phase, mean = spectrum.tone_fit(-tone(2e-3, mean=0.37), RIPPLE, RATE)
    assert amplitude == pytest.approx(2e-3, rel=1e-9)
    assert math.cos(phase - 0.7) == pytest.approx(-1, abs=1e-9)
    assert mean == pytest.approx(-0.37, rel=1e-9)


def test_fit_separates_the_tone_from_a_tone_three_periods_away():
    record = tone(1e-3) + tone(1e-3, 3 * RIPPLE, phase=0.2)
    assert spectrum.tone_fit(record, RIPPLE, RATE)[0] == pytest.approx(1e-3, rel=1e-3)
    assert spectrum.tone_fit(tone(1e-3), 3 * RIPPLE, RATE)[0] < 1e-6


def test_fit_reads_a_tone_in_a_bitstream():
    # A DC input away from mid-scale with a small tone, as the supply spur leaves it.
    for amplitude, tolerance in ((1e-3, 0.02), (3e-4, 0.08)):
        bits = modulator(tone(amplitude, count=1088, mean=0.37))[64:]
        read = spectrum.tone_fit(spectrum.bipolar(bits), RIPPLE, RATE)[0]
        assert read == pytest.approx(amplitude, rel=tolerance)
    doubled = spectrum.tone_fit(spectrum.bipolar(modulator(tone(2e-3, count=1088, mean=0.37))[64:]), RIPPLE, RATE)
    assert doubled[0] == pytest.approx(2e-3, rel=0.02)


def test_garbled_fits_fail():
    good = tone(1e-3)
    with_nan = good.copy()
    with_nan[10] = math.nan
    for record in ([], None, good[:1000], with_nan, good.reshape(2, -1), np.array(["1"] * COUNT)):
        with pytest.raises(BadData):
            spectrum.tone_fit(record, RIPPLE, RATE)
    for frequency in (0, -RIPPLE, RATE / 2, math.nan, None, "10k"):
        with pytest.raises(BadData):
            spectrum.tone_fit(good, frequency, RATE)


# ----------------------------------------------------------------------------
# Spur and rejection
# ----------------------------------------------------------------------------

def test_ripple_near_half_the_clock_folds_to_its_offset():
    assert spur.folded(10e3, RATE) == pytest.approx(10e3)
    assert spur.folded(5.13e6, RATE) == pytest.approx(10e3)
    assert spur.folded(5.11e6, RATE) == pytest.approx(10e3)
    assert spur.folded(10.25e6, RATE) == pytest.approx(10e3)


def test_spur_is_referred_to_the_input_by_the_reference_span():
    # 20 mV of ripple against a 2e-4 V spur is 40 dB; the bitstream's full scale is the span.
    bits = modulator(tone(2e-4 / 0.6, count=1088, mean=0.37))
    volts, mean = spur.spur(spur.window(bits), RIPPLE, RATE, 0.6)
    assert volts == pytest.approx(2e-4, rel=0.1)
    assert mean == pytest.approx(0.37, abs=2e-3)
    assert spur.rejection_db(0.02, volts) == pytest.approx(40, abs=1)
    assert spur.rejection_db(0.02, 2e-3) == pytest.approx(20, abs=1e-9)


def test_bad_spur_inputs_fail():
    with pytest.raises(BadData):
        spur.window(np.ones(1000, dtype=int))
    for ripple, volts in ((0.0, 1e-4), (0.02, 0.0), (0.02, -1e-4), (math.nan, 1e-4)):
        with pytest.raises(BadData):
            spur.rejection_db(ripple, volts)
    with pytest.raises(BadData):
        spur.spur(np.full(COUNT, 2), RIPPLE, RATE, 0.6)


# ----------------------------------------------------------------------------
# Mismatch header
# ----------------------------------------------------------------------------

HEADER = """* slow
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
"""


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = spur.mismatch_header(path, 17)
    assert text.count("_mismatch") == 5
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "dio_ss\n" in text
    assert ".option seed=17 method=gear" in text
    assert "seed=1 " not in text


def test_garbled_headers_fail(tmp_path):
    path = tmp_path / "header.spice"
    for text in (HEADER.replace(".option seed=1 ", ".option "), HEADER.replace(".lib /kit/cornerCAP.lib cap_wcs\n", ""),
                 HEADER.replace("mos_ss\n", "mos_ss_mismatch\n", 1) + ".option seed=2\n"):
        path.write_text(text)
        with pytest.raises(BadData):
            spur.mismatch_header(path, 3)
    with pytest.raises(FileNotFoundError):
        spur.mismatch_header(tmp_path / "missing.spice", 1)


# ----------------------------------------------------------------------------
# Supply coupling from the psr points
# ----------------------------------------------------------------------------

def psr_rows(centre, slope, step=0.059, a_in=14.0):
    """psr.txt rows whose supply gain is centre + slope x1, as magnitudes."""
    return np.array([[x, x, 0, 0, a_in, abs(centre + slope * x) * a_in] for x in (-step, 0.0, step)])


def test_coupling_and_slope_come_back_with_their_relative_sign():
    for centre, slope in ((3e-4, -0.0168), (6.5e-4, -0.064), (1.5e-4, 0.0708), (1e-3, 0.0)):
        gain, moving = extract.supply_coupling(psr_rows(centre, slope))
        assert gain == pytest.approx(centre, rel=1e-9)
        assert moving == pytest.approx(slope, rel=1e-6, abs=1e-12)
    gain, moving = extract.supply_coupling(psr_rows(-3e-4, -0.0168)[::-1])
    assert (gain, moving) == pytest.approx((3e-4, 0.0168), rel=1e-6)


def test_garbled_psr_points_fail():
    rows = psr_rows(3e-4, 0.02)
    shifted = rows + np.array([0.01, 0, 0, 0, 0, 0])
    for bad in (rows[:2], np.vstack([rows, rows[:1]]), shifted, psr_rows(3e-4, 0.02, step=0.0)):
        with pytest.raises(BadData):
            extract.supply_coupling(bad)
    uneven = rows.copy()
    uneven[2, 0] = 0.07
    with pytest.raises(BadData):
        extract.supply_coupling(uneven)


def test_supply_slope_acts_on_the_mean_of_x1():
    # With no coupling at x1 = 0, the spur is the slope times the mean x1 times the ripple.
    p = replace(model.ideal_parameters(), supply_slope=0.05)
    quiet = model.simulate(p, 0.37, 0.0, 1088, noise=False)
    mean_x1 = float(np.mean(quiet.x1[64:]))
    assert abs(mean_x1) > 0.01
    rippled = model.simulate(p, 0.37, 0.0, 1088, noise=False, supply=(0.02, RIPPLE))
    volts, _ = spur.spur(spur.window(rippled.bits), RIPPLE, RATE, 0.6)
    assert volts == pytest.approx(abs(0.05 * mean_x1) * 0.02, rel=0.25)
    flat = model.simulate(replace(p, supply_slope=0.0), 0.37, 0.0, 1088, noise=False, supply=(0.02, RIPPLE))
    assert np.array_equal(flat.bits, quiet.bits)
