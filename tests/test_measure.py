# ----------------------------------------------------------------------------
# test_measure.py          Known answers for the bench measures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from matin import measure
from matin.measure import BadData, Void

VDD = 1.2


# ----------------------------------------------------------------------------
# Triangular window and DC error
# ----------------------------------------------------------------------------

def test_triangular_weights():
    weights = measure.triangular_weights(128)
    assert len(weights) == 128
    assert weights[0] == weights[-1] == 1
    assert weights[63] == weights[64] == 64
    assert weights.sum() == 4160
    with pytest.raises(ValueError):
        measure.triangular_weights(127)


def test_full_scale_and_sign():
    ones = np.ones(160, dtype=int)
    assert measure.bitstream_mean(ones) == 1.0
    assert measure.dc_error_pct(ones, 0.5) == pytest.approx(50.0)
    assert measure.dc_error_pct(ones, -0.5) == pytest.approx(150.0)
    assert measure.dc_error_pct(1 - ones, -0.5) == pytest.approx(50.0)


def test_window_starts_at_cycle_33():
    bits = np.zeros(160, dtype=int)
    bits[:32] = 1
    assert measure.bitstream_mean(bits) == -1.0
    bits[32] = 1
    assert measure.bitstream_mean(bits) == pytest.approx(-1 + 2 / 4160)


def test_weights_follow_the_triangle():
    # A single one at the peak moves the mean 64 times further than one at the edge.
    peak, edge = np.zeros(160, dtype=int), np.zeros(160, dtype=int)
    peak[32 + 63] = 1
    edge[32] = 1
    assert (measure.bitstream_mean(peak) + 1) == pytest.approx(64 * (measure.bitstream_mean(edge) + 1))


def test_half_scale_pattern():
    bits = np.tile([1, 1, 1, 0], 40)
    assert measure.dc_error_pct(bits, 0.5) < 0.2
    assert measure.dc_error_pct(bits, 0.25) > 20


def test_bad_bitstreams_fail():
    with pytest.raises(BadData):
        measure.bitstream_mean(np.ones(159, dtype=int))
    with pytest.raises(BadData):
        measure.bitstream_mean(np.full(160, 2))


# ----------------------------------------------------------------------------
# Clocked sampling
# ----------------------------------------------------------------------------

def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def test_samples_on_rising_edges_after_release():
    period = 100e-9
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = square(time, period)
    reset_n = np.where(time > 0.45e-6, VDD, 0.0)
    # The bit changes on falling edges and alternates, high from 50 to 150 ns.
    bitstream = np.where(((time - period / 2) // period) % 2 == 0, VDD, 0.0)
    edges, levels = measure.cycle_samples(time, clock, reset_n, bitstream, VDD)
    assert edges[0] == pytest.approx(0.5e-6, abs=1e-10)
    assert len(edges) == 15
    bits = measure.bits_from_levels(levels, VDD)
    assert list(bits[:4]) == [1, 0, 1, 0]
    falling = measure.crossings(time, clock, VDD / 2, rising=False)
    assert falling[0] == pytest.approx(50e-9, abs=1e-10)


def test_reset_must_be_released_once():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(BadData):
        measure.cycle_samples(time, square(time, 1e-7), np.zeros_like(time), time * 0, VDD)


def test_unclear_bit_fails():
    with pytest.raises(BadData):
        measure.bits_from_levels([0.0, 0.6, 1.2], VDD)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["1 2 3\n4 5\n", "1 2 x\n", "1 nan 3\n", "\n"])
def test_garbled_files_fail(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(BadData):
        measure.read_table(tmp_path / "bad.txt", 3)


def test_missing_file_and_falling_sweep_fail(tmp_path):
    with pytest.raises(BadData):
        measure.read_table(tmp_path / "none.txt", 3)
    (tmp_path / "falling.txt").write_text("2 1 0\n1 1 0\n")
    with pytest.raises(BadData):
        measure.read_complex(tmp_path / "falling.txt")


# ----------------------------------------------------------------------------
# Gain, unity-gain frequency and phase margin
# ----------------------------------------------------------------------------

def sweep(start=1e3, stop=5e9, per_decade=20):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


def test_single_pole_gain_and_ugf():
    frequency = sweep()
    response = 100 / (1 + 1j * frequency / 1e6)
    gain, ugf = measure.gain_and_ugf(frequency, response)
    assert gain == pytest.approx(40.0, abs=0.01)
    assert ugf == pytest.approx(1e6 * math.sqrt(100 ** 2 - 1), rel=0.01)


def in_place(frequency, gm=0.8e-3, load=1.2e-12, feedback=2e-12, gain=60):
    s = 2j * np.pi * frequency
    return (s * feedback - gm) / (s * (load + feedback) + gm / gain)


def test_in_place_ugf_with_feedforward():
    # |A| falls through 1 at gm/(2 pi sqrt(CL (CL + 2 C1))) and then settles at C1/(C1 + CL).
    frequency = sweep(1e3, 2e9)
    response = in_place(frequency)
    expected = 0.8e-3 / (2 * math.pi * math.sqrt(1.2e-12 * 5.2e-12))
    gain, ugf = measure.gain_and_ugf(frequency, response)
    assert gain == pytest.approx(20 * math.log10(60), abs=0.05)
    assert ugf == pytest.approx(expected, rel=0.01)


def test_ugf_ignores_a_late_graze_of_unity():
    frequency = sweep(1e3, 2e9)
    response = in_place(frequency, load=0.1e-12)
    bump = 1 + 0.2 * np.exp(-np.log10(frequency / 1e9) ** 2 / 0.01)
    response = response * bump
    assert np.any(np.abs(response[frequency > 5e8]) > 1)
    _, ugf = measure.gain_and_ugf(frequency, response)
    assert ugf < 5e8


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) / 1 * (1 + s / second))


def exact_margin(dc, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


@pytest.mark.parametrize("second", [30e6, 100e6, 1e9])
def test_two_pole_loop(second):
    frequency = sweep()
    loop = two_pole(frequency, 1000, 50e3, second)
    margin, crossover = measure.phase_margin(frequency, loop)
    expected, expected_crossover = exact_margin(1000, 50e3, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_last_crossing_is_taken():
    # The loop rises through 0 dB at a few kHz, as with the bench's DC path, and falls through it near 50 MHz.
    frequency = sweep(10, 5e9)
    s = 1j * frequency
    loop = 1000 * (s / 2e4) / (1 + s / 2e4) / ((1 + s / 50e3) * (1 + s / 200e6))
    margin, crossover = measure.phase_margin(frequency, loop)
    assert crossover > 10e6
    assert 60 < margin < 90


def test_no_crossing_is_void():
    frequency = sweep()
    with pytest.raises(Void):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


@pytest.mark.parametrize("ratio", [0.3, 2.0, 0.1 + 0.4j])
def test_middlebrook_recovers_the_loop(ratio):
    frequency = sweep()
    loop = two_pole(frequency, 1000, 50e3, 100e6)
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(measure.middlebrook(tv, ti), loop)
    assert not np.allclose(measure.middlebrook(ti, -tv), loop)


# ----------------------------------------------------------------------------
# Supply rejection and operating points
# ----------------------------------------------------------------------------

def test_rejection_known_answer_and_order():
    assert measure.rejection_db(0.5, 0.005) == pytest.approx(40.0)
    assert measure.rejection_db(0.005, 0.5) == pytest.approx(-40.0)
    with pytest.raises(BadData):
        measure.rejection_db(0.5, 0.0)


def test_worst_rejection_in_both_orders():
    good, bad = [-0.059, -0.06, 0, 0, 1.0, 0.001], [0.059, 0.06, 0, 0, 1.0, 0.01]
    for rows in ([good, bad], [bad, good]):
        worst, target = measure.worst_rejection(rows)
        assert worst == pytest.approx(40.0)
        assert target == 0.059


def test_operating_point_check(tmp_path):
    path = tmp_path / "oppoint.txt"
    path.write_text("0.059 0.001 0.059 0 0 0\n")
    assert len(measure.check_operating_points(path)) == 1
    for line in ("0.015 0.001 0.059 0 0 0\n", "0.059 0.045 0.059 0 0 0\n"):
        path.write_text("0.059 0.001 0.059 0 0 0\n" + line)
        with pytest.raises(Void):
            measure.check_operating_points(path)
        path.write_text(line + "0.059 0.001 0.059 0 0 0\n")
        with pytest.raises(Void):
            measure.check_operating_points(path)


# ----------------------------------------------------------------------------
# Integrator time constant
# ----------------------------------------------------------------------------

def integrator(frequency, tau, gain=60):
    s = 2j * np.pi * frequency
    return -gain / (1 + s * tau * gain)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6, 2e-6])
def test_time_constant_known_answer(tau):
    frequency = sweep(1e4, 2e5)
    # The finite gain of 60 reads about 0.6% low at 0.5 us.
    assert measure.time_constant(frequency, integrator(frequency, tau)) == pytest.approx(tau, rel=0.01)


def test_time_constant_reads_50khz_only():
    # A response that is right at 50 kHz and twice too high elsewhere still gives 1 us.
    frequency = np.array([1e4, 5e4, 2e5])
    response = np.array([2, 1, 2]) / (2j * np.pi * frequency * 1e-6)
    assert measure.time_constant(frequency, response) == pytest.approx(1e-6, rel=1e-6)


def test_time_constant_bad_sweeps_fail():
    frequency = sweep(1e4, 4e4)
    with pytest.raises(BadData):
        measure.time_constant(frequency, integrator(frequency, 1e-6))
    frequency = sweep(1e4, 2e5)
    response = integrator(frequency, 1e-6)
    response[5] = 0
    with pytest.raises(BadData):
        measure.time_constant(frequency, response)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_record(count=120, railed=10):
    bits = np.tile([1, 0, 1, 1], count // 4)
    swings = np.full(count, 0.05)
    swings[:railed] = 0.4
    commons = np.full((count, 2), 0.55)
    return bits, swings, commons


def test_settle_cycle_known_answer():
    bits, swings, commons = startup_record(railed=10)
    assert measure.settle_cycle(bits, swings, commons) == 11
    commons[:20, 1] = 0.3
    assert measure.settle_cycle(bits, swings, commons) == 21


def test_long_run_of_bits_is_not_settled():
    bits, swings, commons = startup_record(railed=0)
    bits[30:40] = 1
    bits[40] = 0
    assert measure.settle_cycle(bits, swings, commons) == 41


def test_never_settles_is_void():
    bits, swings, commons = startup_record(railed=0)
    swings[-3] = 0.3
    with pytest.raises(Void):
        measure.settle_cycle(bits, swings, commons)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def test_entry_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ota_ac"]) == 1
    assert measure.main(["nothing"]) == 2


def test_entry_voids_off_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "oppoint.txt").write_text("0.1 0 0 0 0 0\n")
    (tmp_path / "ota_ac.txt").write_text("1e3 100 0\n1e9 0.01 0\n")
    assert measure.main(["ota_ac"]) == 0
    out = capsys.readouterr().out
    assert "gain_db = void" in out and "ugf_mhz = void" in out


def test_entry_prints_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = sweep()
    response = 100 / (1 + 1j * frequency / 1e6)
    (tmp_path / "oppoint.txt").write_text("0.001 0 0 0 0 0\n")
    np.savetxt(tmp_path / "ota_ac.txt", np.column_stack([frequency, response.real, response.imag]))
    assert measure.main(["ota_ac"]) == 0
    out = capsys.readouterr().out
    assert "gain_db = 40.000" in out


def test_entry_prints_time_constant(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = sweep(1e4, 2e5)
    response = integrator(frequency, 1e-6)
    (tmp_path / "oppoint.txt").write_text("0.0001 0 0 0 0 0\n")
    np.savetxt(tmp_path / "int1_rc.txt", np.column_stack([frequency, response.real, response.imag]))
    assert measure.main(["int1_rc"]) == 0
    assert "tau_us = 1.00" in capsys.readouterr().out
    (tmp_path / "int1_rc.txt").write_text("1e4 3 x\n")
    assert measure.main(["int1_rc"]) == 1
