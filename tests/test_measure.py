import math

import pytest

from anktick import measure
from anktick import figures
from anktick.figures import conversions


def approach(settled, start, gain, cycles=240):
    return [settled - (settled - start) * (1 - gain) ** n for n in range(cycles)]


# lock figures

def test_settled_at_1003_ps_locks_after_24_cycles():
    # 403 ps * 0.8^n falls under 2 ps first at n = 24
    figures = measure.lock_figures(approach(1003.0, 600.0, 0.2))
    assert figures["lock_cycles"] == 24
    assert figures["phase_monotonic"] == 1
    assert figures["cycle_slips"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=0.01)


def test_slower_approach_locks_later():
    figures = measure.lock_figures(approach(1003.0, 600.0, 0.1))
    # 403 ps * 0.9^n under 2 ps first at n = 51
    assert figures["lock_cycles"] == 51


def test_stuck_at_220_ps_is_no_lock():
    figures = measure.lock_figures([220.0] * 240)
    assert figures["lock_cycles"] == measure.NO_LOCK_CYCLES
    assert figures["phase_monotonic"] == 0
    assert figures["cycle_slips"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(-780.0)


def test_never_settling_is_no_lock():
    figures = measure.lock_figures([1000.0 + 10.0 * (-1) ** n for n in range(240)])
    assert figures["lock_cycles"] == measure.NO_LOCK_CYCLES
    assert figures["phase_monotonic"] == 0
    assert figures["cycle_slips"] >= 1


def test_settled_at_960_ps_is_no_lock():
    figures = measure.lock_figures(approach(960.0, 600.0, 0.2))
    assert figures["lock_cycles"] == measure.NO_LOCK_CYCLES


def test_settled_inside_and_outside_the_5_ps_band():
    assert measure.lock_figures(approach(1004.9, 600.0, 0.2))["lock_cycles"] < 200
    assert measure.lock_figures(approach(994.9, 600.0, 0.2))["lock_cycles"] == measure.NO_LOCK_CYCLES


def test_lock_inside_the_averaging_window_is_no_lock():
    delays = [600.0] * 230 + [1000.0] * 10
    assert measure.lock_figures(delays)["lock_cycles"] == measure.NO_LOCK_CYCLES


def test_a_fall_before_lock_breaks_monotonic():
    delays = approach(1000.0, 600.0, 0.2)
    delays[5] = delays[4] - 1.0
    assert measure.lock_figures(delays)["phase_monotonic"] == 0
    delays = approach(1000.0, 600.0, 0.2)
    delays[6] = delays[5] - 0.4
    assert measure.lock_figures(delays)["phase_monotonic"] == 1


def test_a_jump_of_a_period_is_a_slip():
    delays = approach(1000.0, 600.0, 0.2)
    delays[3] += 1000.0
    figures = measure.lock_figures(delays)
    assert figures["cycle_slips"] == 2
    assert measure.lock_figures(approach(1000.0, 600.0, 0.2), unpaired=1)["cycle_slips"] == 1


def test_short_or_broken_record_fails():
    with pytest.raises(ValueError):
        measure.lock_figures([1000.0] * 39)
    with pytest.raises(ValueError):
        measure.lock_figures([1000.0] * 100 + [math.nan] + [1000.0] * 100)


def test_loop_gain_of_an_exponential_approach():
    assert measure.loop_gain(approach(1000.0, 600.0, 0.2), 1000.0) == pytest.approx(0.2, abs=1e-6)
    assert measure.loop_gain(approach(1000.0, 600.0, 0.35), 1000.0) == pytest.approx(0.35, abs=1e-6)
    assert measure.loop_gain([1000.0] * 240, 1000.0) is None


# edges and pairing

def test_crossings_of_a_ramp():
    times = [0.0, 10.0, 20.0, 30.0, 40.0]
    values = [0.0, 0.0, 1.2, 1.2, 0.0]
    assert measure.crossings(times, values, 0.6) == pytest.approx([15.0])
    assert measure.crossings(times, values, 0.3) == pytest.approx([12.5])
    assert measure.crossings(times, values, 0.6, rising=False) == pytest.approx([35.0])


def test_crossings_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0], [0.0], 0.5)


def test_replica_delays_pair_the_same_clock_edge():
    ref = [100.0, 1100.0, 2100.0, 3100.0]
    fb = [700.0, 1710.0, 2720.0, 3730.0]
    delays, unpaired = measure.replica_delays(ref, fb, release=1000.0)
    assert delays == pytest.approx([610.0, 620.0, 630.0])
    assert unpaired == 0


def test_replica_edge_without_reference_is_unpaired():
    delays, unpaired = measure.replica_delays([100.0, 1100.0], [700.0, 1700.0, 2700.0], release=0.0)
    assert delays == pytest.approx([600.0, 600.0])
    assert unpaired == 1


def test_stuck_feedback_is_no_lock():
    ref = [100.0 + 1000.0 * n for n in range(200)]
    delays, unpaired = measure.replica_delays(ref, [700.0, 1700.0], release=1000.0, end=200000.0)
    assert delays == pytest.approx([600.0])
    assert unpaired == 196
    figures = measure.lock_figures(delays, unpaired)
    assert figures["lock_cycles"] == measure.NO_LOCK_CYCLES
    assert figures["phase_monotonic"] == 0
    assert figures["cycle_slips"] == 196


def test_reference_edges_near_the_end_need_no_partner():
    ref = [100.0, 1100.0, 2100.0, 3100.0]
    delays, unpaired = measure.replica_delays(ref, [1050.0, 2050.0], release=0.0, end=3300.0)
    assert delays == pytest.approx([950.0, 950.0])
    assert unpaired == 0


def test_edges_from_drop_the_power_up():
    ref, fb = measure.edges_from([300.0, 2150.0, 3150.0], [350.0, 2700.0, 3720.0], start=2000.0)
    assert ref == [2150.0, 3150.0]
    assert fb == [2700.0, 3720.0]
    with pytest.raises(ValueError):
        measure.edges_from([300.0], [350.0], start=2000.0)


def test_release_window_between_feedback_n_and_reference_n_plus_1():
    ref = [2150.0, 3150.0, 4150.0]
    fb = [2750.0, 3750.0, 4750.0]
    after_fb, before_ref = measure.release_window(ref, fb, enable=3950.0)
    assert after_fb == pytest.approx(200.0)
    assert before_ref == pytest.approx(200.0)
    # an enable before feedback edge n reads negative after it
    after_fb, before_ref = measure.release_window(ref, fb, enable=3500.0)
    assert after_fb == pytest.approx(-250.0)
    assert before_ref == pytest.approx(650.0)
    with pytest.raises(ValueError):
        measure.release_window(ref, fb, enable=4500.0)
    with pytest.raises(ValueError):
        measure.release_window(ref, fb, enable=2000.0)


def test_last_edge_before():
    assert measure.last_before([100.0, 1100.0, 2100.0], 1500.0) == 1100.0
    with pytest.raises(ValueError):
        measure.last_before([100.0], 50.0)


def square(high, low, cycles, start=0.0, edge=10.0):
    times, values = [start], [0.0]
    time = start
    for _ in range(cycles):
        times += [time + edge, time + edge + high]
        values += [1.2, 1.2]
        time += edge + high
        times += [time + edge, time + edge + low]
        values += [0.0, 0.0]
        time += edge + low
    return times, values


def test_phase_widths_of_a_square_wave():
    # crossings at mid-edge, so each phase reads its flat part plus one edge
    times, values = square(high=300.0, low=680.0, cycles=5)
    high, low = measure.phase_widths(times, values, 0.6, start=0.0)
    assert high == pytest.approx(310.0)
    assert low == pytest.approx(690.0)
    times, values = square(high=680.0, low=300.0, cycles=5)
    high, low = measure.phase_widths(times, values, 0.6, start=0.0)
    assert high == pytest.approx(690.0)
    assert low == pytest.approx(310.0)


def test_narrowest_phase_is_taken():
    first_times, first_values = square(high=500.0, low=480.0, cycles=3)
    second_times, second_values = square(high=140.0, low=840.0, cycles=3, start=first_times[-1] + 1.0)
    times = first_times + second_times
    values = first_values + second_values
    high, low = measure.phase_widths(times, values, 0.6, start=0.0)
    assert high == pytest.approx(150.0)
    assert low == pytest.approx(490.0)
    high, low = measure.phase_widths(second_times + [second_times[-1] + 1.0 + t for t in first_times],
                                     second_values + first_values, 0.6, start=0.0)
    assert high == pytest.approx(150.0)
    assert low == pytest.approx(490.0)


def test_phase_widths_of_a_stuck_node_fail():
    with pytest.raises(ValueError):
        measure.phase_widths([0.0, 1000.0, 2000.0], [1.2, 1.2, 1.2], 0.6, start=0.0)


def test_read_wave(tmp_path):
    good = tmp_path / "wave.txt"
    good.write_text("time v(a) v(b)\n0 0 1.2\n1e-12 0.6 1.1\n")
    assert measure.read_wave(good, 3)[1] == pytest.approx([1e-12, 0.6, 1.1])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a) v(b)\n0 0 1.2\n1e-12 0.6\n")
    with pytest.raises(ValueError):
        measure.read_wave(garbled, 3)
    with pytest.raises(OSError):
        measure.read_wave(tmp_path / "missing.txt", 3)


# conversion

def transfer(full_scale_ps):
    lsb = full_scale_ps / 32
    return [math.floor(stop * 15.625 / lsb) for stop in measure.STOPS_LSB]


def test_ideal_transfer_has_no_error():
    codes = transfer(500.0)
    assert codes == [2, 6, 10, 14, 18, 22, 26, 29]
    assert measure.code_error_lsb(measure.STOPS_LSB, codes) == pytest.approx(0.0, abs=1e-9)


def test_full_scale_470_ps():
    codes = [2, 6, 11, 15, 19, 23, 28, 31]
    assert transfer(470.0) == codes
    assert measure.code_error_lsb(measure.STOPS_LSB, codes) == pytest.approx(13 / 27, abs=1e-6)


def test_full_scale_530_ps():
    codes = [2, 6, 9, 13, 17, 21, 25, 27]
    assert measure.code_error_lsb(measure.STOPS_LSB, codes) == pytest.approx(21 / 27, abs=1e-6)


def test_worst_code_in_either_order():
    first = [2, 8, 10, 14, 18, 23, 26, 29]
    second = [2, 7, 10, 14, 18, 24, 26, 29]
    assert measure.code_error_lsb(measure.STOPS_LSB, first) == pytest.approx(2.0)
    assert measure.code_error_lsb(measure.STOPS_LSB, second) == pytest.approx(2.0)


def test_flat_or_stuck_transfer_fails():
    for codes in ([32] * 8, [0] * 8, [2, 6, 10, 14, 18, 22, 26, 32], [0, 6, 10, 14, 18, 22, 26, 29]):
        assert measure.code_error_lsb(measure.STOPS_LSB, codes) == measure.CODE_RANGE_FAIL_LSB


def test_code_error_refuses_bad_records():
    with pytest.raises(ValueError):
        measure.code_error_lsb(measure.STOPS_LSB[::-1], transfer(500.0))
    with pytest.raises(ValueError):
        measure.code_error_lsb(measure.STOPS_LSB, transfer(500.0)[:-1])
    with pytest.raises(ValueError):
        measure.code_error_lsb(measure.STOPS_LSB, [2, 6, 10, 14, 18, 22, 26, 33])
    with pytest.raises(ValueError):
        measure.code_error_lsb([], [])


def test_thermometer_code():
    assert measure.thermometer_code([1] * 5 + [0] * 27) == 5
    assert measure.thermometer_code([1, 1, 0, 1] + [0] * 28) == 3
    with pytest.raises(ValueError):
        measure.thermometer_code([1, 2, 0])
    with pytest.raises(ValueError):
        measure.thermometer_code([])


def test_conversion_lines_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    bits = " ".join(["1"] * 3 + ["0"] * 29)
    log.write_text(f"noise\nconversion 2.5 {bits}\nconversion 6.5 {bits}\n")
    assert conversions(log, "conversion") == ([2.5, 6.5], [3, 3])
    log.write_text(f"conversion 2.5 {bits} 1\n")
    with pytest.raises(ValueError):
        conversions(log, "conversion")


# dll figures from a whole wave

def dll_wave_without_feedback(path):
    """A wave of time, ref, fb, vctrl, release, en and node 16 at 1 GHz, with fb stuck high."""
    lines = ["time v(ref) v(fb) v(vctrl) v(release) v(en) v(node16)"]
    for step in range(0, 60000, 10):
        phase = step % 1000
        ref = 1.2 if phase >= 700 or phase < 200 else 0.0
        release = 1.2 if step >= 30000 else 0.0
        enable = 1.2 if step >= 28000 else 0.0
        lines.append(f"{step * 1e-12:.6e} {ref} 1.2 0.5 {release} {enable} {ref}")
    path.write_text("\n".join(lines) + "\n")


def test_dll_without_feedback_edges_is_no_lock(tmp_path, monkeypatch, capsys):
    dll_wave_without_feedback(tmp_path / "dll_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures.dll()
    printed = capsys.readouterr().out
    assert "lock_cycles = 999" in printed
    assert "phase_monotonic = 0" in printed
    assert "release window not measured" in printed
    assert "phase_high_ps = 500.0" in printed


def test_dll_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(OSError):
        figures.dll()


def park_approach(start, parked, cycles, count=60):
    """Reference edges every period from 2 ns and delays falling linearly from start to parked
    over the given cycles, then holding."""
    ref = [2000.0 + 1000.0 * n for n in range(count)]
    delays = [start + (parked - start) * min(n, cycles) / cycles for n in range(count)]
    return ref, [edge + delay for edge, delay in zip(ref, delays)]


@pytest.mark.parametrize("start, parked, cycles, settled_edge", [
    # 10 ps a cycle from 900 ps to 700 ps: 707 ps, the last value outside 1%, is edge 19
    (900.0, 700.0, 20, 20),
    # 10 ps a cycle, so 1060 ps at edge 14 is already within 1% of 1050 ps
    (1200.0, 1050.0, 15, 14),
])
def test_park_settles_at_the_first_edge_within_1_percent(start, parked, cycles, settled_edge):
    ref, fb = park_approach(start, parked, cycles)
    figures = measure.park_figures(measure.delays_before(ref, fb, math.inf))
    assert figures["park_delay_ps"] == pytest.approx(parked, abs=1e-6)
    assert figures["park_settled_ps"] == pytest.approx(ref[settled_edge])


def test_a_wider_band_settles_earlier():
    ref, fb = park_approach(900.0, 700.0, 20)
    pairs = measure.delays_before(ref, fb, math.inf)
    assert measure.park_figures(pairs, band=0.02)["park_settled_ps"] == pytest.approx(ref[19])


def test_edges_dropped_early_do_not_shift_the_park():
    # a starved replica passes no edge for the first five clock edges
    ref, fb = park_approach(900.0, 667.0, 20)
    pairs = measure.delays_before(ref, fb[5:], math.inf)
    figures = measure.park_figures(pairs)
    assert figures["park_delay_ps"] == pytest.approx(667.0, abs=1e-6)
    assert figures["park_settled_ps"] == pytest.approx(ref[20])


def test_park_record_stops_at_the_end():
    ref, fb = park_approach(900.0, 700.0, 20)
    pairs = measure.delays_before(ref, fb, 30000.0)
    assert pairs[-1][0] < 30000.0 - 700.0
    assert pairs[-1][1] == pytest.approx(700.0)


def test_swapped_edges_do_not_give_the_park():
    ref, fb = park_approach(900.0, 700.0, 20)
    figures = measure.park_figures(measure.delays_before(fb, ref, math.inf))
    assert figures["park_delay_ps"] == pytest.approx(300.0, abs=1e-6)


def test_a_park_that_still_moves_fails():
    ref, fb = park_approach(900.0, 700.0, 50)
    with pytest.raises(ValueError):
        measure.park_figures(measure.delays_before(ref, fb, math.inf))


def test_short_or_empty_park_record_fails():
    ref, fb = park_approach(900.0, 700.0, 5, count=15)
    with pytest.raises(ValueError):
        measure.park_figures(measure.delays_before(ref, fb, math.inf))
    with pytest.raises(ValueError):
        measure.delays_before(ref, [], math.inf)
    with pytest.raises(ValueError):
        measure.park_figures([(0.0, math.nan)] * 30)


def test_pairing_starts_after_a_dropped_edge():
    # no feedback edge from 10 ns to 14 ns; before the gap the index pairing would be off
    ref, fb = park_approach(900.0, 700.0, 20)
    fb = [edge for edge in fb if not 10000.0 < edge < 14000.0]
    pairs = measure.delays_before(ref, fb, math.inf)
    assert pairs[0][0] == pytest.approx(14000.0)
    assert all(300.0 <= delay <= 900.0 for _, delay in pairs)
    assert measure.park_figures(pairs)["park_settled_ps"] == pytest.approx(ref[20])
