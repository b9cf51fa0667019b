import math
import re

import numpy as np

from anktick import measure
from anktick.model import STAGES

PERIOD_PS = 1000.0
LOCK_WINDOW_PS = 5.0
SENSITIVITY_SPAN_PS = 2.0
BOLTZMANN = 1.380649e-23

RECORD = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")


def records(text, names):
    """Values of the 'name = number' lines that a deck echoes, one or more numbers each.
    Every name must be present once and hold finite numbers."""
    found = {}
    for line in text.splitlines():
        match = RECORD.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                values = [float(field) for field in match.group(2).split()]
            except ValueError:
                raise ValueError(f"{name}: not a number: {match.group(2)!r}") from None
            if not values or not all(math.isfinite(value) for value in values):
                raise ValueError(f"{name}: not a finite number: {match.group(2)!r}")
            found[name] = values[0] if len(values) == 1 else values
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return found


def search_points(text):
    """(VCTRL, replica delay) of every bisection run, in run order."""
    points = []
    for line in text.splitlines():
        match = re.match(r"^\s*point(\d+)\s*=\s*(\S+)\s+(\S+)\s*$", line)
        if match:
            index, vctrl, delay = int(match.group(1)), float(match.group(2)), float(match.group(3))
            if index != len(points) or not (math.isfinite(vctrl) and math.isfinite(delay)):
                raise ValueError(f"search record out of order or garbled: {line.strip()!r}")
            points.append((vctrl, delay))
    if len(points) < 2:
        raise ValueError("no search record")
    return points


def lock_point(points, supply, steps_from_bound=3):
    """VCTRL at which the replica is one period, and the replica's slope there in ps/V.
    A search whose bracket ends within a few of its last steps of ground or the supply ended
    at a bound, and gives no lock."""
    low = [point for point in points if point[1] > PERIOD_PS]
    high = [point for point in points if point[1] <= PERIOD_PS]
    if not low or not high:
        nearest = min(points, key=lambda point: abs(point[1] - PERIOD_PS))
        raise ValueError(f"the search never crossed one period, the nearest replica being {nearest[1]:.1f} ps "
                         f"at {nearest[0]:.4f} V")
    below = max(low, key=lambda point: point[0])
    above = min(high, key=lambda point: point[0])
    margin = steps_from_bound * supply / 2 ** len(points)
    if below[0] < margin or above[0] > supply - margin:
        raise ValueError(f"the search ended at a bound ({below[0]:.4f} to {above[0]:.4f} V)")
    if above[0] <= below[0]:
        raise ValueError("the replica delay does not fall with VCTRL")
    # slope from the points near lock, away from the last step's quantisation
    near = sorted((point for point in points if abs(point[1] - PERIOD_PS) < 60.0 and point[1] < 9000),
                  key=lambda point: point[0])
    if len(near) < 2 or near[-1][0] - near[0][0] <= 0:
        raise ValueError("too few search points near lock for a slope")
    slope = (near[-1][1] - near[0][1]) / (near[-1][0] - near[0][0])
    if slope >= 0:
        raise ValueError("the replica delay does not fall with VCTRL")
    vctrl = below[0] + (PERIOD_PS - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
    return vctrl, slope


def first_crossing(times, values, level, rising, after=0.0, count=1):
    """Time of the count-th crossing of level on the given edge after 'after', linearly interpolated."""
    found = [time for time in measure.crossings(list(times), list(values), level, rising) if time > after]
    if len(found) < count:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing number {count} of {level:.3f} V")
    return found[count - 1]


def line_arrivals(wave, level, launch):
    """Mid-rail arrival of the hit at every line node after the launch, in ps.
    Odd nodes fall on a hit and even nodes rise."""
    slow = np.empty(STAGES)
    fast = np.empty(STAGES)
    for k in range(1, STAGES + 1):
        rising = k % 2 == 0
        for line, arrivals in (("s", slow), ("f", fast)):
            try:
                arrivals[k - 1] = first_crossing(wave["time"], wave[f"{line}{k}"], level, rising, launch) * 1e12
            except ValueError as error:
                raise ValueError(f"node {line}{k}: {error}") from None
    return slow, fast


def stage_lsbs(slow_ps, fast_ps):
    """Stage LSBs from the arrival times at the slow and fast nodes of START and STOP launched together:
    the step of slow minus fast from one node to the next, node 0 being the launch."""
    slow_ps = np.asarray(slow_ps, dtype=float)
    fast_ps = np.asarray(fast_ps, dtype=float)
    if slow_ps.shape != (STAGES,) or fast_ps.shape != (STAGES,):
        raise ValueError(f"need {STAGES} slow and {STAGES} fast arrivals")
    lead = slow_ps - fast_ps
    return np.diff(np.concatenate(([0.0], lead)))


def at_one_period(runs):
    """Linear interpolation of each run's measures to a replica of exactly one period.
    runs are (replica_ps, measures) pairs; the two runs nearest one period are used,
    and the nearer must lie within the lock window."""
    if not runs:
        raise ValueError("no array run")
    ordered = sorted(runs, key=lambda run: abs(run[0] - PERIOD_PS))
    if abs(ordered[0][0] - PERIOD_PS) > LOCK_WINDOW_PS:
        raise ValueError(f"the replica is {ordered[0][0]:.2f} ps, not within {LOCK_WINDOW_PS} ps of one period")
    if len(ordered) == 1:
        return np.asarray(ordered[0][1], dtype=float)
    (replica_a, measures_a), (replica_b, measures_b) = ordered[:2]
    if abs(replica_a - replica_b) < 1e-3:
        return np.asarray(measures_a, dtype=float)
    weight = (PERIOD_PS - replica_a) / (replica_b - replica_a)
    measures_a = np.asarray(measures_a, dtype=float)
    measures_b = np.asarray(measures_b, dtype=float)
    return measures_a + weight * (measures_b - measures_a)


def sensitivity(runs, least_span_ps=SENSITIVITY_SPAN_PS):
    """Change of each measure a picosecond of replica delay, from the two runs nearest one period.
    runs are (replica_ps, measures) pairs, and the two must lie far enough apart that the slope is
    not the measures' own rounding."""
    if len(runs) < 2:
        raise ValueError("a sensitivity needs two runs")
    ordered = sorted(runs, key=lambda run: abs(run[0] - PERIOD_PS))
    (replica_a, measures_a), (replica_b, measures_b) = ordered[:2]
    measures_a = np.asarray(measures_a, dtype=float)
    measures_b = np.asarray(measures_b, dtype=float)
    if measures_a.shape != measures_b.shape or measures_a.size == 0:
        raise ValueError("the runs hold different measures")
    if abs(replica_b - replica_a) < least_span_ps:
        raise ValueError(f"the replicas of the two runs lie {abs(replica_b - replica_a):.2f} ps apart, "
                         f"under {least_span_ps} ps")
    return (measures_b - measures_a) / (replica_b - replica_a)


def corrected_to_one_period(replica_ps, measures, slope, window_ps=LOCK_WINDOW_PS):
    """One run's measures moved to a replica of exactly one period along a slope measured on other
    runs. The run must lie within the lock window."""
    measures = np.asarray(measures, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if measures.shape != slope.shape:
        raise ValueError("the run and the slope hold different measures")
    if not abs(replica_ps - PERIOD_PS) <= window_ps:
        raise ValueError(f"the replica is {replica_ps:.2f} ps, not within {window_ps} ps of one period")
    return measures + (PERIOD_PS - replica_ps) * slope


def noise_rms(frequency_hz, density_v2_per_hz):
    """Root of the noise power spectral density integrated over frequency (trapezoids in log f)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density_v2_per_hz = np.asarray(density_v2_per_hz, dtype=float)
    if frequency_hz.shape != density_v2_per_hz.shape or frequency_hz.size < 2:
        raise ValueError("frequency and density must be equal arrays of two or more points")
    if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if np.any(density_v2_per_hz < 0) or not np.all(np.isfinite(density_v2_per_hz)):
        raise ValueError("a noise density must be a finite positive number")
    # f S(f) is smooth in log f, where the grid of a decade sweep is even
    integrand = frequency_hz * density_v2_per_hz
    return math.sqrt(np.trapezoid(integrand, np.log(frequency_hz)))


def slew_rate(times, values, level, span, rising):
    """Slope of an edge through level, from its crossings of level - span and level + span, in V/s."""
    low = first_crossing(times, values, level - span if rising else level + span, rising)
    high = first_crossing(times, values, level + span if rising else level - span, rising, low)
    if high <= low:
        raise ValueError("the edge does not pass through its span in order")
    return (2 * span if rising else -2 * span) / (high - low)


def time_jitter_ps(noise_v, slew_v_per_s):
    """Voltage noise at the switching point turned into time by the edge's slew rate."""
    if slew_v_per_s == 0 or not math.isfinite(slew_v_per_s):
        raise ValueError("the edge has no slew rate")
    return noise_v / abs(slew_v_per_s) * 1e12
