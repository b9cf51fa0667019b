import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from anktick import linearity, model
from anktick.measure import read_wave

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
EXTRACTED_ARRAY = ROOT / "build" / "extracted" / "vernier_array.spice"

# fixed seeds of the mismatch decks
ARRAY_SEED = 11
ARBITER_SEED = 12

# upper levels that the decks include above the cells that signoff supplies
SCHEMATIC_UPPER = ["input_buffer.sp", "vernier_stage_odd.sp", "vernier_stage_even.sp", "vernier_array.sp"]
EXTRACTED_UPPER = ["input_buffer.sp"]

ERROR = re.compile(r"(?i)^\s*(error|fatal)|timestep too small|singular matrix|no convergence")


class SimulationError(RuntimeError):
    pass


class Simulator:
    def __init__(self, environment):
        self.header_path = Path(environment["SIGNOFF_HEADER"])
        self.netlist_path = Path(environment["SIGNOFF_NETLIST"])
        self.workdir = Path(environment["SIGNOFF_DIR"])
        self.corner = environment["SIGNOFF_CORNER"]
        self.header_text = self.header_path.read_text()
        self.supply = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", self.header_text, re.M).group(1))
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu_s = {}
        self.write_init()

    def write_init(self):
        library = re.search(r"^\.lib\s+(\S+)", self.header_text, re.M | re.I).group(1)
        osdi = Path(library).parent.parent / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]
        lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
        (self.workdir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def header(self, seed=None):
        """The corner's header, or with a seed the same corner with the kit's mismatch sections."""
        if seed is None:
            return self.header_text
        lines = []
        for line in self.header_text.splitlines():
            match = re.match(r"^(\.lib)\s+(\S+)\s+(\S+)\s*$", line, re.I)
            if match and has_section(match.group(2), match.group(3) + "_mismatch"):
                line = f"{match.group(1)} {match.group(2)} {match.group(3)}_mismatch"
            elif re.match(r"^\.option\s+seed\s*=", line, re.I):
                continue
            lines.append(line)
        lines.append(f".option seed={seed}")
        return "\n".join(lines) + "\n"

    def deck(self, name, body, parameters=None, upper=(), seed=None, extracted=False, options=()):
        title, _, rest = body.partition("\n")
        parts = [title, self.header(seed), f".include {self.netlist_path}"]
        for file_name in upper:
            parts.append(without_includes(ROOT / "design" / file_name))
        if extracted:
            parts.append(without_includes(EXTRACTED_ARRAY))
        # the bench's own .param line holds defaults, and a later .param of the same name wins
        body, end = rest.rstrip().rsplit("\n", 1)
        if end.strip().lower() != ".end":
            raise ValueError(f"{name}: the bench does not close with .end")
        parts.append(body)
        for key, value in (parameters or {}).items():
            parts.append(f".param {key}={value}")
        for option in options:
            parts.append(f".option {option}")
        parts.append(".end\n")
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(parts))
        return path

    def run(self, path, may_fail=()):
        """ngspice on a deck; any error fails the run, except a failed measure that the deck expects
        and checks itself."""
        before = children_cpu_s()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir,
                                capture_output=True, text=True)
        kind = re.sub(r"_\d+$", "", path.stem)
        self.cpu_s[kind] = self.cpu_s.get(kind, 0.0) + children_cpu_s() - before
        log = result.stdout + result.stderr
        path.with_suffix(".log").write_text(log)
        expected = re.compile(r"measure\s+(" + "|".join(may_fail) + r")\s") if may_fail else None
        bad = [line for line in log.splitlines()
               if ERROR.search(line) and not (expected and expected.search(line))]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{path.name}: ngspice exit {result.returncode}: " + "; ".join(bad[:3]))
        return log


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def has_section(library, section):
    pattern = re.compile(rf"^\.lib\s+{re.escape(section)}\s*$", re.I | re.M)
    return bool(pattern.search(Path(library).read_text()))


def without_includes(path):
    return "\n".join(line for line in Path(path).read_text().splitlines()
                      if not line.lower().startswith(".include"))


# replica lock

def replica_search(simulator):
    deck = simulator.deck("replica", (BENCHES / "replica.sp").read_text(), upper=["input_buffer.sp"])
    log = simulator.run(deck, may_fail=["search_ref", "search_fb"])
    points = linearity.search_points(log)
    vctrl, slope = linearity.lock_point(points, simulator.supply)
    edges = linearity.records(log, ["second_edge_ps", "third_edge_ps"])
    return vctrl, slope, edges


# array runs

LAUNCH_NS = 2.9
LINE_NS = 2.25
PROBE_NS = 0.2


def array_run(simulator, name, vctrl, seed=None, extracted=False, probe=False):
    """Replica delay and the hit's arrival at every line node, from one run at one VCTRL.
    A probe stops after the replica's second edge and launches no hit, and gives no arrivals."""
    parameters = {"vctrl": f"{vctrl:.6f}", "launch": f"{LAUNCH_NS}n", "stop_time": f"{LAUNCH_NS + LINE_NS}n"}
    if probe:
        parameters.update(launch=f"{2 * (LAUNCH_NS + LINE_NS)}n", stop_time=f"{LAUNCH_NS + PROBE_NS}n")
    upper = EXTRACTED_UPPER if extracted else SCHEMATIC_UPPER
    # the schematic array's operating point fails both kinds of gmin stepping and ends in source
    # stepping after 32 s, while plain Newton finds it in 7 s; the drawn core passes dynamic gmin
    # stepping, and plain Newton fails there
    options = () if extracted else ("gminsteps=0",)
    deck = simulator.deck(name, (BENCHES / "array.sp").read_text(), parameters, upper, seed, extracted, options)
    simulator.run(deck)
    wave = read_columns(simulator.workdir / "array.txt")
    half = simulator.supply / 2
    # the second edge of each, as in the search
    ref = linearity.first_crossing(wave["time"], wave["ref"], half, True, count=2)
    fb = linearity.first_crossing(wave["time"], wave["fb"], half, True, count=2)
    launch = LAUNCH_NS * 1e-9
    if probe:
        return (fb - ref) * 1e12, None
    if fb > launch:
        raise SimulationError(f"{name}: the replica edge reaches fb after the launch")
    slow, fast = linearity.line_arrivals(wave, half, launch)
    replica = (fb - ref) * 1e12
    return replica, np.concatenate((slow, fast)) - launch * 1e12


def read_columns(path):
    rows = read_wave(path, len(open(path).readline().split()))
    names = [clean(name) for name in open(path).readline().split()]
    data = np.asarray(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def clean(name):
    name = re.sub(r"^v\((.*)\)$", r"\1", name)
    return name.split(".")[-1]


# arbiter offsets

ARBITERS = 32
BRACKET_PS = 10.0
BISECTIONS = 5
# the centre run must see every arrival, and the nands are read a fixed time after the latest one;
# a fixed 0.45 ns came 30 ps after the arrivals at slow_cold, before any arbiter had resolved, and
# every bisection ran to the bracket's edge, and 0.11 ns after still left three there
ARRIVE_NS = 0.47
DECIDE_AFTER_NS = 0.2


def arbiter_deck_body():
    """32 arbiters, 16 of each parity, each driven by a lead pair and its own pair of cells on the
    line buses, with all offset bisections in one loop."""
    lines = ["model bench: offsets of 16 odd and 16 even arbiters, each driven by delay cells on the line bias", "",
             ".param vctrl=0.6", "", "vvdd vdd 0 {vdd}", "",
             "* bias, IBIAS from a source with 5 Mohm and 0.5 pF, VCTRL at lock",
             "vbias_supply bias_supply 0 {vdd}", "iibias bias_supply ibias 20u",
             "rbias_source bias_supply ibias 5meg", "cbias_source bias_supply ibias 0.5p",
             "vvctrl vctrl 0 {vctrl}",
             "xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 mirror_bias", "",
             ".subckt register_input d vdd vss",
             "xmp q d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u",
             "xmn q d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u",
             ".ends", ""]
    for i in range(ARBITERS):
        odd = i < ARBITERS // 2
        parity, other = ("odd", "even") if odd else ("even", "odd")
        # an odd arbiter's nodes fall, so its launch edges fall into an even lead pair
        idle, active = ("{vdd}", "0") if odd else ("0", "{vdd}")
        lines += [f"* arbiter {i}, {parity}",
                  f"vstart{i} start_source{i} 0 pulse({idle} {active} 100p 50p 50p 0.8n 10n)",
                  f"rstart{i} start_source{i} start_pad{i} 50", f"cstart{i} start_pad{i} 0 20f",
                  f"vstop{i} stop_source{i} 0 pulse({idle} {active} 100p 50p 50p 0.8n 10n)",
                  f"rstop{i} stop_source{i} stop_pad{i} 50", f"cstop{i} stop_pad{i} 0 20f",
                  f"xin_start{i} start_pad{i} start{i} vdd 0 input_buffer",
                  f"xin_stop{i} stop_pad{i} stop{i} vdd 0 input_buffer",
                  f"xlead{i} start{i} lead_s{i} stop{i} lead_f{i} vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_{other}",
                  f"xlead_tap_s{i} lead_s{i} lead_tap_s{i} vdd 0 tap_buffer_{other}",
                  f"xlead_tap_f{i} lead_f{i} lead_tap_f{i} vdd 0 tap_buffer_{other}",
                  f"xcells{i} lead_s{i} s{i} lead_f{i} f{i} vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_{parity}",
                  f"xnext{i} s{i} next_s{i} f{i} next_f{i} vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_{other}",
                  f"xarbiter{i} s{i} f{i} t{i} vdd 0 arbiter_{parity}",
                  f"xreg{i} t{i} vdd 0 register_input", ""]
    edge = lambda i: "fall" if i < ARBITERS // 2 else "rise"
    idle = lambda i: ("$&supply", "0") if i < ARBITERS // 2 else ("0", "$&supply")
    lines += [".control", "save " + " ".join(f"s{i} f{i} xarbiter{i}.q_s xarbiter{i}.q_f" for i in range(ARBITERS)),
              "let supply = @vvdd[dc]", "let half = supply / 2",
              f"let centre = vector({ARBITERS}) * 0", f"let low = vector({ARBITERS}) * 0",
              f"let high = vector({ARBITERS}) * 0", f"let middle = vector({ARBITERS}) * 0",
              f"let latest = vector({2 * ARBITERS}) * 0", "let decide = 0", "let stop = 0",
              "let n = 0", "let launch = 0", "let nand_s = 0", "let nand_f = 0", "",
              "* skew at which both nodes of each arbiter arrive together",
              f"tran 10p {ARRIVE_NS:g}n"]
    for i in range(ARBITERS):
        lines += [f"meas tran arrive_s when v(s{i})=$&half {edge(i)}=1",
                  f"meas tran arrive_f when v(f{i})=$&half {edge(i)}=1",
                  f"let centre[{i}] = arrive_s - arrive_f",
                  f"let latest[{2 * i}] = arrive_s", f"let latest[{2 * i + 1}] = arrive_f"]
    lines += [f"let decide = vecmax(latest) + {DECIDE_AFTER_NS}e-9", "let stop = decide + 20e-12",
              "echo decide_s = $&decide"]
    lines += [f"let low = centre - {BRACKET_PS}e-12", f"let high = centre + {BRACKET_PS}e-12", "",
              f"* bisection on each STOP launch, {2 * BRACKET_PS:g} ps / 2^{BISECTIONS}",
              "* the nands are read in place of the grants, since their sign is set long before a close call resolves",
              f"while n < {BISECTIONS}", "  let middle = (low + high) / 2"]
    for i in range(ARBITERS):
        first, second = idle(i)
        lines += [f"  let launch = 100e-12 + middle[{i}]",
                  f"  alter @vstop{i}[pulse] = [ {first} {second} $&launch 50p 50p 0.8n 10n ]"]
    lines += ["  tran 10p $&stop"]
    for i in range(ARBITERS):
        lines += [f"  meas tran nand_s find v(xarbiter{i}.q_s) at=$&decide > /dev/null",
                  f"  meas tran nand_f find v(xarbiter{i}.q_f) at=$&decide > /dev/null",
                  "  if nand_f - nand_s gt 0", f"    let high[{i}] = middle[{i}]", "  else",
                  f"    let low[{i}] = middle[{i}]", "  end"]
    # arrivals move with the launch, so the fast node's lead over the slow node at the flip is the
    # flip's skew less the skew at which both arrive together
    lines += ["  let n = n + 1", "end", "", "* offset, the fast node's lead over the slow node at the flip",
              "let middle = (low + high) / 2", "let offset = (middle - centre) * 1e12",
              "echo offsets_ps = $&offset", ".endc", ".end", ""]
    return "\n".join(lines)


def arbiter_offsets(simulator, vctrl, seed):
    """Offsets of 16 odd and 16 even arbiters in one mismatch sample."""
    deck = simulator.deck("arbiters", arbiter_deck_body(), {"vctrl": f"{vctrl:.6f}"}, ["input_buffer.sp"], seed)
    log = simulator.run(deck)
    offsets = checked_offsets(linearity.records(log, ["offsets_ps"])["offsets_ps"])
    return offsets[: ARBITERS // 2], offsets[ARBITERS // 2:]


def checked_offsets(offsets):
    """The 32 offsets, none of them at the last step inside either end of its skew bracket, where an
    arbiter that never flipped ends up."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (ARBITERS,):
        raise ValueError(f"arbiters: the offset record is not {ARBITERS} long")
    edge = BRACKET_PS - BRACKET_PS / 2 ** BISECTIONS
    if not np.all(np.abs(offsets) < edge - 1e-9):
        raise ValueError("arbiters: a flip lies at the edge of its skew bracket")
    return offsets


# cell jitter

NOISE_KINDS = ["s_odd", "f_odd", "s_even", "f_even", "tap_odd", "tap_even"]
# the code-density record of about 70,000 stops lasts about a millisecond at 100 MS/s
NOISE_BAND_HZ = (1e3, 1e12)


def cell_jitter(simulator, vctrl):
    """Time jitter of each line cell and of each tap buffer's input stage, in ps: output noise at the
    switching point over the noise band, divided by the slew rate of the same node's edge at lock.
    An estimate, since ngspice has no periodic noise analysis."""
    deck = simulator.deck("cell_noise", (BENCHES / "cell_noise.sp").read_text(), {"vctrl": f"{vctrl:.6f}"},
                          ["input_buffer.sp", "vernier_stage_odd.sp", "vernier_stage_even.sp"])
    log = simulator.run(deck)
    outputs = linearity.records(log, [f"output_{kind}_v" for kind in NOISE_KINDS])
    half = simulator.supply / 2
    for kind in NOISE_KINDS:
        if abs(outputs[f"output_{kind}_v"] - half) > 0.01:
            raise ValueError(f"cell_noise: the held {kind} output rests at {outputs[f'output_{kind}_v']:.3f} V")
    edges = read_columns(simulator.workdir / "edges.txt")
    nodes = {"s_odd": ("s3", False), "f_odd": ("f3", False), "s_even": ("s4", True), "f_even": ("f4", True),
             "tap_odd": ("tap_s", True), "tap_even": ("mid", False)}
    jitter = {}
    for kind in NOISE_KINDS:
        spectrum = read_columns(simulator.workdir / f"noise_{kind}.txt")
        frequency = spectrum["frequency"]
        band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
        noise = linearity.noise_rms(frequency[band], spectrum["onoise_spectrum"][band] ** 2)
        node, rising = nodes[kind]
        slew = linearity.slew_rate(edges["time"], edges[node], half, 0.1 * simulator.supply, rising)
        jitter[kind] = linearity.time_jitter_ps(noise, slew)
    return jitter


# linearity

HITS_PER_CODE = 2000
DENSITY_SEED = 5
LOCK_STEP_PS = 0.3
ARRAY_RUNS = 3
MAX_STEP_V = 0.1


def locked_array(simulator, name, vctrl, slope, seed=None, extracted=False, probe=False, sensitivity=None):
    """Line arrivals with the replica at exactly one period: runs at VCTRL and at secant steps from it,
    interpolated between the two nearest one period. The nearer must be within the lock window.
    With probe, the first run only reads the replica, for a core whose lock lies far from VCTRL.
    With a sensitivity of the arrivals to the replica, measured on another array, the first whole run
    within the lock window is moved along it to one period and ends the search."""
    runs = []
    if probe:
        replica, _ = array_run(simulator, f"{name}_probe", vctrl, seed, extracted, probe=True)
        print(f"{name}: probe replica {replica:.2f} ps at {vctrl:.5f} V", file=sys.stderr)
        vctrl += secant_step(name, replica, slope)
    for index in range(ARRAY_RUNS):
        replica, arrivals = array_run(simulator, f"{name}_{index}", vctrl, seed, extracted)
        print(f"{name}: replica {replica:.2f} ps at {vctrl:.5f} V", file=sys.stderr)
        runs.append((vctrl, replica, arrivals))
        error = replica - linearity.PERIOD_PS
        if abs(error) < LOCK_STEP_PS and index == 0:
            break
        if sensitivity is not None and abs(error) < linearity.LOCK_WINDOW_PS:
            return linearity.corrected_to_one_period(replica, arrivals, sensitivity), replica, runs
        if index > 0 and min(abs(run[1] - linearity.PERIOD_PS) for run in runs) < linearity.LOCK_WINDOW_PS:
            break
        if index > 0:
            (v_a, r_a, _), (v_b, r_b, _) = runs[-2:]
            if r_b != r_a and v_b != v_a:
                slope = (r_b - r_a) / (v_b - v_a)
        vctrl += secant_step(name, replica, slope)
    arrivals = linearity.at_one_period([(run[1], run[2]) for run in runs])
    nearest = min(runs, key=lambda run: abs(run[1] - linearity.PERIOD_PS))
    return arrivals, nearest[1], runs


def secant_step(name, replica, slope):
    step = -(replica - linearity.PERIOD_PS) / slope
    if slope >= 0 or abs(step) > MAX_STEP_V:
        raise ValueError(f"{name}: the replica at {replica:.1f} ps asks for a VCTRL step of {step * 1e3:.1f} mV")
    return step


def by_stage(odd, even):
    """Values of the odd and even stages in stage order, stage 1 being odd."""
    merged = np.empty(len(odd) + len(even))
    merged[0::2] = odd
    merged[1::2] = even
    return merged


def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def measure(simulator):
    figures = {}
    typical = simulator.corner == "typical"
    if typical and not EXTRACTED_ARRAY.exists():
        raise FileNotFoundError(f"{EXTRACTED_ARRAY} is missing; make extracted builds it")

    # bias at lock
    vctrl, slope, edges = replica_search(simulator)
    figures["vctrl_v"] = vctrl
    figures["search_second_edge_ps"] = edges["second_edge_ps"]
    figures["search_third_edge_ps"] = edges["third_edge_ps"]

    # jitter
    jitter = cell_jitter(simulator, vctrl)
    for kind, value in jitter.items():
        figures[f"jitter_{kind}_ps"] = value
    arbiter_odd = np.sqrt(2) * jitter["tap_odd"]
    arbiter_even = np.sqrt(2) * jitter["tap_even"]
    cell_rms = np.sqrt(np.mean([jitter[kind] ** 2 for kind in ("s_odd", "f_odd", "s_even", "f_even")]))
    full_scale_jitter = model.full_scale_jitter_ps(jitter["s_odd"], jitter["s_even"], jitter["f_odd"],
                                                   jitter["f_even"], arbiter_even)

    # stage LSBs and arbiter offsets, one mismatch sample each
    offset_odd, offset_even = arbiter_offsets(simulator, vctrl, ARBITER_SEED)
    arrivals, replica, runs = locked_array(simulator, "array_mismatch", vctrl, slope, ARRAY_SEED)
    mismatch_runs = [(run[1], run[2]) for run in runs]
    lsb = linearity.stage_lsbs(arrivals[: model.STAGES], arrivals[model.STAGES:])
    offsets = by_stage(offset_odd, offset_even)
    levels = model.thresholds(lsb, offsets)
    figures["replica_delay_ps"] = replica
    figures["array_runs"] = len(runs)
    figures["lsb_odd_mean_ps"] = lsb[0::2].mean()
    figures["lsb_odd_sigma_ps"] = lsb[0::2].std(ddof=1)
    figures["lsb_even_mean_ps"] = lsb[1::2].mean()
    figures["lsb_even_sigma_ps"] = lsb[1::2].std(ddof=1)
    figures["offset_odd_mean_ps"] = offset_odd.mean()
    figures["offset_odd_sigma_ps"] = offset_odd.std(ddof=1)
    figures["offset_even_mean_ps"] = offset_even.mean()
    figures["offset_even_sigma_ps"] = offset_even.std(ddof=1)
    figures["full_scale_ps"] = lsb.sum()
    figures["step_sigma_lsb"] = np.diff(levels).std(ddof=1) / model.LSB_PS

    # code density
    hits = model.code_density(levels, cell_rms, (arbiter_odd + arbiter_even) / 2, HITS_PER_CODE, DENSITY_SEED)
    dnl = model.dnl(hits)
    inl = model.inl(hits)
    figures["dnl_lsb"] = model.worst(dnl)
    figures["inl_lsb"] = model.worst(inl)
    figures["jitter_lsb"] = full_scale_jitter / model.LSB_PS
    figures["least_code_hits"] = int(hits[1: model.STAGES].min())
    write_csv(simulator.workdir / "code_density.csv", ["code", "hits"], enumerate(hits.tolist()))
    write_csv(simulator.workdir / "thresholds.csv", ["stage", "threshold_ps", "lsb_ps", "offset_ps", "inl_lsb"],
              zip(range(1, model.STAGES + 1), levels.tolist(), lsb.tolist(), offsets.tolist(), inl.tolist()))

    # mean transfer against the extracted core
    # the model's mean transfer takes its LSBs from a run without mismatch, because the one mismatch
    # sample carries its bias copy error in all 32 stages alike, a gain error of several percent
    # that is no part of the mean; both transfers take the parity means of the arbiter offsets
    if typical:
        nominal, _, _ = locked_array(simulator, "array_nominal", vctrl, slope)
        nominal_lsb = linearity.stage_lsbs(nominal[: model.STAGES], nominal[model.STAGES:])
        mean_levels = model.parity_levels(nominal_lsb[0::2].mean(), nominal_lsb[1::2].mean(),
                                          offset_odd.mean(), offset_even.mean())
        # the drawn replica runs about 80 ps slow at the schematic lock, so a probe reads it first, and
        # the one whole run near lock moves to one period along the mismatch array's sensitivity
        try:
            sensitivity = linearity.sensitivity(mismatch_runs)
        except ValueError as error:
            print(f"array_extracted: no sensitivity, {error}; interpolating between whole runs", file=sys.stderr)
            sensitivity = None
        drawn, drawn_replica, drawn_runs = locked_array(simulator, "array_extracted", vctrl, slope, extracted=True,
                                                        probe=True, sensitivity=sensitivity)
        drawn_levels = linearity.stage_lsbs(drawn[: model.STAGES], drawn[model.STAGES:]).cumsum()
        drawn_levels += by_stage(np.full(16, offset_odd.mean()), np.full(16, offset_even.mean()))
        figures["transfer_error_lsb"] = model.transfer_error_lsb(mean_levels, drawn_levels)
        figures["nominal_full_scale_ps"] = nominal_lsb.sum()
        figures["extracted_full_scale_ps"] = drawn[model.STAGES - 1] - drawn[-1]
        figures["extracted_replica_delay_ps"] = drawn_replica
        figures["extracted_runs"] = len(drawn_runs)
        write_csv(simulator.workdir / "transfer.csv", ["stage", "model_ps", "extracted_ps"],
                  zip(range(1, model.STAGES + 1), mean_levels.tolist(), drawn_levels.tolist()))
    return figures


def main():
    try:
        simulator = Simulator(os.environ)
        figures = measure(simulator)
    except (SimulationError, ValueError, FileNotFoundError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for kind, seconds in simulator.cpu_s.items():
        figures[f"cpu_{kind}_s"] = seconds
    figures["cpu_s"] = children_cpu_s()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("note: jitter_lsb is an estimate from .noise of single stages held at their switching points,"
          " because ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
