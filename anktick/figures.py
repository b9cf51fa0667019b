import os
import sys

from anktick import measure


# the dll bench's clock starts at 2 ns and the buses settle at park by 15 ns; edges before
# that may be dropped by the replica, which would shift the pairing of node 0 and node 16
DLL_SETTLED_PS = 15000.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return folder


def threshold():
    return float(os.environ["SIGNOFF_VDD"]) / 2


def lock_record(path):
    """Replica delays after the release, from a wave of time, ref, fb, vctrl, release, en.
    Edges are paired from the release on, because a parked replica may drop edges before it."""
    rows = measure.read_wave(path, 6)
    times = [row[0] * 1e12 for row in rows]
    half = threshold()
    ref = measure.crossings(times, [row[1] for row in rows], half)
    fb = measure.crossings(times, [row[2] for row in rows], half)
    enable = measure.crossings(times, [row[5] for row in rows], half)
    if not enable:
        raise ValueError(f"{path}: enable never rises")
    release = [edge for edge in measure.crossings(times, [row[4] for row in rows], half)
               if edge > enable[0]]
    if not release:
        raise ValueError(f"{path}: the PFD is never released")
    ref, fb = measure.edges_from(ref, fb, release[0])
    delays, unpaired = measure.replica_delays(ref, fb, release[0], end=times[-1])
    vctrl = [row[3] for row in rows]
    return delays, unpaired, times, vctrl


def print_lock(delays, unpaired, times, vctrl):
    figures = measure.lock_figures(delays, unpaired)
    for name in ("lock_cycles", "phase_monotonic", "cycle_slips"):
        print(f"{name} = {figures[name]:.6g}")
    if figures["lock_cycles"] == measure.NO_LOCK_CYCLES:
        print("static_phase_error_ps, vctrl_lock_v, k_lock: not measured, no lock")
        return
    print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.4g}")
    print(f"vctrl_lock_v = {vctrl[-1]:.4f}")
    gain = measure.loop_gain(delays, figures["settled_delay_ps"])
    if gain is None:
        print("k_lock: not measured, too few cycles on the approach to lock")
    else:
        print(f"k_lock = {gain:.3f}")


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
    print_lock(delays, unpaired, times, [row[3] for row in rows])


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


def convert():
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    print_lock(*lock_record(os.path.join(folder, "convert_wave.txt")))
    print_conversions(log, "conversion")

    stops, codes = conversions(log, "overrange")
    if not stops:
        raise ValueError(f"{log}: no conversion past full scale")
    print("overrange codes " + codes_text(stops, codes))


def convert_fast():
    folder = run_folder()
    print_lock(*lock_record(os.path.join(folder, "convert_wave.txt")))
    print_conversions(os.path.join(folder, "run.log"), "conversion")


if __name__ == "__main__":
    commands = {"dll": dll, "convert": convert, "convert_fast": convert_fast}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: python3 -m anktick.figures {'|'.join(commands)}")
    commands[sys.argv[1]]()
