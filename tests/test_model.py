import math

import numpy as np
import pytest

from anktick import linearity, model
from anktick.model import LSB_PS, STAGES
from anktick.model_bench import Simulator, by_stage, checked_offsets, read_columns


def ideal_levels():
    return np.arange(1, STAGES + 1) * LSB_PS


def flat_hits(value=100):
    return np.full(STAGES + 1, value)


# code density, DNL and INL

def test_ideal_thresholds_give_flat_density():
    hits = model.code_density(ideal_levels(), 0.0, 0.0, 2000, seed=1)
    assert hits[1:STAGES].mean() == pytest.approx(2000, rel=0.02)
    assert model.worst(model.dnl(hits)) < 0.1


def test_threshold_half_an_lsb_late_widens_the_code_below_it():
    levels = ideal_levels()
    levels[9] += 0.5 * LSB_PS
    dnl = model.dnl(model.code_density(levels, 0.0, 0.0, 2000, seed=1))
    # code 9 runs from threshold 9 to threshold 10, which moved up
    assert dnl[8] == pytest.approx(0.5, abs=0.08)
    assert dnl[9] == pytest.approx(-0.5, abs=0.08)


def test_dnl_of_a_known_density():
    hits = flat_hits()
    hits[5], hits[6] = 150, 50
    dnl = model.dnl(hits)
    assert dnl[4] == pytest.approx(0.5)
    assert dnl[5] == pytest.approx(-0.5)
    assert np.count_nonzero(dnl) == 2


def test_end_codes_are_left_out_of_dnl():
    hits = flat_hits()
    hits[0], hits[STAGES] = 10_000, 3
    assert np.all(model.dnl(hits) == 0)


def test_inl_of_a_known_density():
    hits = flat_hits()
    hits[5], hits[6] = 150, 50
    inl = model.inl(hits)
    assert inl.shape == (STAGES,)
    # threshold 6 sits half an LSB late, threshold 7 is back on the line
    assert inl[5] == pytest.approx(0.5)
    assert inl[6] == pytest.approx(0.0)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0.0)


def test_inl_of_a_bowed_transfer():
    hits = flat_hits()
    hits[1:16] = 110
    hits[16:STAGES] = 90
    hits[16] = 100
    assert model.worst(model.inl(hits)) == pytest.approx(15 * 0.1, abs=1e-9)


@pytest.mark.parametrize("hits", [np.full(STAGES, 100), np.full(STAGES + 2, 100), -flat_hits(),
                                  np.zeros(STAGES + 1), np.r_[flat_hits()[:-1], np.nan]])
def test_garbled_density_fails(hits):
    with pytest.raises(ValueError):
        model.dnl(hits)


@pytest.mark.parametrize("values, worst", [([0.3, -0.6, 0.1], 0.6), ([-0.6, 0.3, 0.1], 0.6),
                                           ([0.6, -0.3], 0.6), ([-0.3, 0.6], 0.6)])
def test_worst_takes_either_sign_in_either_order(values, worst):
    assert model.worst(values) == pytest.approx(worst)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        model.worst([])


# jitter

def test_full_scale_jitter_sums_64_cells_and_one_arbiter():
    assert model.full_scale_jitter_ps(0.5, 0.5, 0.5, 0.5, 0.0) == pytest.approx(4.0)
    assert model.full_scale_jitter_ps(0.5, 0.5, 0.5, 0.5, 3.0) == pytest.approx(5.0)
    assert model.full_scale_jitter_ps(1.0, 0.0, 0.0, 0.0, 0.0) == pytest.approx(4.0)


def test_jitter_spreads_a_code_boundary():
    stops = np.full(20_000, 16.0 * LSB_PS)
    rng = np.random.default_rng(3)
    spread = model.codes(stops, ideal_levels() + 0.5 * LSB_PS, 0.5, 0.0, rng)
    # at tap 16 the walk of 32 cells gives 0.5 * sqrt(32) = 2.83 ps, and the stop lies 7.8 ps short
    # of threshold 16, so about 0.3% of hits reach code 16
    assert np.mean(spread == 16) == pytest.approx(0.0029, abs=0.0015)


def test_noise_of_a_one_pole_white_density():
    frequency = np.logspace(3, 14, 2000)
    density = 1e-16 / (1 + (frequency / 1e9) ** 2)
    assert linearity.noise_rms(frequency, density) == pytest.approx(math.sqrt(1e-16 * 1e9 * math.pi / 2), rel=0.01)


def test_noise_of_kt_over_c():
    # resistor noise into 1 pF integrates to kT/C whatever the resistor
    frequency = np.logspace(3, 14, 2000)
    for resistance in (1e3, 4e3):
        density = 4 * linearity.BOLTZMANN * 300.15 * resistance / (1 + (2 * math.pi * frequency * resistance * 1e-12) ** 2)
        assert linearity.noise_rms(frequency, density) == pytest.approx(64.37e-6, rel=0.01)


@pytest.mark.parametrize("frequency, density", [([1e3, 1e3, 1e4], [1, 1, 1]), ([1e4, 1e3], [1, 1]),
                                                ([0, 1e3], [1, 1]), ([1e3, 1e4], [1, -1]),
                                                ([1e3, 1e4], [1, np.nan]), ([1e3], [1]), ([1e3, 1e4], [1])])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        linearity.noise_rms(frequency, density)


def test_time_jitter_is_noise_over_slew():
    assert linearity.time_jitter_ps(1e-3, 1e10) == pytest.approx(0.1)
    assert linearity.time_jitter_ps(1e-3, -2e10) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        linearity.time_jitter_ps(1e-3, 0.0)


def ramp(rising, start=100e-12, duration=60e-12, supply=1.2):
    times = np.linspace(0, 300e-12, 301)
    level = np.clip((times - start) / duration, 0, 1) * supply
    return times, level if rising else supply - level


def test_slew_of_a_rising_and_a_falling_ramp():
    assert linearity.slew_rate(*ramp(True), 0.6, 0.12, True) == pytest.approx(2e10, rel=1e-6)
    assert linearity.slew_rate(*ramp(False), 0.6, 0.12, False) == pytest.approx(-2e10, rel=1e-6)


def test_slew_of_the_wrong_edge_fails():
    with pytest.raises(ValueError):
        linearity.slew_rate(*ramp(False), 0.6, 0.12, True)


# tap times to stage LSBs

def test_stage_lsbs_of_locked_lines():
    k = np.arange(1, STAGES + 1)
    lsb = linearity.stage_lsbs(62.5 * k, 46.875 * k)
    assert np.allclose(lsb, 15.625)


def test_late_slow_node_moves_one_step_up_and_the_next_down():
    k = np.arange(1, STAGES + 1)
    slow = 62.5 * k
    slow[4] += 1.0
    lsb = linearity.stage_lsbs(slow, 46.875 * k)
    assert lsb[4] == pytest.approx(16.625)
    assert lsb[5] == pytest.approx(14.625)


def test_stage_lsbs_need_32_nodes_each():
    with pytest.raises(ValueError):
        linearity.stage_lsbs(np.ones(31), np.ones(32))


def line_wave(slow_ps, fast_ps, supply=1.2):
    times = np.arange(0, 3000e-12, 2e-12)
    wave = {"time": times}
    for k in range(1, STAGES + 1):
        for line, arrivals in (("s", slow_ps), ("f", fast_ps)):
            rising = k % 2 == 0
            level = np.clip((times - arrivals[k - 1] * 1e-12) / 40e-12 + 0.5, 0, 1) * supply
            wave[f"{line}{k}"] = level if rising else supply - level
    return wave


def test_line_arrivals_follow_each_node_edge():
    k = np.arange(1, STAGES + 1)
    slow, fast = 100 + 62.5 * k, 100 + 46.875 * k
    found_slow, found_fast = linearity.line_arrivals(line_wave(slow, fast), 0.6, 50e-12)
    assert np.allclose(found_slow, slow, atol=0.01)
    assert np.allclose(found_fast, fast, atol=0.01)


def test_line_arrivals_fail_without_an_edge():
    k = np.arange(1, STAGES + 1)
    wave = line_wave(100 + 62.5 * k, 100 + 46.875 * k)
    wave["f7"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(ValueError):
        linearity.line_arrivals(wave, 0.6, 50e-12)


def test_first_crossing_after_a_time():
    times = np.linspace(0, 4e-9, 4001)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * times / 1e-9)
    assert linearity.first_crossing(times, values, 0.6, True, 0.2e-9) == pytest.approx(1e-9, abs=1e-13)
    assert linearity.first_crossing(times, values, 0.6, False) == pytest.approx(0.5e-9, abs=1e-13)


# interpolation to one period

@pytest.mark.parametrize("order", [1, -1])
def test_measures_interpolated_to_one_period(order):
    runs = [(996.0, [10.0, 100.0]), (1004.0, [20.0, 300.0])][::order]
    assert np.allclose(linearity.at_one_period(runs), [15.0, 200.0])


def test_interpolation_uses_the_two_runs_nearest_one_period():
    runs = [(1040.0, [0.0]), (1002.0, [2.0]), (998.0, [4.0])]
    assert linearity.at_one_period(runs)[0] == pytest.approx(3.0)


def test_replica_outside_the_lock_window_fails():
    with pytest.raises(ValueError):
        linearity.at_one_period([(1006.0, [1.0]), (1012.0, [2.0])])
    with pytest.raises(ValueError):
        linearity.at_one_period([])



# sensitivity and correction to one period

@pytest.mark.parametrize("order", [1, -1])
def test_sensitivity_of_two_runs(order):
    runs = [(1015.0, [30.0, -15.0]), (999.0, [22.0, -7.0])][::order]
    assert np.allclose(linearity.sensitivity(runs), [0.5, -0.5])


def test_sensitivity_uses_the_two_runs_nearest_one_period():
    runs = [(1080.0, [0.0]), (1004.0, [8.0]), (998.0, [5.0])]
    assert linearity.sensitivity(runs)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("runs", [[], [(1004.0, [1.0])], [(1001.0, [1.0]), (999.5, [2.0])],
                                  [(1004.0, [1.0]), (996.0, [1.0, 2.0])], [(1004.0, []), (996.0, [])]])
def test_sensitivity_of_too_few_close_or_unequal_runs_fails(runs):
    with pytest.raises(ValueError):
        linearity.sensitivity(runs)


@pytest.mark.parametrize("replica, expected", [(1004.0, [98.0, 201.0]), (997.0, [101.5, 199.25])])
def test_run_moved_to_one_period_along_a_slope(replica, expected):
    # a slow replica moves the arrivals back, a fast one forward
    measures = [100.0, 200.0]
    assert np.allclose(linearity.corrected_to_one_period(replica, measures, [0.5, -0.25]), expected)


@pytest.mark.parametrize("replica, measures, slope", [(1006.0, [1.0], [0.5]), (993.0, [1.0], [0.5]),
                                                      (float("nan"), [1.0], [0.5]), (1001.0, [1.0, 2.0], [0.5])])
def test_correction_outside_the_lock_window_or_of_unequal_measures_fails(replica, measures, slope):
    with pytest.raises(ValueError):
        linearity.corrected_to_one_period(replica, measures, slope)



# arbiter offsets

def test_offsets_inside_their_bracket_pass():
    offsets = np.linspace(-9.0625, 9.0625, 32)
    assert np.array_equal(checked_offsets(offsets.tolist()), offsets)


@pytest.mark.parametrize("edge", [-9.6875, 9.6875])
def test_offset_at_either_edge_of_its_bracket_fails(edge):
    # an arbiter that never flips ends its bisection on the last step inside the bracket
    offsets = np.zeros(32)
    offsets[7] = edge
    with pytest.raises(ValueError):
        checked_offsets(offsets)


@pytest.mark.parametrize("offsets", [np.zeros(31), np.zeros(33), np.full(32, np.nan), []])
def test_missing_or_garbled_offsets_fail(offsets):
    with pytest.raises(ValueError):
        checked_offsets(offsets)


# search

def bisection(lock_v, slope_ps_per_v, supply=1.2, steps=11):
    low, high, points = 0.0, supply, []
    for _ in range(steps):
        middle = (low + high) / 2
        delay = 1000 + slope_ps_per_v * (middle - lock_v)
        delay = 9999 if delay > 1300 else delay
        points.append((middle, delay))
        low, high = (middle, high) if delay > 1000 else (low, middle)
    return points


def test_lock_point_of_a_linear_replica():
    vctrl, slope = linearity.lock_point(bisection(0.5712, -2200.0), 1.2)
    assert vctrl == pytest.approx(0.5712, abs=1e-5)
    assert slope == pytest.approx(-2200.0, rel=0.01)


def test_search_that_never_reaches_one_period_fails():
    points = [(0.6 + 0.05 * n, 1100 - n) for n in range(11)]
    with pytest.raises(ValueError):
        linearity.lock_point(points, 1.2)


def test_search_that_ends_at_the_supply_fails():
    with pytest.raises(ValueError):
        linearity.lock_point(bisection(1.1999, -2200.0), 1.2)


def test_search_record_parsed_in_order():
    text = "point0 = 0.6 937.9\nvctrl 0.3\npoint1 = 0.3 9999\n"
    assert linearity.search_points(text) == [(0.6, 937.9), (0.3, 9999.0)]


@pytest.mark.parametrize("text", ["point0 = 0.6 937.9\npoint2 = 0.3 9999\n", "point0 = 0.6 nan\npoint1 = 0.3 1\n", ""])
def test_garbled_search_record_fails(text):
    with pytest.raises(ValueError):
        linearity.search_points(text)


# ngspice records

def test_records_of_known_lines():
    text = "Circuit: x\nvctrl_v = 0.57012\noffsets_ps = 1.5 -2.25 0\nother = 3\n"
    found = linearity.records(text, ["vctrl_v", "offsets_ps"])
    assert found["vctrl_v"] == pytest.approx(0.57012)
    assert found["offsets_ps"] == [1.5, -2.25, 0.0]


@pytest.mark.parametrize("text", ["vctrl_v = \n", "vctrl_v = abc\n", "vctrl_v = nan\n", "vctrl_v = 1\nvctrl_v = 2\n",
                                  "vctrl = 0.5\n", "\"vctrl_v = 0.5\"\n"])
def test_garbled_or_missing_records_fail(text):
    with pytest.raises(ValueError):
        linearity.records(text, ["vctrl_v"])


# thresholds and transfer

def test_parity_levels():
    levels = model.parity_levels(16.0, 15.0, 1.0, -1.0)
    assert levels[0] == pytest.approx(17.0)
    assert levels[1] == pytest.approx(30.0)
    assert levels[-1] == pytest.approx(16 * 31.0 - 1.0)


def test_by_stage_puts_odd_values_first():
    assert list(by_stage([1, 3], [2, 4])) == [1, 2, 3, 4]


@pytest.mark.parametrize("shift", [(0.5, -0.8), (-0.8, 0.5)])
def test_transfer_error_takes_the_largest_distance(shift):
    levels = ideal_levels()
    other = levels.copy()
    other[3] += shift[0] * LSB_PS
    other[20] += shift[1] * LSB_PS
    assert model.transfer_error_lsb(levels, other) == pytest.approx(0.8)
    assert model.transfer_error_lsb(other, levels) == pytest.approx(0.8)


def test_transfer_error_needs_32_thresholds():
    with pytest.raises(ValueError):
        model.transfer_error_lsb(np.ones(31), np.ones(32))


# mismatch header

def test_mismatch_header_takes_each_mismatch_section(tmp_path):
    with_mismatch = tmp_path / "cornerMOSlv.lib"
    with_mismatch.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    without = tmp_path / "cornerDIO.lib"
    without.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* typical\n.lib {with_mismatch} mos_tt\n.lib {without} dio_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "typical"}
    simulator = Simulator(environment)
    text = simulator.header(seed=7)
    assert f".lib {with_mismatch} mos_tt_mismatch" in text
    assert f".lib {without} dio_tt\n" in text
    assert ".option seed=7" in text and "seed=1" not in text
    assert simulator.header() == header.read_text()
    assert simulator.supply == pytest.approx(1.2)


# waveform files

def test_columns_of_a_wrdata_file(tmp_path):
    path = tmp_path / "array.txt"
    path.write_text(" time v(ref) v(xarray.s1)\n 0 0 1.2\n 1e-12 0.5 1.1\n")
    columns = read_columns(path)
    assert list(columns) == ["time", "ref", "s1"]
    assert columns["s1"][1] == pytest.approx(1.1)


@pytest.mark.parametrize("text", [" time v(ref)\n 0 0\n 1e-12\n", " time v(ref)\n 0 0\n 1e-12 nan\n", " time v(ref)\n",
                                  " time v(ref)\n 0 0\n 1e-12 x\n"])
def test_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "array.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_columns(path)
