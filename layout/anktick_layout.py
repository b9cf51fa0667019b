import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

DESIGN = Path(__file__).resolve().parent.parent / "design"

# layer map of the kit (sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
BOUNDARY = (189, 0)

GRID = 0.005

# device geometry
CONT_SIZE = 0.16
CONT_TO_GATE = 0.11
ACTIV_OVER_CONT = 0.07
CONT_PITCH = 0.34
GATE_ENDCAP = 0.18
BAR_GAP = 0.2
BAR_HEIGHT = 0.3
STRIP = 0.21
GATE_STRIP_OFFSET = 0.25
PAD_EXTENT = 0.40
DEVICE_GAP = 0.3

# wiring
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.2
VIA = 0.19
VIA_END = 0.15
M3_WIDTH = 0.2
M3_PITCH = 0.45
SEGMENT_SPACE = 0.25
SEGMENT_MIN = 0.8

# frame
RAIL = 0.7
TIE_LOW = 0.25
TIE_HIGH = 0.55
ROW_START = 1.05
CHANNEL_GAP = 0.55
CHANNEL_SPLIT = 0.1
EDGE_MARGIN = 0.8


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number = float(match.group(1))
    suffix = match.group(2).lower()
    return number * scale.get(suffix[:1], 1.0)


# schematic

@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def read_subcircuits(path, found=None):
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(path.parent / words[1].strip("\"'"), found)
        elif keyword == ".subckt":
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.lines.append(words)
    return found


def flatten(subcircuits, name, prefix="", nets=None):
    cell = subcircuits[name]
    nets = {port: port for port in cell.ports} if nets is None else nets
    devices = []

    def net(local):
        return nets.get(local, prefix + local)

    for words in cell.lines:
        if not words[0].lower().startswith("x"):
            continue
        params = {}
        rest = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                rest.append(word)
        model = rest[-1]
        terminals = rest[:-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = (net(t) for t in terminals)
            devices.append(Device(
                prefix + words[0], "n" if model.endswith("nmos") else "p",
                drain, gate, source, bulk,
                round(parse_value(params["w"]) * 1e6, 4),
                round(parse_value(params["l"]) * 1e6, 4),
                int(params.get("ng", "1"))))
        elif model in subcircuits:
            child = subcircuits[model]
            mapping = {port: net(t) for port, t in zip(child.ports, terminals)}
            devices += flatten(subcircuits, model, prefix + words[0] + ".", mapping)
    return devices


# device footprint and terminals

@dataclass
class Placed:
    device: Device
    x: float
    gate_left: bool

    @property
    def pitch(self):
        return snap(self.device.length + 2 * CONT_TO_GATE + CONT_SIZE)

    @property
    def activ_width(self):
        return snap(self.device.fingers * self.pitch + 2 * ACTIV_OVER_CONT + CONT_SIZE)

    @property
    def width(self):
        return snap(self.activ_width + PAD_EXTENT)

    @property
    def activ_left(self):
        return snap(self.x + (PAD_EXTENT if self.gate_left else 0))

    def columns(self):
        first = self.activ_left + ACTIV_OVER_CONT + CONT_SIZE / 2
        fingers = self.device.fingers
        for index in range(fingers + 1):
            outer = index if self.gate_left else fingers - index
            net = self.device.source if outer % 2 == 0 else self.device.drain
            yield snap(first + index * self.pitch), net

    def gates(self):
        first = self.activ_left + ACTIV_OVER_CONT + CONT_SIZE + CONT_TO_GATE
        for index in range(self.device.fingers):
            yield snap(first + index * self.pitch)

    def gate_contact(self):
        if self.gate_left:
            return snap(self.activ_left - GATE_STRIP_OFFSET)
        return snap(self.activ_left + self.activ_width + GATE_STRIP_OFFSET)


# leaf plan

@dataclass
class Row:
    kind: str
    placed: list = field(default_factory=list)


@dataclass
class Leaf:
    name: str
    ports: list
    rows: dict
    width: float
    fixed: dict
    edges: dict
    exits: dict
    exit_edges: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    vertical: list = field(default_factory=list)
    ties: set = field(default_factory=set)
    axis: float = None
    partners: dict = field(default_factory=dict)
    start_side: set = field(default_factory=set)
    lifted: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)
    upper: dict = field(default_factory=dict)
    upper_exits: set = field(default_factory=set)
    exit_x: dict = field(default_factory=dict)
    strap: float = None
    taps: set = field(default_factory=set)
    ground_riser: float = None


def rail(kind):
    return "vss" if kind == "n" else "vdd"


def place_groups(devices, groups):
    by_name = {d.name: d for d in devices}
    rows = {"n": Row("n"), "p": Row("p")}
    x = EDGE_MARGIN
    for group in groups:
        widths = []
        for kind in "np":
            cursor = x
            for name in group.get(kind, []):
                placed = Placed(by_name.pop(name), cursor, True)
                rows[kind].placed.append(placed)
                cursor = snap(cursor + placed.width + DEVICE_GAP)
            widths.append(cursor - x)
        x = snap(x + max(widths))
    if by_name:
        raise ValueError(f"devices left unplaced: {sorted(by_name)}")
    return rows, snap(x - DEVICE_GAP + EDGE_MARGIN)


def place_mirrored(devices, pairs, axis, width):
    by_name = {d.name: d for d in devices}
    rows = {"n": Row("n"), "p": Row("p")}
    for kind in "np":
        inner = DEVICE_GAP / 2
        for left_name, right_name in pairs[kind]:
            span = Placed(by_name[left_name or right_name], 0, True).width
            if left_name:
                rows[kind].placed.append(Placed(by_name.pop(left_name), snap(axis - inner - span), True))
            if right_name:
                rows[kind].placed.append(Placed(by_name.pop(right_name), snap(axis + inner), False))
            inner = snap(inner + span + DEVICE_GAP)
        if axis - inner < EDGE_MARGIN - DEVICE_GAP or axis + inner > width - EDGE_MARGIN + DEVICE_GAP:
            raise ValueError(f"{kind} row does not fit in {width} um")
    if by_name:
        raise ValueError(f"devices left unplaced: {sorted(by_name)}")
    return rows


def connections(leaf):
    """Points where each net meets each channel: (net, channel) -> list of x."""
    points = {}
    for kind, row in leaf.rows.items():
        for placed in row.placed:
            device = placed.device
            expected = rail(kind)
            if device.bulk != expected:
                raise ValueError(f"{device.name}: bulk {device.bulk}, drawn on {expected}")
            # one strip of each device ties the supply track, to keep strips from crossing the line
            shielded = expected in leaf.fixed.get(kind, {})
            for x, net in placed.columns():
                if net != expected:
                    points.setdefault((net, kind), []).append(x)
                elif shielded:
                    points.setdefault((net, kind), []).append(x)
                    leaf.ties.add((kind, x))
                    shielded = False
            if device.gate != expected:
                points.setdefault((device.gate, kind), []).append(placed.gate_contact())
    return points


def free_x(preferred, taken, low, high, axis=None, partner=None):
    """A free column near the preferred one; with an axis, its mirror image must stay free too."""
    def free(x):
        return low <= x <= high and all(abs(x - other) >= M3_PITCH for other in taken)

    if axis is not None and partner is not None and free(snap(2 * axis - partner)):
        return snap(2 * axis - partner)
    candidates = sorted({snap(preferred + step * M3_PITCH * sign)
                         for step in range(0, 200) for sign in (1, -1)},
                        key=lambda x: abs(x - preferred))
    for x in candidates:
        mirror = snap(2 * axis - x) if axis is not None else None
        if free(x) and (mirror is None or (free(mirror) and abs(mirror - x) >= M3_PITCH)):
            return x
    raise ValueError("no free column for a vertical wire")


def route(leaf):
    points = connections(leaf)
    nets = sorted({net for net, _ in points} | set(leaf.exits))

    # vertical wires between channels and out of the tile
    taken = [x for x in leaf.exits.values() if x is not None]
    if leaf.ground_riser is not None:
        taken.append(leaf.ground_riser)
    crossings = {}
    placed = {}
    for net in nets:
        channels = [kind for kind in "np" if (net, kind) in points]
        if not channels:
            raise ValueError(f"{net} leaves the tile but meets no device")
        edge = leaf.exit_edges.get(net)
        exit_x = leaf.exits.get(net)
        spots = sorted(set(points.get((net, "n"), []) + points.get((net, "p"), [])))
        joined = len(channels) == 2 and (exit_x in spots or (edge is not None and exit_x is None))
        if len(channels) == 2:
            x = exit_x if joined else None
            if x is None:
                x = free_x(spots[0], taken, EDGE_MARGIN, leaf.width - EDGE_MARGIN, leaf.axis,
                           placed.get(leaf.partners.get(net)))
                taken.append(x)
            placed[net] = x
            leaf.vertical.append((net, x, channels, edge if joined else None))
            if joined:
                leaf.exit_x[net] = x
            for kind in channels:
                crossings.setdefault((net, kind), []).append(x)
        if edge and not joined:
            fixed = [kind for kind in channels if net in leaf.fixed.get(kind, {})]
            near = [kind for kind in ("p" if edge == "top" else "n",) if kind in channels]
            kind = (fixed or near or channels)[0]
            if exit_x is None:
                exit_x = free_x(min(points[(net, kind)]), taken, EDGE_MARGIN, leaf.width - EDGE_MARGIN)
                taken.append(exit_x)
            leaf.vertical.append((net, exit_x, [kind], edge))
            leaf.exit_x[net] = exit_x
            if leaf.lifted.get(net) == kind:
                leaf.upper_exits.add((net, exit_x))
            else:
                crossings.setdefault((net, kind), []).append(exit_x)

    # each line net rises to Metal4 on the vertical wire that joins its two channels
    for net, kind in leaf.lifted.items():
        joins = [x for other, x, channels, _edge in leaf.vertical if other == net and len(channels) == 2]
        if not joins:
            raise ValueError(f"{leaf.name}: {net} has no vertical wire to rise on")
        leaf.risers[net] = (kind, joins[0])

    # tracks
    for kind in "np":
        occupied = {}
        segments = []
        for (net, channel), xs in points.items():
            if channel != kind:
                continue
            ends = xs + crossings.get((net, kind), [])
            low = snap(min(ends) - VIA_END)
            high = snap(max(ends) + VIA_END)
            edge = leaf.edges.get(net) if net in leaf.fixed.get(kind, {}) else None
            lifted = leaf.edges.get(net) if leaf.lifted.get(net) == kind else None
            if lifted:
                edge = None
            if edge in ("left", "both"):
                low = 0.0
            if edge in ("right", "both"):
                high = leaf.width
            # a short line stub grows towards the edge where its run leaves
            if high - low < SEGMENT_MIN and lifted == "left":
                low = snap(high - SEGMENT_MIN)
            elif high - low < SEGMENT_MIN and lifted == "right":
                high = snap(low + SEGMENT_MIN)
            elif high - low < SEGMENT_MIN:
                middle = (high + low) / 2
                low, high = snap(middle - SEGMENT_MIN / 2), snap(middle + SEGMENT_MIN / 2)
            segments.append((net, low, high, xs))
        # fixed tracks first, then the nets across the axis; of a mirror pair, the start half
        # takes the inner track in the n channel and the outer one in the p channel
        lows = {net: low for net, low, _high, _xs in segments}
        axis = leaf.axis if leaf.axis is not None else -1.0
        segments.sort(key=lambda s: (s[0] not in leaf.fixed.get(kind, {}), not s[1] < axis < s[2],
                                     min(s[1], lows.get(leaf.partners.get(s[0]), s[1])),
                                     (s[0] in leaf.start_side) != (kind == "n"), s[0]))
        crossing = set()
        for net, low, high, xs in segments:
            fixed = leaf.fixed.get(kind, {}).get(net)
            choices = [fixed] if fixed is not None else range(100)
            mate = leaf.tracks.get((leaf.partners.get(net), kind))
            across = low < axis < high
            for track in choices:
                spans = occupied.setdefault(track, [])
                reserved = track in leaf.fixed.get(kind, {}).values() and fixed is None
                # the track beyond the nets that cross the axis stays empty, so that the outer one of
                # a mirror pair gets no neighbour that the inner one lacks
                if crossing and not across and track == max(crossing) + 1:
                    reserved = True
                # the mirror net keeps a track between, since the two halves switch against each other
                if mate and abs(mate[0] - track) == 1 and low < mate[2] and mate[1] < high:
                    reserved = True
                clash = any(low < other_high + SEGMENT_SPACE and other_low < high + SEGMENT_SPACE
                            for other_low, other_high in spans)
                if not clash and not reserved:
                    spans.append((low, high))
                    leaf.tracks[(net, kind)] = (track, low, high, sorted(set(xs)))
                    if across and leaf.axis is not None:
                        crossing.add(track)
                    break
            else:
                raise ValueError(f"{leaf.name}: fixed track of {net} is taken")

    # the line runs on Metal4 from its riser (and its exits) to the tile edge
    for net, (kind, x) in leaf.risers.items():
        ends = [x] + [exit_x for other, exit_x in leaf.upper_exits if other == net]
        low = snap(min(ends) - VIA / 2 - VIA_END)
        high = snap(max(ends) + VIA / 2 + VIA_END)
        edge = leaf.edges.get(net)
        if edge in ("left", "both"):
            low = 0.0
        if edge in ("right", "both"):
            high = leaf.width
        leaf.upper[net] = (kind, low, high)
    return leaf


def track_count(leaf, kind):
    used = [track for (net, channel), (track, *_rest) in leaf.tracks.items() if channel == kind]
    reserved = list(leaf.fixed.get(kind, {}).values())
    return max(used + reserved) + 1


# drawing

@dataclass
class Frame:
    n_height: float
    p_height: float
    n_tracks: int
    p_tracks: int

    @property
    def n_top(self):
        return snap(ROW_START + self.n_height)

    @property
    def n_channel(self):
        return snap(self.n_top + CHANNEL_GAP)

    @property
    def p_channel(self):
        # strips from the two rows end face to face between the channels
        return snap(self.n_channel + TRACK_PITCH * (self.n_tracks + self.p_tracks) + CHANNEL_SPLIT)

    @property
    def p_bottom(self):
        return snap(self.p_channel + CHANNEL_GAP)

    @property
    def height(self):
        return snap(self.p_bottom + self.p_height + ROW_START)

    def track_y(self, kind, track):
        if kind == "n":
            return snap(self.n_channel + TRACK_PITCH / 2 + TRACK_PITCH * track)
        return snap(self.p_channel - TRACK_PITCH / 2 - TRACK_PITCH * track)

    def to_global(self, kind, y):
        return snap(self.n_top + y) if kind == "n" else snap(self.p_bottom - y)

    def to_local(self, kind, y):
        return snap(y - self.n_top) if kind == "n" else snap(self.p_bottom - y)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.square(layer, x, y, 0.1)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def draw_device(canvas, frame, kind, placed, targets):
    device = placed.device
    height = device.finger_width

    def box(layer, x0, y0, x1, y1):
        canvas.box(layer, x0, frame.to_global(kind, y0), x1, frame.to_global(kind, y1))

    left = placed.activ_left
    box(ACTIV, left, -height, left + placed.activ_width, 0)

    # fingers and gate bar
    gates = list(placed.gates())
    for x in gates:
        box(GATPOLY, x, -height - GATE_ENDCAP, x + device.length, BAR_GAP)
    contact = placed.gate_contact()
    bar_low = min(gates[0], contact - 0.15)
    bar_high = max(gates[-1] + device.length, contact + 0.15)
    box(GATPOLY, bar_low, BAR_GAP, bar_high, BAR_GAP + BAR_HEIGHT)
    middle = BAR_GAP + BAR_HEIGHT / 2
    box(CONT, contact - CONT_SIZE / 2, middle - CONT_SIZE / 2, contact + CONT_SIZE / 2, middle + CONT_SIZE / 2)
    strip_low = middle - CONT_SIZE / 2 - 0.05
    strip_high = middle + CONT_SIZE / 2 + 0.05
    ends = targets(device.gate, contact, gate=True)
    box(METAL1, contact - STRIP / 2, min(strip_low, *ends), contact + STRIP / 2, max(strip_high, *ends))

    # source and drain columns
    count = max(1, int((height - 2 * ACTIV_OVER_CONT - CONT_SIZE) // CONT_PITCH) + 1)
    span = (count - 1) * CONT_PITCH
    first = -height / 2 - span / 2
    for x, net in placed.columns():
        for index in range(count):
            y = first + index * CONT_PITCH
            box(CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)
        low = first - CONT_SIZE / 2 - 0.05
        high = first + span + CONT_SIZE / 2 + 0.05
        ends = targets(net, x)
        box(METAL1, x - STRIP / 2, min(low, *ends), x + STRIP / 2, max(high, *ends))


def draw_leaf(leaf, frame):
    cell = gdstk.Cell(leaf.name)
    canvas = Canvas(cell)
    width = leaf.width
    height = frame.height
    canvas.box(BOUNDARY, 0, 0, width, height)

    # rails and ties
    canvas.box(METAL1, 0, 0, width, RAIL)
    canvas.box(ACTIV, 0.15, TIE_LOW, width - 0.15, TIE_HIGH)
    canvas.box(PSD, 0, TIE_LOW - 0.03, width, TIE_HIGH + 0.03)
    canvas.box(METAL1, 0, height - RAIL, width, height)
    canvas.box(ACTIV, 0.3, height - TIE_HIGH, width - 0.3, height - TIE_LOW)
    canvas.box(NWELL, 0, frame.p_bottom - 0.6, width, height)
    canvas.box(PSD, 0, frame.p_bottom - BAR_GAP - BAR_HEIGHT - 0.05, width, height - TIE_HIGH - 0.03)
    middle = (TIE_LOW + TIE_HIGH) / 2
    for y, start, stop in ((middle, 0.3, width - 0.3), (height - middle, 0.5, width - 0.5)):
        count = int((stop - start) // 0.6) + 1
        offset = start + (stop - start - (count - 1) * 0.6) / 2
        for index in range(count):
            canvas.square(CONT, offset + index * 0.6, y, CONT_SIZE)

    # the VDD strap on Metal5 runs to the VSS edge, where the mirrored row below has its own
    if leaf.strap is not None:
        y = height - RAIL / 2
        for layer in (METAL2, METAL3, METAL4):
            canvas.square(layer, leaf.strap, y, 0.5)
        for via in (VIA1, VIA2, VIA3, VIA4):
            canvas.square(via, leaf.strap, y, VIA)
        canvas.box(METAL5, leaf.strap - 0.5, 0, leaf.strap + 0.5, height)

    # a leaf without a VSS track takes VSS from the row that it faces, because its rail
    # would otherwise reach VSS only through the substrate ties
    if leaf.ground_riser is not None:
        x = leaf.ground_riser
        y = RAIL / 2
        canvas.square(METAL2, x, y, 0.5)
        for via in (VIA1, VIA2):
            canvas.square(via, x, y, VIA)
        canvas.box(METAL3, x - M3_WIDTH / 2, y - VIA / 2 - 0.05, x + M3_WIDTH / 2, height)

    # devices
    for kind, row in leaf.rows.items():
        def targets(net, x, gate=False, kind=kind):
            ends = []
            if net == rail(kind):
                edge = RAIL / 2 if kind == "n" else height - RAIL / 2
                ends.append(frame.to_local(kind, edge))
            if (net, kind) in leaf.tracks and (not ends or (kind, x) in leaf.ties and not gate):
                track = leaf.tracks[(net, kind)][0]
                ends.append(frame.to_local(kind, frame.track_y(kind, track)) + VIA / 2 + 0.05)
            return ends
        for placed in row.placed:
            draw_device(canvas, frame, kind, placed, targets)

    # tracks and vias
    for (net, kind), (track, low, high, xs) in leaf.tracks.items():
        y = frame.track_y(kind, track)
        canvas.box(METAL2, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        for x in xs:
            canvas.square(VIA1, x, y, VIA)

    # line runs on Metal4
    for net, (kind, low, high) in leaf.upper.items():
        y = frame.track_y(kind, leaf.tracks[(net, kind)][0])
        canvas.box(METAL4, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        canvas.square(VIA3, leaf.risers[net][1], y, VIA)

    # vertical wires
    # a line tap leaves on Metal5, which couples far less to the strips of the row that it crosses
    for net, x, channels, edge in leaf.vertical:
        ys = [frame.track_y(kind, leaf.tracks[(net, kind)][0]) for kind in channels]
        upper = (net, x) in leaf.upper_exits
        for y in ys:
            canvas.square(VIA4 if upper else VIA2, x, y, VIA)
        low = min(ys) - VIA / 2 - 0.05
        high = max(ys) + VIA / 2 + 0.05
        tapped = edge is not None and net in leaf.taps
        if tapped and not upper:
            end = max(ys) if edge == "top" else min(ys)
            canvas.square(VIA3, x, end, VIA)
            canvas.box(METAL4, x - M3_WIDTH / 2, end - SEGMENT_MIN / 2, x + M3_WIDTH / 2, end + SEGMENT_MIN / 2)
            canvas.square(VIA4, x, end, VIA)
        if tapped:
            top = height if edge == "top" else max(ys) + VIA / 2 + 0.05
            bottom = 0 if edge == "bottom" else min(ys) - VIA / 2 - 0.05
            canvas.box(METAL5, x - M3_WIDTH / 2, bottom, x + M3_WIDTH / 2, top)
        if upper:
            continue
        if edge == "top" and not tapped:
            high = height
        if edge == "bottom" and not tapped:
            low = 0
        if high - low < SEGMENT_MIN:
            high = low + SEGMENT_MIN
        canvas.box(METAL3, x - M3_WIDTH / 2, low, x + M3_WIDTH / 2, high)

    # ports
    for port in leaf.ports:
        if port in ("vdd", "vss"):
            y = RAIL / 2 if port == "vss" else height - RAIL / 2
            canvas.label(METAL1_PIN, port, width / 2, y)
            continue
        kind = "n" if (port, "n") in leaf.tracks else "p"
        track, low, high, xs = leaf.tracks[(port, kind)]
        layer = METAL2_PIN
        if port in leaf.upper:
            kind, low, high = leaf.upper[port]
            track = leaf.tracks[(port, kind)][0]
            layer = METAL4_PIN
        edge = leaf.edges.get(port)
        x = {"left": low + 0.3, "right": high - 0.3}.get(edge, (low + high) / 2)
        canvas.label(layer, port, x, frame.track_y(kind, track))
    return cell


# leaves

# fixed tracks of the line tiles, counted from each row
# the two lines lie in different channels, each with an empty track and then a supply track
# beside it, because a supply track at minimum space added a third to a line node's wire
# capacitance and a local net there coupled the slow and fast lines
SPACER = "(spacer)"
LINE_TRACKS = {"n": {"line": 0, SPACER: 1, "vss": 2, "bias_s": 3, "bias_f": 4},
               "p": {"line": 0, SPACER: 1, "vdd": 2, "bias_s": 3, "bias_f": 4}}


def line_tracks(n_names, p_names):
    fixed = {}
    for kind, names in (("n", n_names), ("p", p_names)):
        fixed[kind] = {}
        for role, track in LINE_TRACKS[kind].items():
            for net in names.get(role, [role] if role in ("vss", "vdd", SPACER) else []):
                fixed[kind][net] = track
    return fixed


def grouped(devices, prefixes):
    order = {"switch": 0, "xload.": 1, "drain": 1}
    group = {"n": [], "p": []}
    for device in devices:
        if any(device.name.startswith(prefix) for prefix in prefixes):
            group[device.kind].append(device.name)
    for kind in "np":
        group[kind].sort(key=lambda n: (min([r for word, r in order.items() if word in n] + [2]), n))
    return group


# the start tile and the clock buffer begin both rows, and their straps meet where the VSS rails do
STRAP = 0.8


def stage_pair(design, parity, reach, role="line"):
    name = f"stage_pair_{parity}"
    subcircuits = read_subcircuits(design / f"{name}.sp")
    nets = {port: port for port in subcircuits[name].ports}
    if role == "start":
        nets.update({"s_in": "vss", "f_in": "vss", "s_out": "s_start_dummy", "f_out": "f_start_dummy"})
    devices = flatten(subcircuits, name, nets=nets)
    groups = [grouped(devices, ["xslow.", "xload."]), grouped(devices, ["xfast."])]

    # the start tile carries the START and STOP buffers ahead of its dummy pair
    if role == "start":
        buffers = read_subcircuits(design / "input_buffer.sp")
        for prefix, source, line in (("xin_start.", "start", "s0"), ("xin_stop.", "stop", "f0")):
            mapping = {"in": source, "out": line, "vdd": "vdd", "vss": "vss"}
            devices += flatten(buffers, "input_buffer", prefix, mapping)
        groups.insert(0, grouped(devices, ["xin_"]))
    rows, width = place_groups(devices, groups)

    # line taps for the arbiter, symmetric about the tile centre and over its input gates
    fast_switch = next(p for p in rows["n"].placed if p.device.name == "xfast.xmn_switch")
    drain = min(x for x, net in fast_switch.columns() if net == nets["f_out"])
    centre = snap(width / 2)
    offset = snap(max(reach, drain - centre))
    # VSS rises to the arbiter above, whose rail has no other way to it
    exits = {"s_out": snap(centre - offset), "f_out": snap(centre + offset), "vss": None}
    exit_edges = {"s_out": "top", "f_out": "top", "vss": "top"}
    edges = {net: "both" for net in ("vbn_s", "vbn_f", "vbp_s", "vbp_f", "vdd", "vss")}
    lines = {"n": ["s_in", "s_out"], "p": ["f_in", "f_out"]}
    lifted = {"s_in": "n", "s_out": "n", "f_in": "p", "f_out": "p"}
    edges.update({"s_in": "left", "f_in": "left", "s_out": "right", "f_out": "right"})
    ports = subcircuits[name].ports
    if role == "start":
        name = "start_tile"
        ports = ["start", "stop", "s0", "f0", "vbn_s", "vbp_s", "vbn_f", "vbp_f", "vdd", "vss"]
        lines = {"n": ["s0", "s_start_dummy"], "p": ["f0", "f_start_dummy"]}
        lifted = {"s0": "n", "f0": "p"}
        edges.update({"s0": "right", "f0": "right"})
        exits, exit_edges = {}, {}
    if role == "end":
        # node 32 rises from the inputs to the end detect above, and the dummy's outputs stay inside
        name = f"end_pair_{parity}"
        ports = ["s_in", "f_in", "vbn_s", "vbp_s", "vbn_f", "vbp_f", "vdd", "vss"]
        lifted = {"s_in": "n", "f_in": "p"}
        edges = {net: edge for net, edge in edges.items() if net not in ("s_out", "f_out")}
        exits = {net: None for net in ("s_in", "f_in", "vbn_s", "vbp_s", "vss")}
        exit_edges = {net: "top" for net in exits}

    fixed = line_tracks({"line": lines["n"], "bias_s": ["vbn_s"], "bias_f": ["vbn_f"]},
                        {"line": lines["p"], "bias_s": ["vbp_s"], "bias_f": ["vbp_f"]})
    leaf = Leaf(name, ports, rows, width, fixed, edges, exits, exit_edges)
    leaf.lifted = lifted
    leaf.taps = {"s_out", "f_out"} & set(exits)
    leaf.strap = STRAP if role == "start" else None
    return leaf


def replica_stage(design, parity, pair):
    name = f"replica_stage_{parity}"
    subcircuits = read_subcircuits(design / f"{name}.sp")
    devices = flatten(subcircuits, name)
    # the dummy tap sits past the cell, so that its Metal2 stands in for the slow node's wire inside the arbiter
    groups = [grouped(devices, ["xcell.", "xload."]), grouped(devices, ["xtap."])]
    rows, width = place_groups(devices, groups)

    # as wide as the line tile, and with a stub where the slow line rises to its arbiter, so that a
    # replica node carries the same wire as a slow line node
    width = max(width, pair.width)
    fixed = line_tracks({"line": ["in", "out"], "bias_s": ["vbn"]}, {"bias_s": ["vbp"]})
    edges = {"in": "left", "out": "right", "vbn": "both", "vbp": "both", "vdd": "both", "vss": "both"}
    leaf = Leaf(name, subcircuits[name].ports, rows, width, fixed, edges,
                {"out": pair.exits["s_out"]}, {"out": "top"})
    leaf.lifted = {"in": "n", "out": "n"}
    leaf.taps = {"out"}
    return leaf


def clock_buffer(design):
    subcircuits = read_subcircuits(design / "input_buffer.sp")
    mapping = {"in": "clk", "out": "clk_buffered", "vdd": "vdd", "vss": "vss"}
    devices = flatten(subcircuits, "input_buffer", "xin_clk.", mapping)
    rows, width = place_groups(devices, [grouped(devices, ["xin_clk."])])
    fixed = line_tracks({"line": ["clk_buffered"]}, {})
    edges = {"clk_buffered": "right", "vdd": "both", "vss": "both"}
    leaf = Leaf("clock_buffer", ["clk", "clk_buffered", "vdd", "vss"], rows, width, fixed, edges, {})
    leaf.lifted = {"clk_buffered": "n"}
    leaf.strap = STRAP
    return leaf


def end_detect(design, pair):
    name = "end_detect"
    subcircuits = read_subcircuits(design / f"{name}.sp")
    devices = flatten(subcircuits, name)
    prefixes = [["xtap_s.", "xtap_f."], ["xmn_and", "xmp_and", "xmn_both", "xmp_both"],
                ["xwait1.", "xslow_load1.", "xload1."], ["xwait2.", "xslow_load2.", "xload2."], ["xm"]]
    groups = []
    left = list(devices)
    for group_prefixes in prefixes:
        members = [d for d in left if any(d.name.startswith(prefix) for prefix in group_prefixes)]
        left = [d for d in left if d not in members]
        groups.append(grouped(members, group_prefixes))
    rows, width = place_groups(devices, groups)

    # node 32 comes down from the end pair below, at the columns where it leaves that pair
    fixed = line_tracks({"line": ["s32"], "bias_s": ["vbn_s"]}, {"line": ["f32"], "bias_s": ["vbp_s"]})
    edges = {"vbn_s": "both", "vbp_s": "both", "vdd": "both", "vss": "both"}
    exits = {"s32": pair.exit_x["s_in"], "f32": pair.exit_x["f_in"],
             "vbn_s": pair.exit_x["vbn_s"], "vbp_s": pair.exit_x["vbp_s"], "vss": pair.exit_x["vss"]}
    return Leaf(name, subcircuits[name].ports, rows, width, fixed, edges, exits, {net: "top" for net in exits})


def partner(device_name):
    return re.sub(r"_s(?=\d|\.|$)", "_f", device_name)


def arbiter_devices(design, parity):
    name = f"arbiter_{parity}"
    subcircuits = read_subcircuits(design / f"{name}.sp")
    devices = flatten(subcircuits, name)
    names = {d.name for d in devices}

    # from the axis outwards, the start half mirrored onto the stop half, with the mutex and
    # its filters innermost to keep the two mutex nodes short
    rank = {"cross": 0, "filter": 1, "req": 2, "tap": 3}
    pairs = {}
    for kind in "np":
        start = [d.name for d in devices if d.kind == kind and partner(d.name) in names - {d.name}]
        start.sort(key=lambda n: (min(r for word, r in rank.items() if word in n), n))
        paired = set(start) | {partner(n) for n in start}
        lone = [d.name for d in devices if d.kind == kind and d.name not in paired]
        # a device of one half alone (the grant's dummy load) goes beside the filter that drives it
        pairs[kind] = [(n, partner(n)) for n in start]
        after = max(i for i, (n, _f) in enumerate(pairs[kind]) if "filter" in n) + 1
        pairs[kind][after:after] = [(None, n) for n in lone]
    return subcircuits[name].ports, devices, pairs


def arbiter_reach(design, parity):
    """Distance from the axis to the start input's p gate, where the line tap lands."""
    _ports, devices, pairs = arbiter_devices(design, parity)
    rows = place_mirrored(devices, pairs, 100.0, 200.0)
    gate = next(p for p in rows["p"].placed if p.device.gate == "s")
    return snap(100.0 - gate.gate_contact())


def arbiter(design, parity, pair):
    ports, devices, pairs = arbiter_devices(design, parity)
    axis = snap((pair.exits["s_out"] + pair.exits["f_out"]) / 2)
    rows = place_mirrored(devices, pairs, axis, pair.width)
    exits = {"s": pair.exits["s_out"], "f": pair.exits["f_out"], "t": None}
    leaf = Leaf(f"arbiter_{parity}", ports, rows, pair.width, {}, {}, exits,
                {"s": "top", "f": "top", "t": "bottom"})

    # nets of the two halves, routed as mirror images
    leaf.axis = axis
    leaf.taps = {"s", "f"}
    leaf.ground_riser = pair.exit_x["vss"]
    nets = {n for d in devices for n in (d.drain, d.gate, d.source)}
    mates = {"s": "f", "t": "grant_f"}
    mates.update({net: partner(net) for net in nets if partner(net) != net})
    leaf.partners = {**mates, **{b: a for a, b in mates.items()}}
    leaf.start_side = set(mates)
    return leaf


def build(design=DESIGN):
    pairs = {parity: stage_pair(design, parity, arbiter_reach(design, parity)) for parity in ("odd", "even")}
    start = stage_pair(design, "even", arbiter_reach(design, "even"), "start")
    end = stage_pair(design, "odd", arbiter_reach(design, "odd"), "end")
    lines = list(pairs.values()) + [start, end]
    lines += [replica_stage(design, parity, pairs[parity]) for parity in ("odd", "even")]
    lines.append(clock_buffer(design))
    for leaf in lines:
        route(leaf)

    # end detect takes its columns from the end pair, as each arbiter does from its pair
    lines.append(route(end_detect(design, end)))
    arbiters = [route(arbiter(design, parity, pairs[parity])) for parity in ("odd", "even")]
    leaves = []
    for family in (lines, arbiters):
        frame = Frame(
            max(p.device.finger_width for leaf in family for p in leaf.rows["n"].placed),
            max(p.device.finger_width for leaf in family for p in leaf.rows["p"].placed),
            max(track_count(leaf, "n") for leaf in family),
            max(track_count(leaf, "p") for leaf in family))
        leaves += [(leaf, frame) for leaf in family]
    return leaves


def bare(cell):
    """A copy without labels, so that only the top cell names nets."""
    copy = cell.copy(cell.name)
    copy.remove(*copy.labels)
    return copy


def compose(cells, heights):
    """Abut the leaves into the stage tiles and the core, the replica row mirrored below the lines."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells.values():
        library.add(cell)

    def stacked(name, lower, upper):
        tile = gdstk.Cell(name)
        lower_height = heights[lower.name]
        tile.add(gdstk.Reference(lower))
        tile.add(gdstk.Reference(upper, (0, lower_height + heights[upper.name]), x_reflection=True))
        return tile

    stages = {}
    for parity in ("odd", "even"):
        pair = cells[f"stage_pair_{parity}"]
        stage = stacked(f"vernier_stage_{parity}", pair, cells[f"arbiter_{parity}"])

        # ports of the tile, in its own top cell
        canvas = Canvas(stage)
        for label in pair.labels:
            canvas.label((label.layer, label.texttype), label.text, *label.origin)
        for label in cells[f"arbiter_{parity}"].labels:
            if label.text == "t":
                x, y = label.origin
                canvas.label((label.layer, label.texttype), "t", x, heights[pair.name] + heights[f"arbiter_{parity}"] - y)
        library.add(stage)
        stages[parity] = stage

    # the core is drawn from copies without labels and labelled in its own top cell
    plain = {name: bare(cell) for name, cell in cells.items()}
    plain_stages = {parity: stacked(f"vernier_stage_{parity}", plain[f"stage_pair_{parity}"], plain[f"arbiter_{parity}"])
                    for parity in ("odd", "even")}
    end_tile = stacked("end_tile", plain["end_pair_odd"], plain["end_detect"])
    core = gdstk.Cell("vernier_array")
    canvas = Canvas(core)

    def place(cell, x, flipped=False, names=None, upper=None, lower=None):
        """Place a tile and name its nets in the core; labels of a flipped upper leaf are turned as it is."""
        core.add(gdstk.Reference(cell, (x, 0), x_reflection=flipped))
        labels = {label.text: label for label in cells[upper or cell.name].labels}
        for source, target in (names or {}).items():
            # a replica drawn from a schematic without its tap port has no tap to name
            if source not in labels:
                continue
            label = labels[source]
            lx, ly = label.origin
            if upper:
                ly = heights[lower] + heights[upper] - ly
            canvas.label((label.layer, label.texttype), target, x + lx, -ly if flipped else ly)
        return snap(x + cell.bounding_box()[1][0])

    # line row: start tile, 32 stages and the end tile
    x = place(plain["start_tile"], 0.0, names={name: name for name in
                                               ("start", "stop", "vbn_s", "vbp_s", "vbn_f", "vbp_f", "vdd", "vss")})
    for index in range(1, 33):
        parity = "odd" if index % 2 else "even"
        x = place(plain_stages[parity], x, names={"t": f"t{index}"}, upper=f"arbiter_{parity}",
                  lower=f"stage_pair_{parity}")
    place(end_tile, x, names={"done": "done"}, upper="end_detect", lower="end_pair_odd")

    # replica row, mirrored below: clock buffer, input cell, 16 replica cells and the dummy
    x = place(plain["clock_buffer"], 0.0, True, {"clk": "clk", "vdd": "vdd"})
    replicas = ["even"] + ["odd", "even"] * 8 + ["odd"]
    for index, parity in enumerate(replicas):
        names = {}
        if index == 0:
            names = {"tap": "ref", "vbn": "vbn_r", "vbp": "vbp_r"}
        if index == 16:
            names = {"tap": "fb"}
        x = place(plain[f"replica_stage_{parity}"], x, True, names)
    library_core = gdstk.Library(unit=1e-6, precision=1e-9)
    library_core.add(core, *core.dependencies(True))
    return library, library_core


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--design", default=str(DESIGN), help="folder of the schematics")
    parser.add_argument("--core", action="store_true", help="also abut the leaves into the core")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cells = {}
    heights = {}
    for leaf, frame in build(Path(args.design)):
        cell = draw_leaf(leaf, frame)
        cells[leaf.name] = cell
        heights[leaf.name] = frame.height
        if args.cells and leaf.name not in args.cells:
            continue
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{leaf.name}.gds")
        print(f"{leaf.name}: {leaf.width:.2f} x {frame.height:.2f} um")
    if args.core:
        library, core = compose(cells, heights)
        core.write_gds(out / "vernier_array.gds")
        for parity in ("odd", "even"):
            tile = library.cells[[c.name for c in library.cells].index(f"vernier_stage_{parity}")]
            library_tile = gdstk.Library(unit=1e-6, precision=1e-9)
            library_tile.add(tile, *tile.dependencies(True))
            library_tile.write_gds(out / f"vernier_stage_{parity}.gds")
        for name in ("vernier_stage_odd", "vernier_stage_even", "vernier_array"):
            (low_x, low_y), (high_x, high_y) = next(c for c in library.cells + core.cells if c.name == name).bounding_box()
            print(f"{name}: {high_x - low_x:.2f} x {high_y - low_y:.2f} um")


if __name__ == "__main__":
    main()
