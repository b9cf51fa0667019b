import argparse
from pathlib import Path

# line nodes of each tile: the net that leaves it and the net that enters the next one
NODES = {
    "stage_pair_odd": {"slow": ["s_out", "s_in"], "fast": ["f_out", "f_in"]},
    "stage_pair_even": {"slow": ["s_out", "s_in"], "fast": ["f_out", "f_in"]},
    "replica_stage_odd": {"replica": ["out", "in"]},
    "replica_stage_even": {"replica": ["out", "in"]},
    "arbiter_odd": {"s": ["s"], "f": ["f"], "q_s": ["q_s"], "q_f": ["q_f"]},
    "arbiter_even": {"s": ["s"], "f": ["f"], "q_s": ["q_s"], "q_f": ["q_f"]},
}


def capacitors(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) >= 4:
            yield words[1], words[2], float(words[3])


def node_wire(path, nets):
    return sum(value for first, second, value in capacitors(path) if first in nets or second in nets)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args()
    for cell, nodes in NODES.items():
        path = Path(args.extracted) / f"{cell}.spice"
        if not path.exists():
            continue
        figures = ", ".join(f"{name} {node_wire(path, nets) * 1e15:.1f}" for name, nets in nodes.items())
        print(f"{cell}: {figures} fF")


if __name__ == "__main__":
    main()
