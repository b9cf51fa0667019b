import bisect
import os
import re

import pytest

from anktick import figures


def square(edges, times):
    """0 or 1.2 V at each time, rising at each edge and falling 400 ps later."""
    return [1.2 if any(edge <= time < edge + 400.0 for edge in edges) else 0.0 for time in times]


def write_record(path, ref, fb, release, enable, end=60000.0):
    times = [step * 10.0 for step in range(int(end / 10.0))]
    columns = [square(ref, times), square(fb, times),
               [0.5] * len(times),
               [1.2 if time >= release else 0.0 for time in times],
               [1.2 if time >= enable else 0.0 for time in times]]
    with open(path, "w") as wave:
        wave.write("time ref fb vctrl release en\n")
        for index, time in enumerate(times):
            wave.write(" ".join(f"{value:.6g}" for value in [time * 1e-12] + [column[index] for column in columns]) + "\n")


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_lock_record_pairs_edges_from_the_release(tmp_path, supply):
    # the parked replica drops two edges before the release at 10.5 ns
    ref = [1000.0 + 1000.0 * n for n in range(58)]
    fb = [edge + 700.0 for edge in ref if not 4000.0 <= edge <= 5000.0]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, fb, release=10500.0, enable=10000.0)
    delays, unpaired, _, _ = figures.lock_record(str(path))
    assert unpaired == 0
    assert delays[0] == pytest.approx(700.0, abs=1.0)
    assert all(delay == pytest.approx(700.0, abs=1.0) for delay in delays)


def test_lock_record_ignores_a_release_before_the_enable(tmp_path, supply):
    ref = [1000.0 + 1000.0 * n for n in range(58)]
    fb = [edge + 300.0 for edge in ref[:20]] + [edge + 900.0 for edge in ref[20:]]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, fb, release=200.0, enable=30000.0)
    # the release column is high from 200 ps, so it never rises after the enable
    with pytest.raises(ValueError):
        figures.lock_record(str(path))


def test_lock_record_without_enable_fails(tmp_path, supply):
    ref = [1000.0 + 1000.0 * n for n in range(58)]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, [edge + 700.0 for edge in ref], release=10500.0, enable=1e9)
    with pytest.raises(ValueError):
        figures.lock_record(str(path))


def test_lock_record_needs_no_partner_for_the_last_reference_edge(tmp_path, supply):
    # locked at one period, the last reference edge's partner falls after the end of the run
    ref = [1000.0 + 1000.0 * n for n in range(59)]
    fb = [edge + 1000.0 for edge in ref[:-1]]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, fb, release=10500.0, enable=10000.0)
    delays, unpaired, _, _ = figures.lock_record(str(path))
    assert unpaired == 0
    assert delays[-1] == pytest.approx(1000.0, abs=1.0)


CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# bus lags

def test_bus_lags_reads_every_bus():
    lags = figures.bus_lags(os.path.join(CASES, "dll_run_lags.log"))
    assert lags == {"vbn_r": 0.58, "vbp_r": 0.8, "vbn_s": 2.9, "vbp_s": 3.4,
                    "vbn_f": 3.1, "vbp_f": 3.6}


def test_replica_lag_is_the_longer_replica_bus_in_either_order():
    lags = figures.bus_lags(os.path.join(CASES, "dll_run_lags.log"))
    assert figures.replica_lag(lags) == pytest.approx(0.8)
    lags["vbn_r"], lags["vbp_r"] = lags["vbp_r"], lags["vbn_r"]
    assert figures.replica_lag(lags) == pytest.approx(0.8)
    # the line buses lag longer, but do not count
    assert figures.replica_lag(lags) < lags["vbn_s"]


@pytest.mark.parametrize("case", ["dll_run_lags_missing.log", "dll_run_lags_garbled.log",
                                  "dll_run_lags_nan.log", "no_such_run.log"])
def test_bus_lags_of_a_bad_record_fail(case):
    with pytest.raises((ValueError, OSError)):
        figures.bus_lags(os.path.join(CASES, case))


@pytest.mark.parametrize("lag, gain, met", [(0.38, None, 1), (0.8, 0.15, 1), (0.8, 0.25, 0),
                                            (0.8, None, 0), (0.42, 0.2, 1)])
def test_lag_budget(lag, gain, met):
    assert figures.lag_budget_met(lag, gain) == met


# relock after en is pulsed low

def levels(edges, times, width=400.0):
    """1.2 V for width after each edge, sampled at times."""
    values = []
    for time in times:
        index = bisect.bisect_right(edges, time) - 1
        values.append(1.2 if index >= 0 and time < edges[index] + width else 0.0)
    return values


def ramp(start, step, cycles):
    """Delays rising by step a cycle from start, then one period."""
    return [min(start + step * cycle, 1000.0) if cycle < cycles else 1000.0
            for cycle in range(10000)]


def write_relock(path, first, again, enable=20000.0, release=20500.0, fall=90000.0,
                 rise=93000.0, again_release=95500.0, end=170000.0):
    """A record of the dll_enable_pulse deck: delays follow first from the first release,
    sit at 700 ps while en is low, and follow again from the second release."""
    ref = [1000.0 * n for n in range(1, int(end / 1000.0))]
    fb = []
    for edge in ref:
        if release < edge < fall:
            delay = first[sum(1 for other in ref if release < other < edge)]
        elif edge > again_release:
            delay = again[sum(1 for other in ref if again_release < other < edge)]
        else:
            delay = 700.0
        fb.append(edge + delay)
    times = [step * 10.0 for step in range(int(end / 10.0))]
    columns = [levels(ref, times), levels(fb, times), [0.5] * len(times),
               [1.2 if release <= time < fall or time >= again_release else 0.0 for time in times],
               [1.2 if enable <= time < fall or time >= rise else 0.0 for time in times]]
    with open(path, "w") as wave:
        wave.write("time ref fb vctrl release en\n")
        for index, time in enumerate(times):
            wave.write(" ".join(f"{value:.6g}" for value in [time * 1e-12] + [column[index] for column in columns]) + "\n")


def printed(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_relock_counts_from_the_second_release(tmp_path, supply, monkeypatch, capsys):
    # 30 cycles to the first lock, 12 to the relock
    write_relock(tmp_path / "relock_wave.txt", ramp(700.0, 10.0, 30), ramp(700.0, 25.0, 12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures.relock()
    values = printed(capsys)
    assert values["en_low_ps"] == pytest.approx(3000.0, abs=10.0)
    assert values["lock_cycles"] == 30
    assert values["relock_cycles"] == 12
    assert values["relock_monotonic"] == 1
    assert values["relock_slips"] == 0
    assert values["relock_start_delay_ps"] == pytest.approx(700.0, abs=2.0)
    assert values["relock_static_phase_error_ps"] == pytest.approx(0.0, abs=1.0)


def test_relock_that_falls_back_is_not_monotonic(tmp_path, supply, monkeypatch, capsys):
    # the relock approach dips by 20 ps at its fifth cycle; the first lock does not
    again = ramp(700.0, 25.0, 12)
    again[5] -= 45.0
    write_relock(tmp_path / "relock_wave.txt", ramp(700.0, 10.0, 30), again)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures.relock()
    values = printed(capsys)
    assert values["phase_monotonic"] == 1
    assert values["relock_monotonic"] == 0
    assert values["relock_cycles"] == 12


def test_relock_off_target_is_no_lock(tmp_path, supply, monkeypatch, capsys):
    # the loop settles 20 ps short after the pulse
    write_relock(tmp_path / "relock_wave.txt", ramp(700.0, 10.0, 30),
                 [min(delay, 980.0) for delay in ramp(700.0, 25.0, 12)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures.relock()
    values = printed(capsys)
    assert values["lock_cycles"] == 30
    assert values["relock_cycles"] == 999
    assert values["relock_monotonic"] == 0


def test_relock_without_a_pulse_fails(tmp_path, supply, monkeypatch):
    # en never falls
    write_relock(tmp_path / "relock_wave.txt", ramp(700.0, 10.0, 30), ramp(700.0, 25.0, 12),
                 fall=1e9, rise=2e9, again_release=3e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        figures.relock()


def test_relock_of_a_missing_or_garbled_record_fails(tmp_path, supply, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        figures.relock()
    write_relock(tmp_path / "relock_wave.txt", ramp(700.0, 10.0, 30), ramp(700.0, 25.0, 12))
    lines = (tmp_path / "relock_wave.txt").read_text().splitlines()
    lines[5000] = " ".join(lines[5000].split()[:-1])
    (tmp_path / "relock_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        figures.relock()


# skewed pump of the dll_pump_skew deck

def device_lines(path, subckt):
    lines, inside = {}, False
    with open(path) as deck:
        for line in deck:
            if line.startswith(".subckt " + subckt + " "):
                inside = True
            elif line.startswith(".ends"):
                inside = False
            elif inside and line.strip() and not line.startswith("*"):
                lines[line.split()[0]] = line.strip()
    return lines


def test_skewed_pump_matches_the_product_but_for_its_widths():
    product = device_lines(os.path.join(ROOT, "design", "charge_pump.sp"), "charge_pump")
    skewed = device_lines(os.path.join(ROOT, "benches", "dll_pump_skew.sp"), "charge_pump_skewed")
    assert list(skewed) == list(product) and len(product) > 10
    widened = {"xmn_sink": "w={24u*(1 + max(-skew, 0))}", "xmp_source": "w={48u*(1 + max(skew, 0))}"}
    for name, line in skewed.items():
        if name in widened:
            assert widened[name] in line
            assert re.sub(r"w=\S+", "", product[name]) == line.replace(widened[name], "")
        else:
            assert line == product[name]


# window of T around the DONE rise

def ramped(edges, times, edge=20.0):
    """0 or 1.2 V with a linear edge centred on each time in edges, first edge rising."""
    values = []
    for time in times:
        level = 0.0
        for number, centre in enumerate(edges):
            share = min(1.0, max(0.0, (time - centre) / edge + 0.5))
            level += 1.2 * share if number % 2 == 0 else -1.2 * share
        values.append(level)
    return values


def write_thermometer(path, conversions, end=None):
    """A record of the convert decks' thermometer: each conversion is a START rise, its code,
    the DONE rise (None for none) and the fall of T, in ps; bit k of a conversion rises
    100 + 20 k ps after START, DONE falls 100 ps after T."""
    end = end or conversions[-1][0] + 8000.0
    times = [step * 5.0 for step in range(int(end / 5.0))]
    start = ramped([edge for first, *_ in conversions for edge in (first, first + 3950.0)], times)
    done = ramped([edge for _, _, rise, fall in conversions if rise is not None
                   for edge in (rise, fall + 100.0)], times)
    bits = []
    for k in range(1, 33):
        edges = [edge for first, code, _, fall in conversions if code >= k
                 for edge in (first + 100.0 + 20.0 * k, fall)]
        bits.append(ramped(edges, times))
    with open(path, "w") as wave:
        wave.write("time v(start) v(done) " + " ".join(f"v(t{k})" for k in range(1, 33)) + "\n")
        for index, time in enumerate(times):
            row = [time * 1e-12, start[index], done[index]] + [bit[index] for bit in bits]
            wave.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# code 29 ends its last bit 680 ps after START, 220 ps before DONE; T of the second falls first
NARROW_SETUP = (1000.0, 29, 1900.0, 5000.0)
NARROW_HOLD = (11000.0, 2, 11900.0, 14500.0)


@pytest.mark.parametrize("conversions", [[NARROW_SETUP, NARROW_HOLD],
                                         [(1000.0, 2, 1900.0, 4500.0), (11000.0, 29, 11900.0, 15000.0)]])
def test_register_window_takes_the_least_of_each(tmp_path, supply, capsys, conversions):
    write_thermometer(tmp_path / "convert_thermometer.txt", conversions)
    figures.print_register_window(str(tmp_path), stops=(2.5, 29.5))
    values = printed(capsys)
    assert values["t_setup_ps"] == pytest.approx(220.0, abs=1.0)
    assert values["t_hold_ps"] == pytest.approx(2600.0, abs=1.0)


def test_register_window_counts_only_the_given_conversions(tmp_path, supply, capsys):
    # a third conversion with DONE 50 ps after its last bit lies past the stops
    write_thermometer(tmp_path / "convert_thermometer.txt",
                      [NARROW_SETUP, NARROW_HOLD, (21000.0, 29, 21730.0, 25000.0)])
    figures.print_register_window(str(tmp_path), stops=(2.5, 29.5))
    assert printed(capsys)["t_setup_ps"] == pytest.approx(220.0, abs=1.0)
    figures.print_register_window(str(tmp_path), stops=(2.5, 29.5, 31.5))
    assert printed(capsys)["t_setup_ps"] == pytest.approx(50.0, abs=1.0)


@pytest.mark.parametrize("conversions", [
    # no DONE rise in the second conversion
    [NARROW_SETUP, (11000.0, 2, None, 14500.0)],
    # the last bit of code 29 is still rising when DONE rises
    [(1000.0, 29, 1685.0, 5000.0), NARROW_HOLD],
    # T falls before the conversion's DONE, so DONE finds it half way
    [NARROW_SETUP, (11000.0, 2, 11900.0, 11895.0)],
])
def test_register_window_without_a_settled_strobe_fails(tmp_path, supply, capsys, conversions):
    write_thermometer(tmp_path / "convert_thermometer.txt", conversions)
    with pytest.raises(ValueError):
        figures.print_register_window(str(tmp_path), stops=(2.5, 29.5))
    assert "t_setup_ps" not in capsys.readouterr().out


def test_register_window_of_a_stuck_bit_fails(tmp_path, supply):
    write_thermometer(tmp_path / "convert_thermometer.txt", [NARROW_SETUP, NARROW_HOLD])
    lines = (tmp_path / "convert_thermometer.txt").read_text().splitlines()
    # T[31] sits at mid-rail from 1.5 ns on
    for number in range(301, len(lines)):
        fields = lines[number].split()
        fields[33] = "6.0e-01"
        lines[number] = " ".join(fields)
    (tmp_path / "convert_thermometer.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        figures.print_register_window(str(tmp_path), stops=(2.5, 29.5))


def test_register_window_of_a_missing_or_garbled_record_fails(tmp_path, supply, capsys):
    with pytest.raises(OSError):
        figures.print_register_window(str(tmp_path))
    write_thermometer(tmp_path / "convert_thermometer.txt", [NARROW_SETUP, NARROW_HOLD])
    lines = (tmp_path / "convert_thermometer.txt").read_text().splitlines()
    lines[400] = " ".join(lines[400].split()[:-1])
    (tmp_path / "convert_thermometer.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        figures.print_register_window(str(tmp_path), stops=(2.5, 29.5))
    assert "t_setup_ps" not in capsys.readouterr().out


def test_park_with_en_low(tmp_path, supply, monkeypatch, capsys):
    ref = [2000.0 + 1000.0 * n for n in range(57)]
    delays = [900.0 - 10.0 * min(n, 20) for n in range(57)]
    write_record(tmp_path / "park_wave.txt", ref, [edge + delay for edge, delay in zip(ref, delays)],
                 release=1e9, enable=1e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures.park()
    values = printed(capsys)
    assert values["park_delay_ps"] == pytest.approx(700.0, abs=1.0)
    assert values["park_settled_ns"] == pytest.approx(22.0, abs=0.02)
    assert "lock_cycles" not in values


def test_park_with_an_early_en_gives_the_lock(tmp_path, supply, monkeypatch, capsys):
    # en at 15.5 ns, release at 16.5 ns, then from 1150 ps down 7 ps a cycle to 1000 ps
    ref = [2000.0 + 1000.0 * n for n in range(120)]
    delays = [1150.0 if edge < 16500.0 else max(1000.0, 1150.0 - 7.0 * (edge - 17000.0) / 1000.0)
              for edge in ref]
    write_record(tmp_path / "park_wave.txt", ref, [edge + delay for edge, delay in zip(ref, delays)],
                 release=16500.0, enable=15500.0, end=122000.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures.park()
    values = printed(capsys)
    assert values["en_rise_ns"] == pytest.approx(15.5, abs=0.02)
    assert values["delay_at_en_ps"] == pytest.approx(1150.0, abs=1.0)
    assert values["start_delay_ps"] == pytest.approx(1150.0, abs=1.0)
    assert values["shortest_delay_ps"] == pytest.approx(1000.0, abs=1.0)
    assert values["lock_cycles"] == 22
    # a loop that comes down to lock is not the monotonic approach from the least delay
    assert values["phase_monotonic"] == 0
    assert "park_settled_ns" not in values


def test_park_without_its_wave_fails(tmp_path, supply, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        figures.park()
    (tmp_path / "park_wave.txt").write_text("time ref fb vctrl release en\n0 0 0 0 0\n")
    with pytest.raises(ValueError):
        figures.park()


def test_park_counts_dropped_edges_after_the_release_as_slips(tmp_path, supply, monkeypatch, capsys):
    # the replica passes no edge from 15 ns to 20 ns, across the release at 17.5 ns
    ref = [2000.0 + 1000.0 * n for n in range(120)]
    delays = [1300.0 - 10.0 * max(0.0, (edge - 19000.0) / 1000.0) for edge in ref]
    fb = [edge + max(delay, 1000.0) for edge, delay in zip(ref, delays)]
    fb = [edge for edge in fb if not 15000.0 < edge < 20500.0]
    write_record(tmp_path / "park_wave.txt", ref, fb, release=17500.0, enable=16500.0, end=122000.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures.park()
    values = printed(capsys)
    # reference edges at 18 and 19 ns have no feedback edge
    assert values["cycle_slips"] == 2
    assert values["start_delay_ps"] == pytest.approx(1290.0, abs=1.0)
    assert "delay_at_en_ps" not in values
