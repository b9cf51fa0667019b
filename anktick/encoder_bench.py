import os
import subprocess
import sys
from pathlib import Path

from anktick import linearity, model

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "encoder.sv"]
VECTOR_BENCH = ROOT / "benches" / "encoder_tb.sv"
RESET_BENCH = ROOT / "benches" / "encoder_reset_tb.sv"

VECTORS = 5000
SEED = 4

VECTOR_NAMES = ("vectors", "failures")
RESET_NAMES = ("checks", "reset_failures", "reset_unknowns")


def read_figures(text, names):
    """Integers printed once each as 'name = value'; any name missing, repeated or garbled fails."""
    try:
        found = linearity.records(text, names)
    except ValueError as error:
        raise ValueError(str(error).replace("not a number", "not an integer")) from None
    for name, value in found.items():
        if isinstance(value, list) or value != int(value):
            raise ValueError(f"{name} is not an integer: {value!r}")
    return {name: int(value) for name, value in found.items()}


def bench_figures(vector_log, reset_log, count):
    """encoder figures from the logs of both benches; a run that checked fewer vectors than were written fails."""
    vector = read_figures(vector_log, VECTOR_NAMES)
    reset = read_figures(reset_log, RESET_NAMES)
    if vector["vectors"] != count:
        raise ValueError(f"{vector['vectors']} vectors checked of {count} written")
    if reset["checks"] < 1:
        raise ValueError("the reset test made no check")
    return {
        "vectors": vector["vectors"],
        "vector_failures": vector["failures"],
        "reset_failures": reset["reset_failures"],
        "failures": vector["failures"] + reset["reset_failures"],
        "reset_unknowns": reset["reset_unknowns"],
    }


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit(f"{command[0]} is not installed")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def simulate(folder, top, bench, plusargs=()):
    binary = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", binary, *RTL, bench], folder / f"{top}_compile.log")
    return run(["vvp", "-n", binary, *plusargs], folder / f"{top}.log")


def run_bench(folder, count=VECTORS, seed=SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = folder / "encoder_vectors.txt"
    bubbled = model.write_vectors(vectors, count, seed)
    if bubbled == 0:
        raise SystemExit("the vectors hold no bubble, so the filter goes untested")
    vector_log = simulate(folder, "encoder_tb", VECTOR_BENCH, [f"+vectors={vectors}"])
    reset_log = simulate(folder, "encoder_reset_tb", RESET_BENCH)
    figures = bench_figures(vector_log, reset_log, count)
    figures["bubbled_vectors"] = bubbled
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set and no folder was given")
    try:
        figures = run_bench(folder)
    except ValueError as error:
        raise SystemExit(f"encoder bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
