import math
import os
import sys

from anktick import measure


# the dll bench's clock starts at 2 ns and the buses settle at park by 15 ns; edges before
# that may be dropped by the replica, which would shift the pairing of node 0 and node 16
DLL_SETTLED_PS = 15000.0

BUSES = ("vbn_r", "vbp_r", "vbn_s", "vbp_s", "vbn_f", "vbp_f")

# a lag to the replica's gates over REPLICA_LAG_NS keeps the loop's roots real only at a lower K
REPLICA_LAG_NS = 0.4
LONG_LAG_K = 0.2

LOCK_NAMES = ("lock_cycles", "phase_monotonic", "cycle_slips", "static_phase_error_ps",
              "vctrl_lock_v", "k_lock")
RELOCK_NAMES = ("relock_cycles", "relock_monotonic", "relock_slips",
                "relock_static_phase_error_ps", "relock_vctrl_v", "relock_k")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return folder


def threshold():
    return float(os.environ["SIGNOFF_VDD"]) / 2


def loop_edges(path, half=None):
    """Times in ps, VCTRL, and the rises of ref, fb, release and en through half (mid-rail of
    the run's supply by default), from a wave of time, ref, fb, vctrl, release and en."""
    rows = measure.read_wave(path, 6)
    times = [row[0] * 1e12 for row in rows]
    half = threshold() if half is None else half
    ref, fb, release, enable = (measure.crossings(times, [row[column] for row in rows], half)
                                for column in (1, 2, 4, 5))
    return times, [row[3] for row in rows], ref, fb, release, enable


def lock_record(path, half=None):
    """Replica delays after the release, from a wave of time, ref, fb, vctrl, release, en,
    crossing half (mid-rail of the run's supply by default).
    Edges are paired from the release on, because a parked replica may drop edges before it."""
    times, vctrl, ref, fb, release, enable = loop_edges(path, half)
    if not enable:
        raise ValueError(f"{path}: enable never rises")
    release = [edge for edge in release if edge > enable[0]]
    if not release:
        raise ValueError(f"{path}: the PFD is never released")
    ref, fb = measure.edges_from(ref, fb, release[0])
    delays, unpaired = measure.replica_delays(ref, fb, release[0], end=times[-1])
    return delays, unpaired, times, vctrl


def print_lock(delays, unpaired, times, vctrl, names=LOCK_NAMES):
    """Print the lock figures under the given names and return K at lock, or None."""
    figures = measure.lock_figures(delays, unpaired)
    cycles, monotonic, slips, error, level, gain_name = names
    print(f"{cycles} = {figures['lock_cycles']:.6g}")
    print(f"{monotonic} = {figures['phase_monotonic']:.6g}")
    print(f"{slips} = {figures['cycle_slips']:.6g}")
    if figures["lock_cycles"] == measure.NO_LOCK_CYCLES:
        print(f"{error}, {level}, {gain_name}: not measured, no lock")
        return None
    print(f"{error} = {figures['static_phase_error_ps']:.4g}")
    print(f"{level} = {vctrl[-1]:.4f}")
    gain = measure.loop_gain(delays, figures["settled_delay_ps"])
    if gain is None:
        print(f"{gain_name}: not measured, too few cycles on the approach to lock")
    else:
        print(f"{gain_name} = {gain:.3f}")
    return gain


def bus_lags(log):
    """Lag in ns from VCTRL to each bias bus, from the deck's lines 'lag_BUS_ns = value'."""
    lags = {}
    with open(log) as lines:
        for line in lines:
            fields = line.split()
            if not fields or not (fields[0].startswith("lag_") and fields[0].endswith("_ns")):
                continue
            bus = fields[0][len("lag_"):-len("_ns")]
            if bus not in BUSES or len(fields) != 3 or fields[1] != "=":
                raise ValueError(f"{log}: garbled line {line.strip()!r}")
            if bus in lags:
                raise ValueError(f"{log}: lag of {bus} printed twice")
            try:
                lags[bus] = float(fields[2])
            except ValueError:
                raise ValueError(f"{log}: garbled line {line.strip()!r}") from None
            if not math.isfinite(lags[bus]):
                raise ValueError(f"{log}: lag of {bus} is not a number")
    missing = [bus for bus in BUSES if bus not in lags]
    if missing:
        raise ValueError(f"{log}: no lag for {', '.join(missing)}")
    return lags


def replica_lag(lags):
    """Lag to the replica's gates, the longer of its two buses; each bus's lag already
    sums the time constants on its path from VCTRL."""
    return max(lags["vbn_r"], lags["vbp_r"])


def lag_budget_met(lag_ns, gain):
    """1 when the replica's lag is within budget, or longer with K at lock low enough."""
    if lag_ns <= REPLICA_LAG_NS:
        return 1
    return 1 if gain is not None and gain <= LONG_LAG_K else 0


def dll():
    """Start, release and lock figures from a wave of time, ref, fb, vctrl, release, en
    and node 16, counted from the time at which the buses have settled at park."""
    path = os.path.join(run_folder(), "dll_wave.txt")
    rows = measure.read_wave(path, 7)
    times = [row[0] * 1e12 for row in rows]
    half = threshold()
    settled = DLL_SETTLED_PS

    ref, fb = measure.edges_from(measure.crossings(times, [row[1] for row in rows], half),
                                 measure.crossings(times, [row[2] for row in rows], half),
                                 settled)
    enable = [edge for edge in measure.crossings(times, [row[5] for row in rows], half)
              if edge > settled]
    if not enable:
        raise ValueError(f"{path}: enable never rises")
    try:
        after_fb, before_ref = measure.release_window(ref, fb, enable[0])
        print(f"release_after_fb_ps = {after_fb:.1f}")
        print(f"release_before_ref_ps = {before_ref:.1f}")
    except ValueError as error:
        print(f"release window not measured: {error}")
    before, _ = measure.replica_delays(ref, fb, settled)
    started = [delay for delay, edge in zip(before, ref) if edge < enable[0]]
    if started:
        print(f"start_delay_ps = {started[-1]:.1f}")
    else:
        print("start delay not measured: no replica edge before the enable")

    high, low = measure.phase_widths(times, [row[6] for row in rows], half, settled)
    print(f"phase_high_ps = {high:.1f}")
    print(f"phase_low_ps = {low:.1f}")

    release = [edge for edge in measure.crossings(times, [row[4] for row in rows], half)
               if edge > enable[0]]
    if not release:
        print("the PFD is never released")
        print_lock([], max(1, len(ref)), times, [row[3] for row in rows])
        return

    print(f"sync_delay_ps = {release[0] - measure.last_before(ref, release[0]):.1f}")

    delays, unpaired = measure.replica_delays(ref, fb, release[0], end=times[-1])
    gain = print_lock(delays, unpaired, times, [row[3] for row in rows])

    try:
        lag = replica_lag(bus_lags(os.path.join(run_folder(), "run.log")))
    except (OSError, ValueError) as error:
        print(f"replica lag not measured: {error}")
        return
    print(f"replica_lag_ns = {lag:.3f}")
    print(f"lag_budget_met = {lag_budget_met(lag, gain)}")


def relock_records(path):
    """Replica delays of the first release up to the fall of en, and of the release after
    en rises again, each with its unpaired edges and VCTRL at its end, from a wave of time,
    ref, fb, vctrl, release and en."""
    rows = measure.read_wave(path, 6)
    times = [row[0] * 1e12 for row in rows]
    half = threshold()
    ref = measure.crossings(times, [row[1] for row in rows], half)
    fb = measure.crossings(times, [row[2] for row in rows], half)
    rises = [edge for edge in measure.crossings(times, [row[5] for row in rows], half)
             if edge > DLL_SETTLED_PS]
    falls = [edge for edge in measure.crossings(times, [row[5] for row in rows], half, rising=False)
             if rises and edge > rises[0]]
    if len(rises) != 2 or len(falls) != 1 or not falls[0] < rises[1]:
        raise ValueError(f"{path}: en must rise, fall and rise again, "
                         f"found {len(rises)} rises and {len(falls)} falls")
    releases = measure.crossings(times, [row[4] for row in rows], half)
    first = [edge for edge in releases if rises[0] < edge < falls[0]]
    second = [edge for edge in releases if edge > rises[1]]
    if not first or not second:
        raise ValueError(f"{path}: the PFD is not released after each rise of en")

    # the first record stops two periods before en falls, so that every edge has its partner
    first_ref, first_fb = measure.edges_from(ref, fb, first[0])
    first_ref = [edge for edge in first_ref if edge < falls[0] - 2 * measure.PERIOD_PS]
    first_delays, first_unpaired = measure.replica_delays(first_ref, first_fb[:len(first_ref)],
                                                          first[0])
    again_ref, again_fb = measure.edges_from(ref, fb, second[0])
    again_delays, again_unpaired = measure.replica_delays(again_ref, again_fb, second[0],
                                                          end=times[-1])
    vctrl = [row[3] for row in rows]
    at_fall = vctrl[max(index for index, time in enumerate(times) if time <= falls[0])]
    at_release = vctrl[max(index for index, time in enumerate(times) if time <= second[0])]
    return {
        "en_low_ps": rises[1] - falls[0],
        "first": (first_delays, first_unpaired, at_fall),
        "again": (again_delays, again_unpaired, vctrl[-1]),
        "vctrl_release_v": at_release,
    }


def relock():
    """Lock before en is pulsed low, and relock from the release that follows."""
    records = relock_records(os.path.join(run_folder(), "relock_wave.txt"))
    print(f"en_low_ps = {records['en_low_ps']:.1f}")
    delays, unpaired, level = records["first"]
    print_lock(delays, unpaired, None, [level])
    delays, unpaired, level = records["again"]
    print(f"relock_vctrl_release_v = {records['vctrl_release_v']:.4f}")
    if delays:
        print(f"relock_start_delay_ps = {delays[0]:.1f}")
    print_lock(delays, unpaired, None, [level], names=RELOCK_NAMES)


def park_record(path):
    """Reference edges with their replica delays, paired from the last feedback edge of the run
    backwards, every reference edge, the rise of en or None where it stays low, the first
    release after it or None, and VCTRL at the end, from a wave of time, ref, fb, vctrl,
    release and en.
    The pairing holds with delays over a period, where counting from the release does not."""
    times, vctrl, ref, fb, release, enable = loop_edges(path)
    enable = enable[0] if enable else None
    if enable is not None:
        release = [edge for edge in release if edge > enable]
    release = release[0] if enable is not None and release else None
    return measure.delays_before(ref, fb, times[-1]), ref, enable, release, vctrl[-1]


def park():
    """Parked replica delay and the time from the start of the supply ramp at which the replica
    settles within 1% of it, and where en rises within the run, the lock from that release."""
    pairs, ref, enable, release, vctrl = park_record(os.path.join(run_folder(), "park_wave.txt"))
    if enable is None:
        figures = measure.park_figures(pairs)
        print(f"park_delay_ps = {figures['park_delay_ps']:.1f}")
        print(f"park_settled_ns = {figures['park_settled_ps'] / 1000:.2f}")
        return

    print(f"en_rise_ns = {enable / 1000:.2f}")
    before = [delay for edge, delay in pairs if edge + delay < enable]
    if before:
        print(f"delay_at_en_ps = {before[-1]:.1f}")
    else:
        print("delay at en not measured: the replica passes no edge before en")
    if release is None:
        print("the PFD is never released")
        print_lock([], 1, None, [vctrl])
        return
    # reference edges after the release whose feedback edge the replica dropped are slips
    delays = [delay for edge, delay in pairs if edge >= release]
    unpaired = sum(1 for edge in ref if release <= edge < pairs[0][0])
    if delays:
        print(f"start_delay_ps = {delays[0]:.1f}")
        print(f"longest_delay_ps = {max(delays):.1f}")
        print(f"shortest_delay_ps = {min(delays):.1f}")
    print_lock(delays, unpaired, None, [vctrl])


def conversions(log, label):
    """Stops and codes from the deck's lines 'LABEL stop_lsb bit1 ... bit32'."""
    stops, codes = [], []
    with open(log) as lines:
        for line in lines:
            fields = line.split()
            if fields and fields[0] == label:
                if len(fields) != 34:
                    raise ValueError(f"{log}: garbled line {line.strip()!r}")
                stops.append(float(fields[1]))
                codes.append(measure.thermometer_code([int(bit) for bit in fields[2:]]))
    return stops, codes


def codes_text(stops, codes):
    return " ".join(f"{stop:g}:{code}" for stop, code in zip(stops, codes))


def print_conversions(log, label):
    stops, codes = conversions(log, label)
    if len(stops) != len(measure.STOPS_LSB):
        raise ValueError(f"{log}: {len(stops)} conversions, expected {len(measure.STOPS_LSB)}")
    print("codes " + codes_text(stops, codes))
    print(f"code_error_lsb = {measure.code_error_lsb(stops, codes):.3f}")


def thermometer_record(path):
    """Times in ps, START, DONE and T[1..32] from a wave of time, start, done, t1 .. t32."""
    rows = measure.read_wave(path, 35)
    times = [row[0] * 1e12 for row in rows]
    start = [row[1] for row in rows]
    done = [row[2] for row in rows]
    bits = [[row[column] for row in rows] for column in range(3, 35)]
    return times, start, done, bits


def print_register_window(folder, stops=measure.STOPS_LSB):
    """Least setup and hold of T around the DONE rise over the conversions of the given stops,
    which come first in the record."""
    times, start, done, bits = thermometer_record(os.path.join(folder, "convert_thermometer.txt"))
    windows = measure.register_windows(times, start, done, bits, threshold(), len(stops))
    print("register window " + " ".join(f"{stop:g}:{setup:.1f}/{hold:.1f}"
                                        for stop, (setup, hold) in zip(stops, windows)))
    print(f"t_setup_ps = {min(setup for setup, _ in windows):.1f}")
    print(f"t_hold_ps = {min(hold for _, hold in windows):.1f}")


def convert():
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    print_lock(*lock_record(os.path.join(folder, "convert_wave.txt")))
    print_conversions(log, "conversion")

    stops, codes = conversions(log, "overrange")
    if not stops:
        raise ValueError(f"{log}: no conversion past full scale")
    print("overrange codes " + codes_text(stops, codes))
    print_register_window(folder)


def convert_fast():
    folder = run_folder()
    print_lock(*lock_record(os.path.join(folder, "convert_wave.txt")))
    print_conversions(os.path.join(folder, "run.log"), "conversion")
    print_register_window(folder)


if __name__ == "__main__":
    commands = {"dll": dll, "relock": relock, "park": park, "convert": convert,
                "convert_fast": convert_fast}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: python3 -m anktick.figures {'|'.join(commands)}")
    commands[sys.argv[1]]()
