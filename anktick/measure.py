import bisect
import math
import statistics

PERIOD_PS = 1000.0

# lock and its figures
LOCK_BAND_PS = 2.0
SETTLE_CYCLES = 20
TARGET_BAND_PS = 5.0
NO_LOCK_CYCLES = 999
MONOTONIC_STEP_PS = 0.5
SLIP_STEP_PS = 500.0

# park
# the parked replica takes 446 ps at fast_cold and 1038 ps at slow_hot (dll_park), so a delay
# from 300 ps to 1.3 ns pairs the last edges of a run with their own clock edge
PARK_LEAST_PS = 300.0
PARK_BAND = 0.01

# conversion
STOPS_LSB = (2.5, 6.5, 10.5, 14.5, 18.5, 22.5, 26.5, 29.5)
FIRST_CODES = range(1, 4)
LAST_CODES = range(27, 32)
CODE_RANGE_FAIL_LSB = 32.0

# a bit nearer mid-rail than this fraction of the supply from either rail has not settled
SETTLED_FRACTION = 0.2


def read_wave(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as wave:
        header = wave.readline().split()
        if len(header) != columns:
            raise ValueError(f"{path}: header has {len(header)} columns, expected {columns}")
        rows = []
        for number, line in enumerate(wave, start=2):
            fields = line.split()
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            row = [float(field) for field in fields]
            if any(math.isnan(value) for value in row):
                raise ValueError(f"{path}:{number}: not a number")
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return rows


def crossings(times, values, threshold, rising=True):
    """Times at which values cross threshold, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more points")
    found = []
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise ValueError("time is not increasing")
        before, after = values[index - 1], values[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            fraction = (threshold - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def edges_from(ref_edges, fb_edges, start):
    """Reference edges after start, and the feedback edges after the first of them,
    so that edge i of each list comes from the same clock edge while the start
    delay is under one period."""
    ref = [edge for edge in ref_edges if edge > start]
    if not ref:
        raise ValueError(f"no reference edge after {start} ps")
    fb = [edge for edge in fb_edges if edge > ref[0]]
    return ref, fb


def release_window(ref_edges, fb_edges, enable):
    """Time from feedback edge n to an enable at the given time, and from the enable to
    reference edge n + 1, where reference edge n is the last one before the enable.
    Both are positive when a release taken straight from the enable would pair
    reference edge n + 1 with feedback edge n + 1, one cycle late, and not with n."""
    before = [index for index, edge in enumerate(ref_edges) if edge <= enable]
    if not before:
        raise ValueError("no reference edge before the enable")
    index = before[-1]
    if index >= len(fb_edges) or index + 1 >= len(ref_edges):
        raise ValueError("no feedback edge or next reference edge around the enable")
    return enable - fb_edges[index], ref_edges[index + 1] - enable


def last_before(edges, time):
    """Last edge at or before time."""
    earlier = [edge for edge in edges if edge <= time]
    if not earlier:
        raise ValueError(f"no edge before {time} ps")
    return earlier[-1]


def phase_widths(times, values, threshold, start):
    """Narrowest high and narrowest low phase, each between two crossings after start."""
    rises = [edge for edge in crossings(times, values, threshold) if edge > start]
    falls = [edge for edge in crossings(times, values, threshold, rising=False) if edge > start]
    high = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            high.append(later[0] - rise)
    low = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if later:
            low.append(later[0] - fall)
    if not high or not low:
        raise ValueError("no complete phase after the start")
    return min(high), min(low)


def replica_delays(ref_edges, fb_edges, release, end=math.inf):
    """Delay from node 0 to node 16 for each clock edge after the release, and the
    number of edges that have no partner: replica edges without a reference edge,
    and reference edges more than two periods before the end without a replica edge.

    Edge i of the feedback is the same clock edge as edge i of the reference."""
    delays = []
    unpaired = 0
    for index, fb in enumerate(fb_edges):
        if index >= len(ref_edges):
            unpaired += 1
            continue
        ref = ref_edges[index]
        if ref < release:
            continue
        if not ref < fb < ref + 2 * PERIOD_PS:
            unpaired += 1
        delays.append(fb - ref)
    unpaired += sum(1 for ref in ref_edges[len(fb_edges):]
                    if release <= ref < end - 2 * PERIOD_PS)
    return delays, unpaired


def delays_before(ref_edges, fb_edges, end, least=PARK_LEAST_PS):
    """Reference edge and replica delay of each clock edge whose feedback edge comes before end,
    in time order, paired from the last feedback edge backwards. The last one goes with the
    latest reference edge at least `least` ps before it, and each earlier one with the reference
    edge before. The record starts after the last gap of more than 1.5 periods between feedback
    edges, because a replica that drops edges breaks the pairing before it."""
    fb = [edge for edge in fb_edges if edge < end]
    if not fb:
        raise ValueError(f"no feedback edge before {end} ps")
    gaps = [index for index in range(1, len(fb)) if fb[index] - fb[index - 1] > 1.5 * PERIOD_PS]
    if gaps:
        fb = fb[gaps[-1]:]
    earlier = [index for index, edge in enumerate(ref_edges) if edge <= fb[-1] - least]
    if not earlier:
        raise ValueError(f"no reference edge {least} ps before the last feedback edge")
    last = earlier[-1]
    count = min(len(fb), last + 1)
    pairs = [(ref_edges[last - back], fb[-1 - back] - ref_edges[last - back])
             for back in range(count)]
    return pairs[::-1]


def park_figures(pairs, band=PARK_BAND):
    """Parked replica delay, the mean of the last SETTLE_CYCLES delays, and the reference edge
    from which every delay stays within band (a fraction) of it. The first edge of the record
    is returned where the whole record is within band, so the time is then an upper bound."""
    if len(pairs) <= SETTLE_CYCLES:
        raise ValueError(f"{len(pairs)} cycles recorded, more than {SETTLE_CYCLES} needed")
    delays = [delay for _, delay in pairs]
    if any(not math.isfinite(delay) for delay in delays):
        raise ValueError("a delay is not a finite number")
    parked = statistics.fmean(delays[-SETTLE_CYCLES:])
    first = len(pairs)
    while first > 0 and abs(delays[first - 1] - parked) <= band * parked:
        first -= 1
    if first > len(pairs) - SETTLE_CYCLES:
        raise ValueError(f"the delay is not settled over the last {SETTLE_CYCLES} cycles")
    return {"park_delay_ps": parked, "park_settled_ps": pairs[first][0]}


def lock_figures(delays, unpaired=0):
    """lock_cycles, phase_monotonic, cycle_slips and static_phase_error_ps of a record
    of replica delays in ps, one per reference cycle from the release."""
    if len(delays) < 2 * SETTLE_CYCLES and unpaired:
        return {
            "lock_cycles": NO_LOCK_CYCLES,
            "phase_monotonic": 0,
            "cycle_slips": unpaired,
            "static_phase_error_ps": math.nan,
            "settled_delay_ps": math.nan,
        }
    if len(delays) < 2 * SETTLE_CYCLES:
        raise ValueError(f"{len(delays)} cycles recorded, at least {2 * SETTLE_CYCLES} needed")
    if any(not math.isfinite(delay) for delay in delays):
        raise ValueError("a delay is not a finite number")

    settled = statistics.fmean(delays[-SETTLE_CYCLES:])
    lock = len(delays)
    while lock > 0 and abs(delays[lock - 1] - settled) <= LOCK_BAND_PS:
        lock -= 1

    # a settled value away from one period is no lock, however still it holds
    locked = (lock <= len(delays) - SETTLE_CYCLES
              and abs(settled - PERIOD_PS) <= TARGET_BAND_PS)

    steps = [after - before for before, after in zip(delays, delays[1:])]
    slips = unpaired + sum(1 for step in steps if abs(step) > SLIP_STEP_PS)
    monotonic = all(step >= -MONOTONIC_STEP_PS for step in steps[:lock])

    return {
        "lock_cycles": lock if locked else NO_LOCK_CYCLES,
        "phase_monotonic": 1 if locked and monotonic else 0,
        "cycle_slips": slips if locked else max(slips, 1),
        "static_phase_error_ps": settled - PERIOD_PS,
        "settled_delay_ps": settled,
    }


def loop_gain(delays, settled):
    """Fraction of the phase error removed each cycle on the approach to lock,
    from errors between 5 and 100 ps, or None where too few cycles qualify."""
    ratios = []
    for before, after in zip(delays, delays[1:]):
        error, next_error = before - settled, after - settled
        if 5.0 <= abs(error) <= 100.0 and error * next_error > 0:
            ratios.append(next_error / error)
    if len(ratios) < 3:
        return None
    return 1.0 - statistics.median(ratios)


def thermometer_code(bits):
    """Number of taps won by START, as the encoder counts them."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"not a thermometer word: {bits!r}")
    return sum(bits)


def code_error_lsb(stops, codes):
    """Worst distance in LSB of a code from the line through the first and last code.

    A transfer whose first or last code lies outside what the end stops give
    within the full-scale limit (1 to 3 and 27 to 31) returns the whole range,
    so a flat transfer (swapped lines, a stuck bus) cannot pass."""
    if len(stops) != len(codes) or len(stops) < 3:
        raise ValueError("need three or more stops, each with one code")
    if list(stops) != sorted(stops) or len(set(stops)) != len(stops):
        raise ValueError("stops must be distinct and in increasing order")
    if any(int(code) != code or not 0 <= code <= 32 for code in codes):
        raise ValueError(f"codes must be integers 0 to 32: {codes!r}")
    if codes[0] not in FIRST_CODES or codes[-1] not in LAST_CODES:
        return CODE_RANGE_FAIL_LSB
    slope = (codes[-1] - codes[0]) / (stops[-1] - stops[0])
    return max(abs(code - (codes[0] + slope * (stop - stops[0])))
               for stop, code in zip(stops, codes))


def level_at(times, values, time):
    """Value at time, linearly interpolated."""
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time} ps lies outside the record")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def register_windows(times, start, done, bits, threshold, count):
    """Setup and hold in ps of the thermometer around the DONE rise of each of the first
    count conversions, a conversion lasting from its START rise to the next one.
    Setup runs from the last transition of any bit before the DONE rise, and hold from
    that rise to the first transition of any bit after it. A conversion without exactly
    one DONE rise, or with a bit away from both rails when DONE rises, fails."""
    starts = crossings(times, start, threshold)
    if len(starts) < count:
        raise ValueError(f"{len(starts)} START rises, expected at least {count}")
    strobes = crossings(times, done, threshold)
    edges = sorted(edge for bit in bits for rising in (True, False)
                   for edge in crossings(times, bit, threshold, rising))
    supply = 2 * threshold

    windows = []
    for index in range(count):
        end = starts[index + 1] if index + 1 < len(starts) else times[-1]
        rises = [strobe for strobe in strobes if starts[index] <= strobe < end]
        if len(rises) != 1:
            raise ValueError(f"conversion {index + 1}: {len(rises)} DONE rises, expected 1")
        strobe = rises[0]

        for number, bit in enumerate(bits, start=1):
            level = level_at(times, bit, strobe)
            if SETTLED_FRACTION * supply < level < (1 - SETTLED_FRACTION) * supply:
                raise ValueError(f"conversion {index + 1}: T[{number}] at {level:.3f} V "
                                 "when DONE rises")

        before = [edge for edge in edges if edge < strobe]
        after = [edge for edge in edges if edge > strobe]
        if not before or not after:
            raise ValueError(f"conversion {index + 1}: no transition of T "
                             f"{'before' if not before else 'after'} the DONE rise")
        windows.append((strobe - before[-1], after[0] - strobe))
    return windows
