# ----------------------------------------------------------------------------
# test_measure.py          Known answers for the bench measures
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from matin import measure, netlist, summary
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


def test_window_first_from_the_bench(monkeypatch):
    # Ones up to cycle 32 count from cycle 17 and not from cycle 33.
    bits = np.zeros(160, dtype=int)
    bits[:32] = 1
    monkeypatch.delenv("SIGNOFF_WINDOW_FIRST", raising=False)
    assert measure.window_first() == 33
    assert measure.dc_error_pct(bits, -1.0, measure.window_first()) == 0.0
    monkeypatch.setenv("SIGNOFF_WINDOW_FIRST", "17")
    first = measure.window_first()
    assert first == 17
    weights = measure.triangular_weights()
    assert measure.bitstream_mean(bits, first) == pytest.approx(-1 + 2 * weights[:16].sum() / 4160)
    for text in ("0", "16.5", "x", "nan"):
        monkeypatch.setenv("SIGNOFF_WINDOW_FIRST", text)
        with pytest.raises(BadData):
            measure.window_first()


# ----------------------------------------------------------------------------
# Clocked sampling
# ----------------------------------------------------------------------------

def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def test_samples_on_rising_edges_after_release():
    period = 100e-9
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = square(time, period)
    reset_n = np.where(time > 0.475e-6, VDD, 0.0)
    # The bit changes on falling edges and alternates, high from 50 to 150 ns.
    bitstream = np.where(((time - period / 2) // period) % 2 == 0, VDD, 0.0)
    edges, levels = measure.cycle_samples(time, clock, reset_n, bitstream, VDD)
    assert edges[0] == pytest.approx(0.5e-6, abs=1e-10)
    assert len(edges) == 15
    bits = measure.bits_from_levels(levels, VDD)
    assert list(bits[:4]) == [1, 0, 1, 0]
    falling = measure.crossings(time, clock, VDD / 2, rising=False)
    assert falling[0] == pytest.approx(50e-9, abs=1e-10)


def test_cycle_one_carries_the_reset_state():
    # FF1 leaves reset a quarter period after a falling edge, takes decisions of 1 from the next
    # falling edge on, and the bitstream is sampled on rising edges.
    period = 100e-9
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = square(time, period)
    release = 0.475e-6
    reset_n = np.where(time > release, VDD, 0.0)
    falling = measure.crossings(time, clock, VDD / 2, rising=False)
    first_capture = falling[falling > release][0]
    bitstream = np.where(time > first_capture, VDD, 0.0)
    edges, levels = measure.cycle_samples(time, clock, reset_n, bitstream, VDD)
    assert edges[0] - release == pytest.approx(period / 4, abs=1e-10)
    assert list(measure.bits_from_levels(levels, VDD)[:3]) == [0, 1, 1]


@pytest.mark.parametrize("release", [0.45e-6, 0.452e-6, 0.498e-6, 0.40e-6, 0.425e-6])
def test_release_near_an_edge_or_with_the_clock_high_fails(release):
    # On the falling edge, 2 ns after it, 2 ns before the rising edge, on it, and in the high phase.
    time = np.arange(0, 2e-6, 0.1e-9)
    reset_n = np.where(time > release, VDD, 0.0)
    with pytest.raises(BadData):
        measure.cycle_samples(time, square(time, 100e-9), reset_n, time * 0, VDD)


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


def with_feedforward(frequency, gm=0.8e-3, load=1.2e-12, feedforward=2e-12, gain=60):
    s = 2j * np.pi * frequency
    return (s * feedforward - gm) / (s * (load + feedforward) + gm / gain)


def test_ugf_with_feedforward():
    # |A| falls through 1 at gm/(2 pi sqrt(CL (CL + 2 Cf))) and then settles at Cf/(Cf + CL).
    frequency = sweep(1e3, 2e9)
    response = with_feedforward(frequency)
    expected = 0.8e-3 / (2 * math.pi * math.sqrt(1.2e-12 * 5.2e-12))
    gain, ugf = measure.gain_and_ugf(frequency, response)
    assert gain == pytest.approx(20 * math.log10(60), abs=0.05)
    assert ugf == pytest.approx(expected, rel=0.01)


def test_ugf_ignores_a_late_graze_of_unity():
    frequency = sweep(1e3, 2e9)
    response = with_feedforward(frequency, load=0.1e-12)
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


def test_disk_margin_known_answers():
    assert measure.disk_margin(np.array([np.exp(-2j * np.pi / 3)])) == pytest.approx(60.0)
    assert measure.disk_margin(np.array([-0.5])) == pytest.approx(math.degrees(2 * math.atan(1 / 3)))
    assert measure.disk_margin(np.array([0.5])) == pytest.approx(math.degrees(2 * math.atan(3)))
    for loop in ([-0.5, -0.2], [-0.2, -0.5]):
        assert measure.disk_margin(np.array(loop)) == pytest.approx(36.87, abs=0.01)


def test_disk_margin_equals_phase_margin_at_a_constant_phase():
    frequency = sweep()
    loop = (1e7 / frequency) * np.exp(-1j * np.radians(120))
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(60.0, abs=0.01)
    assert measure.disk_margin(loop) == pytest.approx(60.0, abs=0.05)


def common_mode_loop(frequency, plateau):
    # C1 carries the loop above the R1 corner at 200 kHz, and the OTA rolls it off at 300 MHz.
    s = 1j * frequency
    return plateau * (s / 2e5) / (1 + s / 2e5) / (1 + s / 3e8)


def test_common_mode_loop_below_0_db():
    frequency = sweep()
    peak_db, crossing, margin = measure.common_mode_margin(frequency, common_mode_loop(frequency, 0.5))
    assert peak_db == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert crossing is None
    assert margin == pytest.approx(90.0, abs=0.1)


def test_common_mode_loop_through_0_db():
    frequency = sweep()
    loop = common_mode_loop(frequency, 3.0) / (1 + 1j * frequency / 1e9)
    peak_db, crossing, margin = measure.common_mode_margin(frequency, loop)
    assert peak_db == pytest.approx(20 * math.log10(3.0), abs=0.1)
    pm, crossover = crossing
    assert 5e8 < crossover < 1e9
    assert margin <= pm + 0.05


def test_common_mode_injection_that_sees_no_loop_fails():
    frequency = sweep()
    with pytest.raises(BadData):
        measure.common_mode_margin(frequency, common_mode_loop(frequency, 5e-3))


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


def test_cycle_means_known_answer():
    time = np.arange(0, 1e-6, 0.5e-9)
    edges = np.array([100e-9, 200e-9, 300e-9])
    ramp = 1e6 * time
    assert measure.cycle_means(time, edges, ramp) == pytest.approx([0.15, 0.25], abs=1e-6)
    # A kickback spike of 10 ns moves the mean by a tenth of its height.
    spike = np.where((time >= 150e-9) & (time < 160e-9), 0.1, 0.0)
    assert measure.cycle_means(time, edges, 0.5 + spike) == pytest.approx([0.51, 0.5], abs=2e-4)


def common_record(count=96, late=None, early=None):
    commons = np.column_stack([np.full(count, 0.53), np.full(count, 0.56)])
    cycles = np.arange(count)
    if late is not None:
        commons[:, late] += 0.020 * np.exp(-cycles / 10)
    if early is not None:
        commons[:, early] -= 0.020 * np.exp(-cycles / 3)
    return commons


def test_common_settle_cycle_known_answer():
    # 20 mV decaying over 10 cycles is within 5 mV from cycle 15 on.
    assert measure.common_settle_cycle(common_record(late=0)) == 15
    assert measure.common_settle_cycle(common_record()) == 1
    commons = common_record()
    commons[29, 1] -= 0.006
    assert measure.common_settle_cycle(commons) == 31


def test_common_settle_takes_the_later_integrator_in_either_order():
    assert measure.common_settle_cycle(common_record(late=0, early=1)) == 15
    assert measure.common_settle_cycle(common_record(late=1, early=0)) == 15


def test_common_mode_still_moving_is_void_and_bad_records_fail():
    commons = common_record()
    commons[-5:, 0] += 0.03
    with pytest.raises(Void):
        measure.common_settle_cycle(commons)
    with pytest.raises(BadData):
        measure.common_settle_cycle(common_record(count=20))
    with pytest.raises(BadData):
        measure.common_settle_cycle(common_record()[:, 0])
    commons = common_record()
    commons[40, 1] = np.nan
    with pytest.raises(BadData):
        measure.common_settle_cycle(commons)


def test_never_settles_is_void():
    bits, swings, commons = startup_record(railed=0)
    swings[-3] = 0.3
    with pytest.raises(Void):
        measure.settle_cycle(bits, swings, commons)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def test_void_figure_leaves_the_others_standing(capsys):
    def unsettled():
        raise Void("still moving")
    measure.print_figure("settle_cycles", lambda: 12)
    measure.print_figure("cm_settle_cycles", unsettled)
    out = capsys.readouterr().out.splitlines()
    assert out == ["settle_cycles = 12", "void: still moving", "cm_settle_cycles = void"]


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


# ----------------------------------------------------------------------------
# Gain at 50 MHz
# ----------------------------------------------------------------------------

def test_gain_at_known_answer():
    frequency = sweep(1e3, 2e9)
    response = 100 / (1 + 1j * frequency / 1e6)
    expected = 20 * math.log10(100 / math.sqrt(1 + 50 ** 2))
    assert measure.gain_at(frequency, response, 50e6) == pytest.approx(expected, abs=0.01)


def test_gain_at_interpolates_on_log_axes():
    # A pure 1/f slope is a straight line on log axes, so two coarse points give it exactly.
    frequency = np.array([1e7, 1e8])
    response = 1e8 / frequency
    assert measure.gain_at(frequency, response, 50e6) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.gain_at(frequency, response, 20e6) == pytest.approx(20 * math.log10(5), abs=1e-9)


def test_gain_at_outside_sweep_fails():
    frequency = sweep(1e3, 1e7)
    with pytest.raises(BadData):
        measure.gain_at(frequency, 100 / (1 + 1j * frequency / 1e6), 50e6)


def test_entry_prints_margin_and_voids_it(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = sweep(1e3, 2e9)
    response = 1000 / (1 + 1j * frequency / 1e5)
    np.savetxt(tmp_path / "ota_ac.txt", np.column_stack([frequency, response.real, response.imag]))
    (tmp_path / "oppoint.txt").write_text("0.001 0 0 0 0 0\n")
    assert measure.main(["ota_ac"]) == 0
    assert "gain_50mhz_db = 6.0" in capsys.readouterr().out
    (tmp_path / "oppoint.txt").write_text("0.1 0 0 0 0 0\n")
    assert measure.main(["ota_ac"]) == 0
    assert "gain_50mhz_db = void" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# In-place offset
# ----------------------------------------------------------------------------

def test_offset_known_answer_and_sign(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for gate, text in ((0.00125, "offset_mv = 1.25"), (-0.0008, "offset_mv = -0.8")):
        (tmp_path / "oppoint.txt").write_text(f"0.0001 0.0002 0 0 {gate} 0.0003\n")
        assert measure.main(["offset"]) == 0
        assert text in capsys.readouterr().out


def test_offset_void_off_point_and_fails_on_two_points(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "oppoint.txt").write_text("0.05 0 0 0 0.001 0\n")
    assert measure.main(["offset"]) == 0
    assert "offset_mv = void" in capsys.readouterr().out
    (tmp_path / "oppoint.txt").write_text("0 0 0 0 0.001 0\n0 0 0 0 0.002 0\n")
    assert measure.main(["offset"]) == 1
    (tmp_path / "oppoint.txt").unlink()
    assert measure.main(["offset"]) == 1


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Six inverters wired as the OTA, with sizes that do not matter here
OTA = """.subckt ota inp inn outp outn vdd vss
XMP1 outn inp vdd vdd sg13_lv_pmos w=60u l=3u ng=10 m=1
XMN1 outn inp vss vss sg13_lv_nmos w=13u l=3.5u ng=2 m=1
XMP2 outp inn vdd vdd sg13_lv_pmos w=60u l=3u ng=10 m=1
XMN2 outp inn vss vss sg13_lv_nmos w=13u l=3.5u ng=2 m=1
XMP3 outn outp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
XMN3 outn outp vss vss sg13_lv_nmos w=4u l=4.8u ng=1 m=1
XMP4 outn outn vdd vdd sg13_lv_pmos w=18u l=2u ng=2 m=1
XMN4 outn outn vss vss sg13_lv_nmos w=4u l=4.8u ng=1 m=1
XMP5 outp outp vdd vdd sg13_lv_pmos w=18u l=2u ng=2 m=1
XMN5 outp outp vss vss sg13_lv_nmos w=4u l=4.8u ng=1 m=1
XMP6 outp outn vdd vdd sg13_lv_pmos w=20u l=2u ng=2 m=1
XMN6 outp outn vss vss sg13_lv_nmos w=4u l=4.8u ng=1 m=1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
"""
ROOT = Path(__file__).resolve().parent.parent


def hierarchy(tmp_path):
    """The project's integrator1 with a wired OTA and reset inverter, read through an include."""
    (tmp_path / "ota.spice").write_text(OTA)
    (tmp_path / "cells.spice").write_text(f'.include "ota.spice"\n.include "{ROOT / "spice" / "integrator1.spice"}"\n')
    return tmp_path / "cells.spice"


def test_devices_by_hierarchy(tmp_path):
    found = netlist.devices(netlist.read_subcircuits(hierarchy(tmp_path)), "integrator1", "xint1")
    kinds = [device.kind for device in found]
    assert kinds.count("rppd") == 20
    assert kinds.count("sg13_lv_nmos") + kinds.count("sg13_lv_pmos") == 18
    names = {device.name: device for device in found}
    assert names["n.xint1.xota.xmp1.nsg13_lv_pmos"].pins == ("outn", "gp", "vdd", "vdd")
    assert names["n.xint1.xrstinv.xp0.nsg13_lv_pmos"].pins == ("rstb", "rst", "vdd", "vdd")
    assert names["n.xint1.xr1ip5.nr1"].pins == ("r1ip4", "sump", "vss")


def test_inner_nets_stay_apart(tmp_path):
    (tmp_path / "cells.spice").write_text(""".subckt leaf a b
XR1 a mid vss rppd w=1u l=10u
XR2 mid b vss rppd w=1u l=10u
.ends
.subckt top p q
X1 p q leaf
X2 q p
+ leaf
.ends
""")
    found = netlist.devices(netlist.read_subcircuits(tmp_path / "cells.spice"), "top", "xtop")
    assert [device.pins[:2] for device in found] == [("p", "xtop.x1.mid"), ("xtop.x1.mid", "q"),
                                                     ("q", "xtop.x2.mid"), ("xtop.x2.mid", "p")]
    assert found[3].name == "n.xtop.x2.xr2.nr1"


def expected_roles(roles):
    return {key: sorted(names) for key, names in roles.items()}


def test_inverters_found_by_connection(tmp_path):
    roles = netlist.ota_inverters(netlist.cell_devices(hierarchy(tmp_path), "integrator1", "xint1", netlist.MOS))
    assert roles[("input", "p", "outn")] == ["n.xint1.xota.xmp1.nsg13_lv_pmos"]
    assert roles[("input", "n", "outp")] == ["n.xint1.xota.xmn2.nsg13_lv_nmos"]
    assert roles[("diode", "p", "outp")] == ["n.xint1.xota.xmp5.nsg13_lv_pmos"]
    assert roles[("cross", "p", "outn")] == ["n.xint1.xota.xmp3.nsg13_lv_pmos"]
    assert roles[("cross", "p", "outp")] == ["n.xint1.xota.xmp6.nsg13_lv_pmos"]
    assert len(roles) == 12


def test_flat_case_gives_the_same_inverters():
    # The flat copy splits INV1's and INV2's PMOS and swaps source and drain on two devices.
    path = ROOT / "tests" / "cases" / "integrator1_flat.spice"
    found = netlist.cell_devices(path, "integrator1", "xint1", netlist.MOS + ("rppd",))
    assert [device.kind for device in found].count("rppd") == 20
    assert len(found) - 20 == 20
    roles = netlist.ota_inverters(found)
    assert sorted(roles[("input", "p", "outn")]) == ["n.xint1.x2.nsg13_lv_pmos", "n.xint1.x29.nsg13_lv_pmos"]
    assert sorted(roles[("input", "p", "outp")]) == ["n.xint1.x33.nsg13_lv_pmos", "n.xint1.x8.nsg13_lv_pmos"]
    assert roles[("cross", "p", "outp")] == ["n.xint1.x0.nsg13_lv_pmos"]
    assert roles[("cross", "n", "outn")] == ["n.xint1.x4.nsg13_lv_nmos"]
    assert len(roles) == 12


def test_miswired_or_missing_inverter_fails(tmp_path):
    text = OTA.replace("XMP6 outp outn vdd", "XMP6 outp inp vdd")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.ota_inverters(netlist.cell_devices(tmp_path / "cells.spice", "ota", "x", netlist.MOS))
    text = "\n".join(line for line in OTA.splitlines() if not line.startswith("XMP5"))
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.ota_inverters(netlist.cell_devices(tmp_path / "cells.spice", "ota", "x", netlist.MOS))


@pytest.mark.parametrize("text", ["", ".subckt a x\nR1 x 0 1\n", ".ends\n", "+ x\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n"])
def test_garbled_netlists_fail(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.devices(netlist.read_subcircuits(tmp_path / "cells.spice"), "a", "xa")


def test_missing_netlist_and_include_fail(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(tmp_path / "none.spice")
    (tmp_path / "cells.spice").write_text(".include none.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(tmp_path / "cells.spice")


def test_netlist_command_lists_mos(tmp_path, capsys):
    assert netlist.main([str(hierarchy(tmp_path)), "integrator1", "xint1"]) == 0
    names = capsys.readouterr().out.split()
    assert len(names) == 18 and "n.xint1.xmrop.nsg13_lv_pmos" in names
    assert netlist.main([str(tmp_path / "none.spice"), "integrator1", "xint1"]) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Supply-rejection pair shares
# ----------------------------------------------------------------------------

def roles_and_gm(split=False):
    names = {("input", "n", "outn"): ["n1"], ("input", "p", "outn"): ["p1"],
             ("input", "n", "outp"): ["n2"], ("input", "p", "outp"): ["p2"],
             ("diode", "p", "outn"): ["p4"], ("diode", "p", "outp"): ["p5"],
             ("cross", "p", "outn"): ["p3"], ("cross", "p", "outp"): ["p6"]}
    gm = {"n1": 5e-4, "p1": 4e-4, "n2": 5e-4, "p2": 4.04e-4, "p4": 2e-4, "p5": 1.99e-4, "p3": 2.2e-4, "p6": 2.2e-4}
    if split:
        names[("input", "p", "outn")] = ["p1a", "p1b"]
        gm.update({"p1a": 1.5e-4, "p1b": 2.5e-4})
        del gm["p1"]
    return gm, names


def test_pair_shares_known_answer():
    gm, roles = roles_and_gm()
    inputs, diode, cross = measure.pair_shares(gm, roles)
    assert inputs == pytest.approx(0.04e-4 / 9.02e-4)
    assert diode == pytest.approx(-0.01e-4 / 9.02e-4)
    assert cross == 0


def test_pair_shares_sum_split_pieces_and_follow_the_side():
    gm, roles = roles_and_gm(split=True)
    assert measure.pair_shares(gm, roles) == pytest.approx(measure.pair_shares(*roles_and_gm()))
    gm, roles = roles_and_gm()
    gm["p1"], gm["p2"] = gm["p2"], gm["p1"]
    assert measure.pair_shares(gm, roles)[0] == pytest.approx(-0.04e-4 / 9.02e-4)


def test_pair_shares_missing_device_fails():
    gm, roles = roles_and_gm()
    del gm["p6"]
    with pytest.raises(BadData):
        measure.pair_shares(gm, roles)


@pytest.mark.parametrize("text", ["", "0 n.x 1e-4 5\n", "0 n.x\n", "0 n.x nan\n", "0 n.x 1e-4\n0 n.x 2e-4\n",
                                  "zero n.x 1e-4\n"])
def test_garbled_gm_files_fail(tmp_path, text):
    (tmp_path / "gm.txt").write_text(text)
    with pytest.raises(BadData):
        measure.read_gm(tmp_path / "gm.txt")


def test_gm_file_by_point(tmp_path):
    (tmp_path / "gm.txt").write_text("-0.059 n.a 1E-04\n0 n.a 2e-4\n0 n.b 3e-4\n")
    points = measure.read_gm(tmp_path / "gm.txt")
    assert points == {-0.059: {"n.a": 1e-4}, 0.0: {"n.a": 2e-4, "n.b": 3e-4}}


def test_psr_entry_prints_shares(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    hierarchy(tmp_path)
    gm = {"xmn1": 5e-4, "xmp1": 4e-4, "xmn2": 4.982e-4, "xmp2": 4.018e-4, "xmp3": 2e-4, "xmp6": 2e-4,
          "xmp4": 2e-4, "xmp5": 2e-4, "xmn3": 1e-4, "xmn4": 1e-4, "xmn5": 1e-4, "xmn6": 1e-4}
    lines = []
    for target in ("-0.059", "0", "0.059"):
        for device in netlist.cell_devices(tmp_path / "cells.spice", "integrator1", "xint1", netlist.MOS):
            lines.append(f"{target} {device.name} {gm.get(device.path.split('.')[-1], 1e-12)}")
    (tmp_path / "gm.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "oppoint.txt").write_text("-0.059 0 -0.059 0 0 0\n0 0 0 0 0 0\n0.059 0 0.059 0 0 0\n")
    (tmp_path / "psr.txt").write_text("-0.059 -0.059 0 0 1 0.001\n0 0 0 0 1 0.01\n0.059 0.059 0 0 1 0.001\n")
    assert measure.main(["psr"]) == 0
    out = capsys.readouterr().out
    assert "psr_db = 40.000" in out
    assert "delta_inv12_pct = 0.2000" in out and "delta_pct = 0.2000" in out
    assert "delta_rejection_db = 53.979" in out
    (tmp_path / "gm.txt").write_text("\n".join(line for line in lines if "xmp6" not in line) + "\n")
    assert measure.main(["psr"]) == 1


# ----------------------------------------------------------------------------
# Noise by device kind
# ----------------------------------------------------------------------------

def write_raw(path, names, columns):
    points = len(columns[0])
    text = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    text.append("Values:")
    for point in range(points):
        text.append(f" {point}\t{columns[0][point]:.15e}")
        text += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(text) + "\n")


def test_raw_file_with_spaced_and_repeated_names(tmp_path):
    names = ["frequency", "onoise_n.x.r.nr1", "onoise_n.x.r.nr1_body 1/f noise", "onoise_n.x.m.nsg13_lv_nmos_flicker",
             "onoise_n.x.m.nsg13_lv_nmos_flicker"]
    write_raw(tmp_path / "a.raw", names, [[10, 20, 30], [1, 2, 3], [4, 5, 6], [7, 8, 9], [0, 0, 0]])
    read, values = measure.read_raw(tmp_path / "a.raw")
    assert read == names
    assert values.shape == (3, 5) and values[2, 1] == 3 and values[1, 0] == 20


def test_garbled_raw_files_fail(tmp_path):
    write_raw(tmp_path / "a.raw", ["frequency", "v"], [[1, 2], [3, 4]])
    good = (tmp_path / "a.raw").read_text()
    for text in (good.replace("No. Points: 2", "No. Points: 3"), good.replace("Flags: real", "Flags: complex"),
                 good.replace("\t1\tv", "\t2\tv"), good.replace("4.000000000000000e+00", "x"),
                 good.split("Values:")[0], good.replace("4.000000000000000e+00", "nan")):
        (tmp_path / "bad.raw").write_text(text)
        with pytest.raises(BadData):
            measure.read_raw(tmp_path / "bad.raw")
    with pytest.raises(BadData):
        measure.read_raw(tmp_path / "none.raw")


def test_device_density_takes_the_total_only():
    names = ["onoise_n.x.m.nsg13_lv_nmos", "onoise_n.x.m.nsg13_lv_nmos_flicker", "onoise_n.x.m2.nsg13_lv_nmos"]
    values = np.array([[1.0, 9.0, 2.0]])
    assert measure.device_densities(names, values, ["n.x.m.nsg13_lv_nmos"])[0, 0] == 1.0
    with pytest.raises(BadData):
        measure.device_densities(names, values, ["n.x.m3.nsg13_lv_nmos"])
    with pytest.raises(BadData):
        measure.device_densities(names + names[:1], np.array([[1.0, 9.0, 2.0, 1.0]]), ["n.x.m.nsg13_lv_nmos"])


def test_input_noise_known_answer():
    # 10 nV/rtHz flat over 10 kHz is 1 uV rms; two such devices add in power; a gain of 2 halves it.
    frequency = np.linspace(0, 1e4, 11)
    density = np.full(11, 10e-9)
    assert measure.input_noise(frequency, [density], np.ones(11)) == pytest.approx(1e-6)
    assert measure.input_noise(frequency, [density, density], np.ones(11)) == pytest.approx(math.sqrt(2) * 1e-6)
    assert measure.input_noise(frequency, [density], np.full(11, 2.0)) == pytest.approx(0.5e-6)
    with pytest.raises(BadData):
        measure.input_noise(frequency, [], np.ones(11))
    with pytest.raises(BadData):
        measure.input_noise(frequency[::-1], [density], np.ones(11))


def test_noise_entry_by_device_kind(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cells = netlist.cell_devices(hierarchy(tmp_path), "integrator1", "xint1", netlist.MOS + ("rppd",))
    frequency = np.linspace(0, 1e4, 11)
    names, columns = ["frequency", "onoise_spectrum", "inoise_spectrum"], [frequency, np.full(11, 2.0), np.ones(11)]
    for device in cells:
        # Each OTA device gives 20 nV/rtHz at the output, each R1 unit 40, and the idle devices nothing.
        level = 40e-9 if device.kind == "rppd" else 20e-9 if ".xota." in device.name else 0.0
        names += [f"onoise_{device.name}", f"onoise_{device.name}_flicker"]
        columns += [np.full(11, level), np.full(11, 1.0)]
    write_raw(tmp_path / "noise_spectra.raw", names, columns)
    assert measure.main(["noise"]) == 0
    out = capsys.readouterr().out
    assert "noise_ota_uv = 3.4641" in out
    assert "noise_r1_uv = 8.9443" in out
    assert "noise_mos_count = 18" in out
    write_raw(tmp_path / "noise_spectra.raw", names[:-2], columns[:-2])
    assert measure.main(["noise"]) == 1


# ----------------------------------------------------------------------------
# Long-run summaries
# ----------------------------------------------------------------------------

PSR_ROW = {"name": "psr", "figure": "psr.psr_db", "min": 40, "unit": "dB"}
DC_ROW = {"name": "dc", "figure": "dc_accuracy.error_pct", "max": 1.0, "unit": "% of FS"}


def test_places_are_parsed():
    assert summary.parse_where("slow") == ("slow", (), None)
    assert summary.parse_where("ss_bcs_cold vin_fs=-0.5 sample 12") == ("ss_bcs_cold", (("vin_fs", -0.5),), 12)
    for where in ("", "slow sample", "slow sample x", "slow extra"):
        with pytest.raises(summary.SummaryError):
            summary.parse_where(where)


def test_sample_statistics_known_answer_in_both_orders():
    values = {1: 45.0, 2: 39.0, 3: 51.0, 4: 41.0}
    for samples in (values, dict(reversed(list(values.items())))):
        figures = summary.sample_statistics(PSR_ROW, samples)
        assert figures["worst"] == 39.0 and figures["worst_sample"] == 2
        assert figures["mean"] == pytest.approx(44.0)
        assert figures["sigma"] == pytest.approx(math.sqrt((1 + 25 + 49 + 9) / 3))
        assert figures["percentiles"][2] == pytest.approx(43.0)
        assert figures["outside"] == 1
    figures = summary.sample_statistics(DC_ROW, {1: 0.2, 2: 1.3, 3: 0.9})
    assert figures["worst"] == 1.3 and figures["outside"] == 1
    with pytest.raises(summary.SummaryError):
        summary.sample_statistics(PSR_ROW, {1: 45.0})


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},dB,schematic\n" for row, where, value in lines))


def test_samples_report_flags_a_lost_sample(tmp_path):
    write_values(tmp_path, [("psr", "slow sample 1", 45), ("psr", "slow sample 2", 39), ("psr", "slow sample 4", 50)])
    lines, missing = summary.samples_report({"psr": PSR_ROW}, summary.read_values(tmp_path), "psr", "psr",
                                            ["slow"], [()], 4)
    assert "| slow | not run | 39 | 2 |" in lines[-1]
    assert "1 of 3" in lines[-1]
    assert missing == ["slow samples 3"]


def test_crossings_report_worst_place_and_missing_value(tmp_path):
    rows = {"psr_nominal": dict(PSR_ROW, name="psr_nominal"), "dc_error": dict(DC_ROW, name="dc_error", at={"vin_fs": [-0.5, 0, 0.5]}),
            "psr": dict(PSR_ROW, samples=20)}
    write_values(tmp_path, [("psr_nominal", "slow", 48), ("psr_nominal", "hot", 44),
                            ("dc_error", "slow vin_fs=-0.5", 0.3), ("dc_error", "slow vin_fs=0.5", 0.6),
                            ("dc_error", "hot vin_fs=-0.5", 0.4)])
    lines, missing = summary.crossings_report(rows, summary.read_values(tmp_path), ["dc_accuracy", "psr"],
                                              ["slow", "hot"], "vin_fs=-0.5,0.5")
    assert lines[-2].startswith("| `dc_error` |") and "0.3, 0.6" in lines[-2] and "0.6 at slow vin_fs=0.5" in lines[-2]
    assert lines[-1].startswith("| `psr_nominal` |") and "44 at hot" in lines[-1]
    assert missing == ["dc_error at hot vin_fs=0.5"]
    assert not any("`psr`" in line for line in lines)


def test_crossings_report_reads_a_row_at_its_own_settings(tmp_path):
    delay = {"name": "delay", "figure": "quantizer.delay_ns", "max": 10, "unit": "ns",
             "at": {"vin_cm": ["$low", "$high"]}}
    for order in ((0.8, 1.1), (1.1, 0.8)):
        write_values(tmp_path, [("delay", "slow vin_cm=0.47", order[0]), ("delay", "slow vin_cm=0.69", order[1])])
        lines, missing = summary.crossings_report({"delay": delay}, summary.read_values(tmp_path), ["quantizer"],
                                                  ["slow"], "vin_fs=-0.5,0.5")
        assert "1.1 at slow" in lines[-1] and missing == []
    write_values(tmp_path, [("delay", "fast vin_cm=0.47", 0.5)])
    lines, missing = summary.crossings_report({"delay": delay}, summary.read_values(tmp_path), ["quantizer"],
                                              ["slow"], "-")
    assert missing == ["delay at slow"]


def test_two_settings_are_crossed_in_name_order():
    assert summary.settings_list("vin_fs=-0.5,0.5 vcm=0.55") == [
        (("vcm", 0.55), ("vin_fs", -0.5)), (("vcm", 0.55), ("vin_fs", 0.5))]
    assert summary.parse_where("slow vin_fs=0.5 vcm=0.55") == ("slow", (("vcm", 0.55), ("vin_fs", 0.5)), None)


def test_places_report_worst_in_both_orders_and_missing_value(tmp_path):
    rows = {"dc_error": dict(DC_ROW, name="dc_error")}
    settings = summary.settings_list("vin_fs=-0.5,0.5 vcm=0.55,0.65")
    for order in ((0.4, 1.2), (1.2, 0.4)):
        write_values(tmp_path, [("dc_error", "slow vin_fs=-0.5 vcm=0.55", order[0]),
                                ("dc_error", "slow vin_fs=0.5 vcm=0.55", order[1]),
                                ("dc_error", "slow vin_fs=-0.5 vcm=0.65", 0.3)])
        lines, missing = summary.places_report(rows, summary.read_values(tmp_path), "dc_error", ["slow"], settings)
        worst = "vin_fs=-0.5" if order[0] > order[1] else "vin_fs=0.5"
        assert lines[-1] == f"Worst: 1.2 at slow vcm=0.55 {worst}"
        assert "| slow vcm=0.65 vin_fs=-0.5 | 0.3 | inside |" in lines
        assert any(line.endswith("| 1.2 | outside |") for line in lines)
        assert missing == ["slow vcm=0.65 vin_fs=0.5"]


def test_summary_fails_on_missing_or_garbled_values(tmp_path):
    with pytest.raises(summary.SummaryError):
        summary.read_values(tmp_path)
    write_values(tmp_path, [("psr", "slow sample 1", "void")])
    with pytest.raises(summary.SummaryError):
        summary.read_values(tmp_path)


def write_loop(path, frequency, loop, ratio=0.4):
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    np.savetxt(path, np.column_stack([frequency, tv.real, tv.imag, frequency, ti.real, ti.imag]))


def test_entry_prints_common_mode_margins(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = sweep()
    (tmp_path / "oppoint.txt").write_text("0.001 0 0 0 0 0\n")
    for stage in (1, 2):
        write_loop(tmp_path / f"loop{stage}.txt", frequency, two_pole(frequency, 1000, 50e3, 1e9))
    write_loop(tmp_path / "cmloop1.txt", frequency, common_mode_loop(frequency, 0.5))
    write_loop(tmp_path / "cmloop2.txt", frequency, common_mode_loop(frequency, 3.0) / (1 + 1j * frequency / 1e9))
    assert measure.main(["stability"]) == 0
    out = capsys.readouterr().out
    assert "cm1_peak_db = -6.0" in out and "cm1: below 0 dB" in out and "cm1_pm_deg" not in out
    assert "cm2_pm_deg = " in out and "cm1_margin_deg = " in out and "cm2_margin_deg = " in out
    write_loop(tmp_path / "cmloop2.txt", frequency, common_mode_loop(frequency, 1e-3))
    assert measure.main(["stability"]) == 1
    (tmp_path / "cmloop2.txt").unlink()
    assert measure.main(["stability"]) == 1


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


# ----------------------------------------------------------------------------
# Results tables
# ----------------------------------------------------------------------------

def test_margin_known_answers():
    from matin import results
    assert results.margin(36.7, low=30) == pytest.approx(6.7)
    assert results.margin(0.34, high=1.0) == pytest.approx(0.66)
    assert results.margin(1.24, low=-1.35, high=1.35) == pytest.approx(0.11)
    assert results.margin(-1.5, low=-1.35, high=1.35) == pytest.approx(-0.15)
    with pytest.raises(ValueError):
        results.margin(1.0)


def test_worst_in_both_orders():
    from matin import results
    values = [(40.2, "tt"), (41.0, "slow"), (39.5, "fast")]
    assert results.worst(values, low=30) == (39.5, "fast")
    assert results.worst(values[::-1], low=30) == (39.5, "fast")
    offsets = [(-1.2, "a"), (1.3, "b"), (0.1, "c")]
    assert results.worst(offsets, low=-1.35, high=1.35) == (1.3, "b")
    assert results.worst(offsets[::-1], low=-1.35, high=1.35) == (1.3, "b")
    with pytest.raises(ValueError):
        results.worst([], high=1)


# ----------------------------------------------------------------------------
# Pin loads
# ----------------------------------------------------------------------------

def pin_points(positive=500e3, negative=500e3, common=1e6, step=0.3, cm_step=0.05):
    """DC points of the pins bench for known per-side resistances to a virtual ground at 0.6 V."""
    lines = []
    for differential, common_step in ((0, 0), (step, 0), (0, cm_step)):
        v_p, v_n = 0.6 + common_step + differential / 2, 0.6 + common_step - differential / 2
        i_p = differential / 2 / positive + common_step / common
        i_n = -differential / 2 / negative + common_step / common
        lines.append([differential, common_step, v_p, v_n, i_p, i_n, 5.6e-6, -5.6e-6])
    return np.array(lines)


def test_pin_resistances_known_answer_and_sign():
    resistance, mismatch, common = measure.pin_resistances(pin_points(505e3, 495e3))
    assert resistance == pytest.approx(500e3)
    assert mismatch == pytest.approx(2.0)
    assert common == pytest.approx(1e6)
    assert measure.pin_resistances(pin_points(495e3, 505e3))[1] == pytest.approx(-2.0)


def test_pin_resistances_fail_on_order_or_shape():
    points = pin_points()
    with pytest.raises(BadData):
        measure.pin_resistances(points[[1, 0, 2]])
    with pytest.raises(BadData):
        measure.pin_resistances(points[:2])


def edge_record(charges, tau=2e-9, baseline=5.6e-6, stop=320e-9):
    """d and d3 each high for 100 ns, 50 ns apart, with a current pulse of known charge at each edge."""
    time = np.linspace(0, stop, 32001)
    d = VDD * ((time > 100e-9) & (time < 200e-9))
    d3 = VDD * ((time > 150e-9) & (time < 250e-9))
    current = np.full_like(time, baseline)
    for edge, charge in zip((100e-9, 150e-9, 200e-9, 250e-9), charges):
        after = time >= edge
        current[after] += charge / tau * np.exp(-(time[after] - edge) / tau)
    return time, d, d3, current


def test_reference_charges_known_answer():
    time, d, d3, current = edge_record((100e-15, 40e-15, 120e-15, 60e-15))
    charges, largest, baselines = measure.reference_charges(time, d, d3, (current, 2 * current), VDD)
    assert charges[("d", 0)] == pytest.approx(110e-15, rel=0.01)
    assert charges[("d3", 0)] == pytest.approx(50e-15, rel=0.01)
    assert charges[("d", 1)] == pytest.approx(220e-15, rel=0.01)
    assert largest == pytest.approx(240e-15, rel=0.01)
    assert baselines[0] == pytest.approx(5.6e-6)


def test_reference_charges_largest_in_both_orders():
    for order in ((100e-15, 40e-15, 130e-15, 60e-15), (130e-15, 40e-15, 100e-15, 60e-15)):
        time, d, d3, current = edge_record(order)
        assert measure.reference_charges(time, d, d3, (current,), VDD)[1] == pytest.approx(130e-15, rel=0.01)


def test_reference_charges_unsettled_or_missing_edge():
    time, d, d3, current = edge_record((100e-15, 40e-15, 120e-15, 60e-15), tau=20e-9)
    with pytest.raises(Void):
        measure.reference_charges(time, d, d3, (current,), VDD)
    time, d, d3, current = edge_record((100e-15, 40e-15, 120e-15, 60e-15))
    with pytest.raises(BadData):
        measure.reference_charges(time, d, np.zeros_like(d3), (current,), VDD)


def test_pins_entry(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FCLK", "10e6")
    (tmp_path / "oppoint.txt").write_text("0.0001 0 0 0 0 0\n")
    np.savetxt(tmp_path / "pins_dc.txt", pin_points())
    time, d, d3, current = edge_record((100e-15, 40e-15, 100e-15, 40e-15))
    np.savetxt(tmp_path / "pins_tran.txt", np.column_stack([time, d, time, d3, time, current, time, -current]))
    assert measure.main(["pins"]) == 0
    out = capsys.readouterr().out
    assert "r_in_kohm = 500.000" in out and "r_cm_kohm = 1000.000" in out
    assert "refh_load_ua = 5.6000" in out and "refl_load_ua = 5.6000" in out
    assert "charge_edge_fc = 100.2" in out
    # 5.6 uA and 140 fC every 100 ns
    assert "ref_busy_ua = 7.0" in out
    (tmp_path / "pins_tran.txt").unlink()
    assert measure.main(["pins"]) == 1
