import argparse
import csv
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from anktick import figures
from anktick import measure
from anktick import model

SIZE_INCHES = (6.0, 3.5)
DPI = 100

# codes 1 to 31 lie between two thresholds; code 0 and the overflow code 32 are open-ended
INNER_CODES = range(1, 32)


def run_label(folder, view=None):
    """Bench, corner and view of a signoff run folder (ROOT/spec/BENCH/CORNER), the view
    taken from the netlists that signoff wrote for it under ROOT/netlists."""
    folder = os.path.normpath(folder)
    corner = os.path.basename(folder)
    bench = os.path.basename(os.path.dirname(folder))
    if view is None:
        netlists = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "netlists")
        views = sorted({name.split(".")[-2] for name in os.listdir(netlists)
                        if name.endswith(".spice") and name.count(".") >= 2})
        if not views:
            raise ValueError(f"{netlists}: no netlist names a view")
        view = " and ".join(views)
    return f"{bench}, {corner}, {view}"


def label_name(folder):
    folder = os.path.normpath(folder)
    return f"{os.path.basename(os.path.dirname(folder))}_{os.path.basename(folder)}"


def supply(folder):
    """The run's supply from the '.param vdd=' line of the deck that signoff wrote."""
    with open(os.path.join(folder, "run.sp")) as deck:
        for line in deck:
            found = re.match(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line.strip())
            if found:
                return float(found.group(1))
    raise ValueError(f"{folder}/run.sp: no supply parameter")


def finish(figure, label, source, path):
    figure.text(0.01, 0.01, f"made from the run {label} in {source}", fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def transfer(folder, out):
    """Code against stop of the eight 100 MS/s stops, and each code's distance from the
    line through the first and last code."""
    label = run_label(folder)
    stops, codes = figures.conversions(os.path.join(folder, "run.log"), "conversion")
    if len(stops) != len(measure.STOPS_LSB):
        raise ValueError(f"{folder}: {len(stops)} conversions, expected {len(measure.STOPS_LSB)}")
    error = measure.code_error_lsb(stops, codes)
    slope = (codes[-1] - codes[0]) / (stops[-1] - stops[0])
    line = [codes[0] + slope * (stop - stops[0]) for stop in stops]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    left.step(range(33), range(33), where="post", color="#bbbbbb", linewidth=0.8, label="ideal")
    left.plot(stops, line, color="#1c7ed6", linewidth=0.8, label="end-point line")
    left.plot(stops, codes, "o", color="#e03131", markersize=4, label="code")
    left.set_xlabel("stop (nominal LSB)")
    left.set_ylabel("code")
    left.set_xlim(0, 32)
    left.set_ylim(0, 32)
    left.legend(fontsize=7, loc="upper left")
    right.axhline(0, color="#bbbbbb", linewidth=0.8)
    right.plot(stops, [code - fit for code, fit in zip(codes, line)], "o-", color="#e03131",
               markersize=4, linewidth=0.8)
    right.set_xlabel("stop (nominal LSB)")
    right.set_ylabel("code error (LSB)")
    right.set_xlim(0, 32)
    right.set_ylim(-1.5, 1.5)
    right.set_title(f"code_error_lsb = {error:.3f}", fontsize=8)
    figure.suptitle(f"Transfer at 100 MS/s ({label})", fontsize=9)
    return finish(figure, label, folder, os.path.join(out, f"transfer_{label_name(folder)}.png"))


def lock_transient(folder, out):
    """Replica delay each reference cycle, counted from the rise of EN."""
    label = run_label(folder)
    path = os.path.join(folder, "convert_wave.txt")
    half = supply(folder) / 2
    delays, unpaired, _, _ = figures.lock_record(path, half)
    lock = measure.lock_figures(delays, unpaired)

    # cycles from EN to the release, so that the axis counts from EN
    rows = measure.read_wave(path, 6)
    times = [row[0] * 1e12 for row in rows]
    ref = measure.crossings(times, [row[1] for row in rows], half)
    enable = measure.crossings(times, [row[5] for row in rows], half)[0]
    release = [edge for edge in measure.crossings(times, [row[4] for row in rows], half)
               if edge > enable][0]
    offset = sum(1 for edge in ref if enable < edge <= release)
    cycles = [offset + 1 + index for index in range(len(delays))]

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.axhspan(measure.PERIOD_PS - measure.TARGET_BAND_PS, measure.PERIOD_PS + measure.TARGET_BAND_PS,
                 color="#d0ebff", label="1 ns within 5 ps")
    axes.plot(cycles, delays, ".-", color="#1c7ed6", markersize=2, linewidth=0.6,
              label="node 0 to node 16")
    axes.axvline(offset, color="#868e96", linewidth=0.8, linestyle="--", label="PFD released")
    if lock["lock_cycles"] != measure.NO_LOCK_CYCLES:
        axes.axvline(offset + 1 + lock["lock_cycles"], color="#e03131", linewidth=0.8,
                     label=f"locked, lock_cycles = {lock['lock_cycles']} from the release")
    else:
        axes.set_title("no lock", fontsize=8)

    # without lock the edges pair across periods and read many ns; keep the axis on the period
    off_scale = sum(1 for delay in delays if not 0 <= delay <= 2 * measure.PERIOD_PS)
    if off_scale:
        axes.set_ylim(0, 2 * measure.PERIOD_PS)
        axes.set_title(f"{'no lock, ' if lock['lock_cycles'] == measure.NO_LOCK_CYCLES else ''}"
                       f"{off_scale} of {len(delays)} cycles off scale (0 to 2 ns)", fontsize=8)
    axes.set_xlabel("reference cycles from the rise of EN")
    axes.set_ylabel("replica delay (ps)")
    axes.set_xlim(0, cycles[-1] + 1 if cycles else 1)
    axes.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Lock from EN ({label})", fontsize=9)
    return finish(figure, label, folder, os.path.join(out, f"lock_{label_name(folder)}.png"))


def read_density(path):
    """Codes and their hits from a CSV with the columns code,hits, codes in increasing order."""
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or [field.strip() for field in rows[0]] != ["code", "hits"]:
        raise ValueError(f"{path}: the header must be code,hits")
    codes, hits = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected 2")
        try:
            code, count = int(row[0]), int(row[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not two integers") from None
        if not 0 <= code <= 32 or count < 0 or (codes and code <= codes[-1]):
            raise ValueError(f"{path}:{number}: code {code} with {count} hits out of range or order")
        codes.append(code)
        hits.append(count)
    return codes, hits


def linearity(codes, hits):
    """DNL of each inner code and the end-point INL at the thresholds above codes 1 to 31,
    both in LSB, as the model bench reports them."""
    if codes != list(range(model.STAGES + 1)):
        raise ValueError(f"a code density holds every code 0 to {model.STAGES}")
    dnl = model.dnl(hits)
    inl = model.inl(hits)[1:]
    return list(INNER_CODES), list(dnl), list(inl)


def density(path, out, label, name):
    """DNL and INL against code from the model run's code density table, into
    linearity_NAME.png."""
    inner, dnl, inl = linearity(*read_density(path))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    upper.bar(inner, dnl, color="#1c7ed6", width=0.7)
    upper.axhline(0, color="#868e96", linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"worst DNL {max(abs(step) for step in dnl):.3f} LSB, "
                    f"worst INL {max(abs(level) for level in inl):.3f} LSB", fontsize=8)
    lower.plot(inner, inl, "o-", color="#e03131", markersize=3, linewidth=0.8)
    lower.axhline(0, color="#868e96", linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 32)
    figure.suptitle(f"Code density ({label})", fontsize=9)
    return finish(figure, label, path, os.path.join(out, f"linearity_{name}.png"))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m anktick.plots",
                                     description="datasheet plots from signoff run folders")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--convert", nargs="*", default=[],
                        help="run folders of the convert bench (ROOT/spec/convert/CORNER)")
    parser.add_argument("--model", nargs="*", default=[],
                        help="run folders of the model bench, each with code_density.csv")
    options = parser.parse_args(arguments)
    if not options.convert and not options.model:
        parser.error("give at least one run folder")
    os.makedirs(options.out, exist_ok=True)
    written = []
    for folder in options.convert:
        written.append(transfer(folder, options.out))
        written.append(lock_transient(folder, options.out))
    for folder in options.model:
        written.append(density(os.path.join(folder, "code_density.csv"), options.out,
                               run_label(folder, "model"), label_name(folder)))
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
