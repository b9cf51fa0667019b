import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
RESULTS = Path("results") / "ihp-sg13g2" / "encoder" / "base"
ROUTE_METRICS = Path("logs") / "ihp-sg13g2" / "encoder" / "base" / "5_2_route.json"

CORNERS = ("slow", "fast")
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "t_setup_slack_ns", "t_hold_slack_ns",
                "output_setup_slack_ns")
DESIGN_NAMES = ("cells", "area_um2")
SDC_NAMES = ("t_valid_before_done_ns", "t_valid_after_done_ns", "clk_period", "output_max_ns")
ROUTE_NAMES = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {text}")
    return value


def read_report(text):
    """Lines 'timing CORNER NAME VALUE' and 'design NAME VALUE' of flow/report.tcl, each exactly once,
    from a design whose every driver carries extracted parasitics."""
    timing = {corner: {} for corner in CORNERS}
    design = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("timing", "design"):
            continue
        if words[0] == "timing":
            if len(words) != 4 or words[1] not in CORNERS or words[2] not in TIMING_NAMES:
                raise ValueError(f"garbled report line: {line!r}")
            table, name = timing[words[1]], words[2]
        else:
            if len(words) != 3 or words[1] not in DESIGN_NAMES:
                raise ValueError(f"garbled report line: {line!r}")
            table, name = design, words[1]
        if name in table:
            raise ValueError(f"{' '.join(words[:-1])} reported twice")
        table[name] = number(words[-1], " ".join(words[:-1]))
    for corner in CORNERS:
        missing = [name for name in TIMING_NAMES if name not in timing[corner]]
        if missing:
            raise ValueError(f"not reported at {corner}: {', '.join(missing)}")
    missing = [name for name in DESIGN_NAMES if name not in design]
    if missing:
        raise ValueError(f"not reported: {', '.join(missing)}")
    unannotated = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.", text, re.MULTILINE)
    if sorted(kind for _, kind in unannotated) != ["partially unannotated", "unannotated"]:
        raise ValueError("no single parasitic annotation report")
    if any(int(count) for count, _ in unannotated):
        raise ValueError("drivers without extracted parasitics: " + ", ".join(" ".join(pair) for pair in unannotated))
    return timing, design


def read_sdc_values(text):
    """The SDC's own numbers, from lines 'set NAME VALUE'."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*set\s+(\w+)\s+(\S+)\s*$", line)
        if match and match.group(1) in SDC_NAMES:
            values[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in SDC_NAMES if name not in values]
    if missing:
        raise ValueError(f"not set in the SDC: {', '.join(missing)}")
    return values


def route_violations(metrics):
    """Router violations after detailed routing plus nets that break the antenna rule."""
    total = 0
    for name in ROUTE_NAMES:
        if name not in metrics:
            raise ValueError(f"the route metrics hold no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} is not a count: {value!r}")
        total += value
    return total


def flow_figures(report, sdc, metrics):
    """Worst slack over both corners, the T window that the routed design needs at each corner,
    the time after DONE at which CODE and OVER settle, and the violations and size."""
    timing, design = read_report(report)
    constraints = read_sdc_values(sdc)
    figures = {
        "setup_slack_ns": min(timing[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_slack_ns"] for corner in CORNERS),
        "route_violations": route_violations(metrics),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    # the window shrinks one for one with the slack of the paths from T
    for corner in CORNERS:
        figures[f"t_needed_before_done_{corner}_ns"] = (
            constraints["t_valid_before_done_ns"] - timing[corner]["t_setup_slack_ns"])
        figures[f"t_needed_after_done_{corner}_ns"] = (
            constraints["t_valid_after_done_ns"] - timing[corner]["t_hold_slack_ns"])
    for corner in CORNERS:
        figures[f"code_settles_{corner}_ns"] = (
            constraints["clk_period"] - constraints["output_max_ns"] - timing[corner]["output_setup_slack_ns"])
    figures["cells"] = int(design["cells"])
    figures["area_um2"] = design["area_um2"]
    return figures


def run_flow(folder):
    start = time.monotonic()
    try:
        result = subprocess.run(["sh", str(RUN), str(folder)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("sh is not installed")
    if result.returncode != 0:
        raise SystemExit(f"the flow failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-4000:]}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime, time.monotonic() - start


def main():
    base = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not base:
        raise SystemExit("SIGNOFF_DIR is not set and no folder was given")
    folder = Path(base).resolve() / "flow"
    cpu_s, wall_s = run_flow(folder)
    try:
        report = (folder / "report.log").read_text()
        metrics = json.loads((folder / ROUTE_METRICS).read_text())
        figures = flow_figures(report, (folder / "design" / "encoder.sdc").read_text(), metrics)
    except (OSError, ValueError) as error:
        raise SystemExit(f"flow bench: {error}")
    figures["flow_cpu_s"] = round(cpu_s, 1)
    figures["flow_wall_s"] = round(wall_s, 1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
