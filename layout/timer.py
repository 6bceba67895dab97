import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "timer.spice"
OUTPUT = ROOT / "build" / "layout" / "timer.gds"
CELL = "timer"

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PIN = 2                 # datatype of pin shapes and port labels

# RULES in nm, with some margin over the kit's minimum
GRID = 5
CUT = 160               # contact
VIA = 190               # Via1 to Via4
TOP_VIA = 420           # TopVia1
PAD = 310               # Metal1 or poly square around a contact or Via1
STACK = 400             # Metal2 to Metal4 pad under a stacked via
WIRE2 = 200             # Metal2 stub
TRACK = 300             # Metal3 track and Metal4 riser
TRACK_PITCH = 800
RISER_SPACE = 400        # clearance of a riser to other Metal4 and to Metal5 plates
STUB_SPACE = 450        # least centre distance of two stubs in one row
DEVICE_GAP = 1200       # between neighbouring devices of a row
TAP_GAP = 900           # between the tap strip and the devices above it
STRAP = 360             # gate poly strap
STRAP_GAP = 250         # strap above fingers it must not touch
TOP_PLATE = 1640        # TopMetal1 width
CAP_PITCH_GAP = 1200    # between neighbouring capacitors of a row
CHANNEL_MARGIN = 800
WELL_MARGIN = 620
RESISTOR_SEGMENT = 25.0  # um, longest rhigh segment
LEAK_SEGMENT = 35.0     # um, keeps the leak row within the width of the capacitor array

# Largest finger of an ordinary device, so rows stay low.
FINGER_MAX = 5.0        # um

# PLAN
# Rows are stacked from the bottom, each with its routing channel above it.
CAP_GROUPS = ("XCsc", "XCn", "XCdc")
MIRROR = ("XM1", "XM2", "XMy")
BIG_CAPS = ("XCref", "XCi", "XCf")
RESISTORS = ("XRref", "XRd", "XRla", "XRlb", "XRx", "XRf")
LEAK = "XRleak"          # a row of its own, with longer segments
SWITCH_ROW = ("XS3", "XS1", "XS2", "XS4", "XMrst", "XSa1", "XSb1", "XSa2", "XSb2",
              "XNa1", "XNa2", "XNb1", "XNb2", "XMsn", "XMtn")
SENSE_ROW = ("XMcas", "XMdc", "XMdum", "XPa1", "XPa2", "XPb1", "XPb2", "XMsp", "XMtp")
COMPARATOR_ROWS = (
    ("XMc1c", "XMc1d", "XMc1e", "XMc1n", "XAn1", "XAn2", "XAn3", "XMon"),
    ("XMc1a", "XMc1b", "XMtc1", "XMlc1", "XMc1p", "XAp2", "XAp3", "XAp1", "XMop"),
)
LOOP_ROWS = (
    ("XMla", "XMlb", "XMx"),
    ("XMia", "XMib", "XMta", "XMtb", "XMbias"),
)


class LayoutError(Exception):
    pass


# NETLIST

@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


def parse_value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise LayoutError(f"cannot read value {text!r}")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise LayoutError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale[suffix]


def read_netlist(path=NETLIST, cell=CELL):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends") and inside:
            inside = False
        elif inside:
            if not words[0].upper().startswith("X"):
                raise LayoutError(f"only kit subcircuits can be drawn: {line}")
            positional = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): parse_value(v) for k, v in (w.split("=", 1) for w in words if "=" in w)}
            instances.append(Instance(words[0], positional[:-1], positional[-1], params))
    if ports is None:
        raise LayoutError(f"no subcircuit {cell} in {path}")
    if inside:
        raise LayoutError(f"subcircuit {cell} has no .ends")
    return ports, {inst.name: inst for inst in instances}


def unit_groups(instances, prefixes):
    """Unit instances by their schematic group, XCdc3 in XCdc."""
    groups = {prefix: [] for prefix in prefixes}
    for name in instances:
        match = re.fullmatch(r"(.*?)(\d+)", name)
        if match and match.group(1) in groups:
            groups[match.group(1)].append(name)
    for prefix, names in groups.items():
        if not names:
            raise LayoutError(f"no unit instances of {prefix}")
        sizes = {(instances[n].params["w"], instances[n].params["l"]) for n in names}
        if len(sizes) != 1:
            raise LayoutError(f"units of {prefix} differ in size: {sorted(sizes)}")
        names.sort(key=lambda n: int(re.fullmatch(r".*?(\d+)", n).group(1)))
    return groups


# ARRANGEMENTS

def common_centroid(counts, ring=1):
    """Square grid of unit labels with each group's centroid at the centre, ringed by dummies.

    Point-symmetric pairs go to the groups in turn, so each group spreads over the array;
    the one group with an odd count takes the centre cell.
    """
    total = sum(counts.values())
    side = math.isqrt(total)
    if side * side != total or side % 2 == 0:
        raise LayoutError(f"{total} units do not fill an odd square")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) != 1:
        raise LayoutError(f"exactly one group must have an odd count, not {odd}")
    half = side // 2
    cells = [(row, col) for row in range(-half, half + 1) for col in range(-half, half + 1)]
    pairs = [cell for cell in cells if cell > (0, 0)]
    pairs.sort(key=lambda cell: (max(abs(cell[0]), abs(cell[1])), cell))
    left = {name: count // 2 for name, count in counts.items()}
    order = list(counts)
    grid = {(0, 0): odd[0]}
    turn = 0
    for cell in pairs:
        while left[order[turn % len(order)]] == 0:
            turn += 1
        name = order[turn % len(order)]
        left[name] -= 1
        turn += 1
        grid[cell] = name
        grid[(-cell[0], -cell[1])] = name
    size = side + 2 * ring
    rows = []
    for row in range(size):
        labels = []
        for col in range(size):
            key = (row - ring - half, col - ring - half)
            labels.append(grid.get(key, None))
        rows.append(labels)
    return rows


def centroid(rows, label):
    spots = [(r, c) for r, labels in enumerate(rows) for c, name in enumerate(labels) if name == label]
    if not spots:
        raise LayoutError(f"{label} is not in the array")
    return (sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots))


def interdigitate(pair_counts, single=None):
    """Two finger rows of drain-sharing pairs with a common centroid, a dummy at each free end.

    pair_counts gives the finger pairs of two devices, split evenly over the rows in
    alternating order, the second row starting with the other device. A lone finger
    (single) ends the first row, where its drain stripe is the row's edge.
    """
    (first, count_a), (second, count_b) = pair_counts.items()
    if count_a % 2 or count_b % 2:
        raise LayoutError("each device needs an even number of pairs to split over two rows")
    rows = []
    for index, lead in enumerate((first, second)):
        other = second if lead == first else first
        quota = {first: count_a // 2, second: count_b // 2}
        fingers = [None]
        turn = [lead, other]
        step = 0
        while quota[first] or quota[second]:
            name = turn[step % 2]
            if quota[name]:
                fingers += [name, name]
                quota[name] -= 1
            step += 1
        fingers.append(single if index == 0 and single else None)
        rows.append(fingers)
    return rows


def mirror_pairs(instances):
    """Drain-sharing finger pairs of each mirror device, in fingers as wide as the single one."""
    finger = instances[MIRROR[-1]].params["w"]
    pairs = {}
    for name in MIRROR[:-1]:
        count = instances[name].params["w"] / finger
        if abs(count - round(count)) > 1e-6 or round(count) % 2:
            raise LayoutError(f"{name} is not an even number of {MIRROR[-1]} fingers")
        pairs[name] = round(count) // 2
    return pairs


def stripe_nets(fingers, source, drains):
    """Net of every diffusion stripe of a finger row; None fingers are dummies on the source."""
    nets = [source]
    for index, name in enumerate(fingers):
        left = nets[-1]
        if name is None:
            if left != source:
                raise LayoutError(f"dummy finger {index} touches a drain")
            nets.append(source)
        elif left == source:
            nets.append(drains[name])
        elif left == drains[name]:
            nets.append(source)
        else:
            raise LayoutError(f"finger {index} of {name} shares a drain with another device")
    return nets


def assign_tracks(spans):
    """Left-edge track assignment: spans is net -> (low, high), returns net -> track index."""
    ends = []
    tracks = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_PITCH <= low:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


# GEOMETRY

def snap(value):
    return int(round(value / GRID)) * GRID


@dataclass
class Terminal:
    net: str
    x: int
    y: int


@dataclass
class Part:
    """Shapes, device references and routing terminals of one placed item, in nm."""
    rects: list = field(default_factory=list)
    refs: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x - half + size, y - half + size)

    def shift(self, dx, dy):
        self.rects = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.rects]
        self.refs = [(cell, x + dx, y + dy) for cell, x, y in self.refs]
        self.terminals = [Terminal(t.net, t.x + dx, t.y + dy) for t in self.terminals]

    def add(self, other):
        self.rects += other.rects
        self.refs += other.refs
        self.terminals += other.terminals

    def box(self, layers=None, devices=None):
        boxes = [r[1:] for r in self.rects if layers is None or r[0] in layers]
        for cell, x, y in self.refs:
            for layer, x0, y0, x1, y1 in devices.shapes(cell):
                if layers is None or layer in layers:
                    boxes.append((x0 + x, y0 + y, x1 + x, y1 + y))
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


def via1_pad(part, net, x, y):
    part.square(METAL1, x, y, PAD)
    part.square(VIA1, x, y, VIA)
    part.terminals.append(Terminal(net, x, y))


def poly_contact(part, net, x, y):
    part.square(GATPOLY, x, y, PAD + 50)
    part.square(CONT, x, y, CUT)
    via1_pad(part, net, x, y)


def stack_to_metal5(part, x, y):
    """Via2 to Via4 stacked on one spot, with Metal2 to Metal4 pads."""
    for layer in (METAL2, METAL3, METAL4):
        part.square(layer, x, y, STACK)
    for layer in (VIA2, VIA3, VIA4):
        part.square(layer, x, y, VIA)


# KIT DEVICES

class Devices:
    """Kit PCells, made once each by KLayout and kept as plain cells."""

    def __init__(self):
        # The PCell library writes preprocessed modules under fixed names in the temporary
        # folder, so a private one keeps parallel runs apart.
        self.private = tempfile.mkdtemp(prefix="timer_pcells_")
        os.environ["TMPDIR"] = self.private
        tempfile.tempdir = self.private
        base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path.insert(0, str(base))
        sys.path.insert(0, str(base / "pycell4klayout-api/source/python"))
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.geometry = {}

    def make(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        if key in self.cells:
            return self.cells[key]
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        if variant is None:
            raise LayoutError(f"the kit has no PCell {kind}")
        static = self.layout.create_cell(name)
        static.copy_tree(variant)
        shapes = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for item in static.begin_shapes_rec(index):
                if item.shape().is_box() or item.shape().is_polygon() or item.shape().is_path():
                    box = item.shape().bbox().transformed(item.trans())
                    shapes.append(((info.layer, info.datatype), box.left, box.bottom, box.right, box.top))
        self.cells[key] = name
        self.geometry[name] = shapes
        return name

    def shapes(self, name, layer=None):
        return [s for s in self.geometry[name] if layer is None or s[0] == layer]

    def write(self, path):
        keep = [self.layout.cell(name).cell_index() for name in self.geometry]
        options = self.pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_all_cells()
        options.clear_cells()
        for index in keep:
            options.add_cell(index)
        self.layout.write(str(path), options)


def mos_part(devices, inst):
    """Any MOS with its gate fingers strapped above and a gate contact left of the device."""
    drain, gate, source, _ = inst.nets
    width = inst.params["w"] * 1e6
    length = inst.params["l"] * 1e6
    fingers = max(int(inst.params.get("ng", 1)), math.ceil(width / FINGER_MAX - 1e-9))
    kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}.get(inst.model)
    if kind is None:
        raise LayoutError(f"{inst.name}: {inst.model} is not a drawn MOS kind")
    cell = devices.make(kind, w=f"{width:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    part = Part()
    part.refs.append((cell, 0, 0))
    stripes = sorted((s for s in devices.shapes(cell, METAL1)), key=lambda s: s[1])
    polys = sorted(devices.shapes(cell, GATPOLY), key=lambda s: s[1])
    if len(stripes) != fingers + 1 or len(polys) != fingers:
        raise LayoutError(f"{inst.name}: PCell drew {len(stripes)} stripes and {len(polys)} fingers")
    for index, (_, x0, y0, x1, y1) in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        via1_pad(part, net, (x0 + x1) // 2, snap((y0 + y1) / 2))
    top = max(p[4] for p in polys)
    gate_x = stripes[0][1] - 500 - 145
    part.rect(GATPOLY, gate_x - (PAD + 50) // 2, top, polys[-1][3], top + STRAP)
    poly_contact(part, gate, gate_x, top + STRAP // 2)
    return part


def mirror_rows(devices, instances, rows):
    """The interdigitated I_REF mirror: finger rows with gate straps above and below."""
    unit = instances[MIRROR[-1]]
    length = unit.params["l"] * 1e6
    finger = unit.params["w"] * 1e6
    source = unit.nets[2]
    drains = {name: instances[name].nets[0] for name in MIRROR}
    gates = {name: instances[name].nets[1] for name in MIRROR}
    for name in MIRROR:
        inst = instances[name]
        if inst.nets[2] != source or abs(inst.params["l"] * 1e6 - length) > 1e-6:
            raise LayoutError(f"{name} does not share the mirror's source and length")
    top_nets = [gates[MIRROR[0]]]
    parts = []
    for fingers in rows:
        nets = stripe_nets(fingers, source, drains)
        cell = devices.make("pmosHV", w=f"{finger * len(fingers):.3f}u", l=f"{length:.3f}u",
                            ng=str(len(fingers)))
        row = Part()
        row.refs.append((cell, 0, 0))
        stripes = sorted(devices.shapes(cell, METAL1), key=lambda s: s[1])
        polys = sorted(devices.shapes(cell, GATPOLY), key=lambda s: s[1])
        if len(stripes) != len(fingers) + 1 or len(polys) != len(fingers):
            raise LayoutError("mirror PCell does not have the planned fingers")
        for (_, x0, y0, x1, y1), net in zip(stripes, nets):
            via1_pad(row, net, (x0 + x1) // 2, snap((y0 + y1) / 2))
        top = max(p[4] for p in polys)
        bottom = min(p[2] for p in polys)
        upper = top + STRAP_GAP
        lower = bottom - STRAP_GAP - STRAP
        for net in sorted({gates[n] for n in fingers if n}):
            members = [p for p, n in zip(polys, fingers) if n and gates[n] == net]
            above = net in top_nets
            for poly in members:
                if above:
                    row.rect(GATPOLY, poly[1], top, poly[3], upper)
                else:
                    row.rect(GATPOLY, poly[1], lower + STRAP, poly[3], bottom)
            low_y = upper if above else lower
            row.rect(GATPOLY, members[0][1], low_y, members[-1][3], low_y + STRAP)
            first = members[0]
            poly_contact(row, net, (first[1] + first[3]) // 2, low_y + STRAP // 2)
        for poly, name in zip(polys, fingers):
            if name is None:
                row.rect(GATPOLY, poly[1], top, poly[3], upper + STRAP)
                poly_contact(row, source, (poly[1] + poly[3]) // 2, upper + STRAP // 2)
        row.shift(1500, 0)
        low = row.box(devices=devices, layers=[ACTIV, GATPOLY, METAL1])[1]
        strip = tap_strip(devices, "ntap1", source, row.box(devices=devices)[2] + 1500)
        strip.shift(0, low - TAP_GAP - 780)
        row.add(strip)
        well_and_oxide(devices, row, pmos=True)
        parts.append(row)
    return parts


def resistor_part(devices, inst, longest=RESISTOR_SEGMENT):
    length = inst.params["l"] * 1e6
    width = inst.params["w"] * 1e6
    segments = math.ceil(length / longest)
    segment = round(length / segments / 0.005) * 0.005
    cell = devices.make("rhigh", w=f"{width:.3f}u", l=f"{segment:.3f}u",
                        NumberOfSegments=segments, SegmentConnection="Serial")
    part = Part()
    part.refs.append((cell, 0, 0))
    pins = devices.shapes(cell, (METAL1[0], PIN))
    first = min(pins, key=lambda s: (s[1], s[2]))
    last_x = max(s[1] for s in pins)
    # The serpentine starts at the lower left and ends low after an even count of segments.
    column = sorted((s for s in pins if s[1] == last_x), key=lambda s: s[2])
    ends = [first, column[-1] if segments % 2 else column[0]]
    for (_, x0, y0, x1, y1), net in zip(ends, inst.nets[:2]):
        via1_pad(part, net, (x0 + x1) // 2, snap((y0 + y1) / 2))
    return part


def capacitor_part(devices, top_net, bottom_net, width, length):
    """cap_cmim with its bottom plate tapped at the lower left and its top plate led out right."""
    cell = devices.make("cmim", w=f"{width:.3f}u", l=f"{length:.3f}u")
    part = Part()
    part.refs.append((cell, 0, 0))
    _, px0, py0, px1, py1 = devices.shapes(cell, METAL5)[0]
    _, tx0, ty0, tx1, ty1 = devices.shapes(cell, TOPMETAL1)[0]
    bottom_x, bottom_y = px0 + 300, py0 + 300
    stack_to_metal5(part, bottom_x, bottom_y)
    part.terminals.append(Terminal(bottom_net, bottom_x, bottom_y))
    island_x = px1 + 250 + 310
    island_y = snap((ty0 + ty1) / 2)
    part.square(METAL5, island_x, island_y, 620)
    part.square(TOPVIA1, island_x, island_y, TOP_VIA)
    part.rect(TOPMETAL1, tx1 - 500, island_y - TOP_PLATE // 2, island_x + 210 + 420, island_y + TOP_PLATE // 2)
    stack_to_metal5(part, island_x, island_y)
    part.terminals.append(Terminal(top_net, island_x, island_y))
    return part


def tap_strip(devices, kind, net, length):
    cell = devices.make(kind, w=f"{length / 1000:.3f}u", l="0.780u")
    part = Part()
    part.refs.append((cell, 0, 0))
    _, x0, y0, x1, y1 = max(devices.shapes(cell, METAL1), key=lambda s: s[3] - s[1])
    via1_pad(part, net, x0 + 300, snap((y0 + y1) / 2))
    return part


# ROWS AND ROUTING

def row_of(devices, parts, tap=None, tap_net=None, gap=DEVICE_GAP):
    """Parts side by side above an optional tap strip that spans them."""
    row = Part()
    x = 1500 if tap else 0
    for part in parts:
        box = part.box(devices=devices, layers=[ACTIV, GATPOLY, METAL1, METAL5, TOPMETAL1, METAL2])
        part.shift(x - box[0], -box[1] if tap is None else 0)
        row.add(part)
        x += box[2] - box[0] + gap
    if tap:
        low = row.box(devices=devices, layers=[ACTIV, GATPOLY, METAL1])[1]
        strip = tap_strip(devices, tap, tap_net, x)
        strip.shift(0, low - TAP_GAP - 780)
        row.add(strip)
    return row


def well_and_oxide(devices, row, pmos):
    box = row.box(devices=devices, layers=[ACTIV, GATPOLY, METAL1, NWELL, THICKGATEOX])
    margin = WELL_MARGIN
    row.rect(THICKGATEOX, box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
    if pmos:
        row.rect(NWELL, box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


@dataclass
class Layout:
    part: Part
    channels: list
    risers: dict
    ports: list


def metal4_obstacles(devices, part):
    """Metal4 pads and Metal5 plates that a riser must keep clear of."""
    boxes = [r[1:] for r in part.rects if r[0] in (METAL4, METAL5)]
    for cell, x, y in part.refs:
        for _, x0, y0, x1, y1 in devices.shapes(cell, METAL5):
            boxes.append((x0 + x, y0 + y, x1 + x, y1 + y))
    return boxes


def place_riser(target, low, high, blocked, step=50):
    """Nearest x to target whose riser from low to high clears every blocked box."""
    reach = TRACK // 2 + RISER_SPACE
    for offset in range(0, 400000, step):
        for x in (target + offset, target - offset):
            if x < 0:
                continue
            if all(x + reach <= b[0] or x - reach >= b[2] or high <= b[1] or low >= b[3] for b in blocked):
                return snap(x)
    raise LayoutError("no room for a riser")


def route(devices, rows, ports):
    """Stack the rows, give each a channel of Metal3 tracks and join channels by Metal4 risers."""
    placed = Part()
    y = 0
    bands = []
    for row in rows:
        box = row.box(devices=devices)
        row.shift(-box[0], y - box[1])
        placed.add(row)
        top = y + box[3] - box[1]
        xs = sorted(t.x for t in row.terminals)
        for a, b in zip(xs, xs[1:]):
            if b - a < STUB_SPACE:
                raise LayoutError(f"two stubs {a} and {b} nm are too close in one row")
        count = len({t.net for t in row.terminals})
        y = top + CHANNEL_MARGIN + count * TRACK_PITCH + CHANNEL_MARGIN
        bands.append((row, top, y))

    # RISERS
    # Each net that spans channels gets one Metal4 riser near the middle of its terminals.
    net_rows = {}
    for index, (row, _, _) in enumerate(bands):
        for terminal in row.terminals:
            net_rows.setdefault(terminal.net, set()).add(index)
    blocked = metal4_obstacles(devices, placed)
    risers = {}
    order = sorted(net_rows, key=lambda net: (-len(net_rows[net]), net))
    for net in order:
        if len(net_rows[net]) < 2 and net not in ports:
            continue
        found = sorted(net_rows[net])
        low = bands[found[0]][1]
        high = bands[found[-1]][2] if len(found) > 1 else bands[found[0]][1] + 2000
        xs = sorted(t.x for index in found for t in bands[index][0].terminals if t.net == net)
        x = place_riser(xs[len(xs) // 2], low, high, blocked)
        risers[net] = x
        blocked.append((x - TRACK // 2, low, x + TRACK // 2, high))

    # CHANNELS
    channels = []
    for row, top, _ in bands:
        spans = {}
        for terminal in row.terminals:
            low, high = spans.get(terminal.net, (terminal.x, terminal.x))
            spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
        for net, (low, high) in spans.items():
            if net in risers:
                low, high = min(low, risers[net]), max(high, risers[net])
            spans[net] = (low - 200, max(high, low + 800) + 200)
        tracks = assign_tracks(spans)
        track_y = {net: top + CHANNEL_MARGIN + TRACK_PITCH // 2 + k * TRACK_PITCH for net, k in tracks.items()}
        for net, (low, high) in spans.items():
            yc = track_y[net]
            placed.rect(METAL3, low, yc - TRACK // 2, high, yc + TRACK // 2)
            if net in risers:
                placed.square(VIA3, risers[net], yc, VIA)
        for terminal in row.terminals:
            yc = track_y[terminal.net]
            placed.rect(METAL2, terminal.x - WIRE2 // 2, terminal.y - 145, terminal.x + WIRE2 // 2, yc + 145)
            placed.square(VIA2, terminal.x, yc, VIA)
        channels.append(track_y)

    for net, x in risers.items():
        levels = [track_y[net] for track_y in channels if net in track_y]
        placed.rect(METAL4, x - TRACK // 2, min(levels) - 150, x + TRACK // 2, max(max(levels) + 150, min(levels) + 850))
    return Layout(placed, channels, risers, ports)


def build(netlist=NETLIST):
    ports, instances = read_netlist(netlist)
    devices = Devices()
    placed = set()

    def take(name):
        if name not in instances:
            raise LayoutError(f"{name} is in the plan but not in the netlist")
        if name in placed:
            raise LayoutError(f"{name} is placed twice")
        placed.add(name)
        return instances[name]

    for inst in instances.values():
        if inst.model == "sg13_hv_pmos" and inst.nets[3] != "avin":
            raise LayoutError(f"{inst.name}: PMOS bodies share one well on avin")
        if inst.model == "sg13_hv_nmos" and inst.nets[3] != "gnd":
            raise LayoutError(f"{inst.name}: NMOS bodies are the substrate on gnd")

    def mos_row(plan, pmos):
        row = row_of(devices, [mos_part(devices, take(n)) for n in plan],
                     tap="ntap1" if pmos else "ptap1", tap_net="avin" if pmos else "gnd")
        well_and_oxide(devices, row, pmos=pmos)
        return row

    rows = []

    # capacitor array
    groups = unit_groups(instances, CAP_GROUPS)
    arrangement = common_centroid({prefix: len(names) for prefix, names in groups.items()})
    unit = instances[groups[CAP_GROUPS[0]][0]]
    queues = {prefix: list(names) for prefix, names in groups.items()}
    for labels in reversed(arrangement):
        parts = []
        for label in labels:
            if label is None:
                top_net = bottom_net = "gnd"
            else:
                inst = take(queues[label].pop(0))
                top_net, bottom_net = inst.nets
            parts.append(capacitor_part(devices, top_net, bottom_net,
                                        unit.params["w"] * 1e6, unit.params["l"] * 1e6))
        rows.append(row_of(devices, parts, gap=CAP_PITCH_GAP))

    # switches, mirror and sense path
    rows.append(mos_row(SWITCH_ROW, pmos=False))
    for name in MIRROR:
        take(name)
    rows += mirror_rows(devices, instances, interdigitate(mirror_pairs(instances), single=MIRROR[-1]))
    rows.append(mos_row(SENSE_ROW, pmos=True))

    # comparator, output gate and reference loop
    rows.append(mos_row(COMPARATOR_ROWS[0], pmos=False))
    rows.append(mos_row(COMPARATOR_ROWS[1], pmos=True))
    rows.append(mos_row(LOOP_ROWS[0], pmos=False))
    rows.append(mos_row(LOOP_ROWS[1], pmos=True))

    # resistors and single capacitors
    rows.append(row_of(devices, [resistor_part(devices, take(n)) for n in RESISTORS],
                       tap="ptap1", tap_net="gnd", gap=2000))
    rows.append(row_of(devices, [resistor_part(devices, take(LEAK), LEAK_SEGMENT)],
                       tap="ptap1", tap_net="gnd"))
    parts = []
    for name in BIG_CAPS:
        inst = take(name)
        parts.append(capacitor_part(devices, inst.nets[0], inst.nets[1],
                                    inst.params["w"] * 1e6, inst.params["l"] * 1e6))
    rows.append(row_of(devices, parts, gap=CAP_PITCH_GAP))

    missing = sorted(set(instances) - placed)
    if missing:
        raise LayoutError(f"instances not in the plan: {missing}")
    return devices, route(devices, rows, ports)


def write(devices, layout, path=OUTPUT):
    import gdstk

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    kit_path = path.with_name(path.stem + "_devices.gds")
    devices.write(kit_path)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(kit_path))
    by_name = {cell.name: cell for cell in kit.cells}
    top = gdstk.Cell(CELL)
    for name in devices.geometry:
        library.add(by_name[name])
    for layer, x0, y0, x1, y1 in layout.part.rects:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                layer=layer[0], datatype=layer[1]))
    for cell, x, y in layout.part.refs:
        top.add(gdstk.Reference(by_name[cell], (x / 1000, y / 1000)))

    # PORTS
    for net in layout.ports:
        if net not in layout.risers:
            raise LayoutError(f"port {net} has no wire")
        x = layout.risers[net]
        level = max(track_y[net] for track_y in layout.channels if net in track_y)
        top.add(gdstk.rectangle(((x - TRACK // 2) / 1000, (level - 150) / 1000),
                                ((x + TRACK // 2) / 1000, (level + 150) / 1000),
                                layer=METAL4[0], datatype=PIN))
        top.add(gdstk.Label(net, (x / 1000, level / 1000), layer=METAL4[0], texttype=PIN))
    library.add(top)
    library.write_gds(str(path))
    kit_path.unlink()
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()
    devices, layout = build(Path(args.netlist))
    path = write(devices, layout, args.output)
    shutil.rmtree(devices.private, ignore_errors=True)
    box = layout.part.box(devices=devices)
    print(f"{path}: {(box[2] - box[0]) / 1000:.1f} x {(box[3] - box[1]) / 1000:.1f} um")


if __name__ == "__main__":
    main()
