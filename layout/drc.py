import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def count(report):
    tree = ElementTree.parse(report)
    return Counter(item.findtext("category").strip("'") for item in tree.getroot().iter("item"))


def check(gds, run_dir):
    # density is left to the finished core, since a leaf alone can never meet it
    shutil.rmtree(run_dir, ignore_errors=True)
    command = [sys.executable, str(DECK), f"--path={gds}", f"--run_dir={run_dir}",
               "--mp=1", "--density_thr=1", "--no_density"]
    with open(run_dir.with_suffix(".log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    reports = sorted(run_dir.glob("*.lyrdb"))
    finished = "KLayout DRC Check" in run_dir.with_suffix(".log").read_text()
    if not reports or not finished:
        raise RuntimeError(f"{gds}: the deck did not finish (exit {result.returncode})")
    errors = Counter()
    for report in reports:
        errors += count(report)
    return errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/drc")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for gds in args.gds:
        name = Path(gds).stem
        try:
            errors = check(Path(gds).resolve(), (out / name).resolve())
        except RuntimeError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        total = sum(errors.values())
        detail = ", ".join(f"{rule} {number}" for rule, number in sorted(errors.items()))
        print(f"{name}: {total} errors" + (f" ({detail})" if detail else ""))
        failed |= total > 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
