import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rhigh", "rppd", "rsil"}
CAPACITORS = {"cap_cmim"}
TERMINALS = {**{name: 4 for name in MOS}, **{name: 3 for name in RESISTORS},
             **{name: 2 for name in CAPACITORS}}
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


class NetlistError(Exception):
    pass


def parse_number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def format_number(value, unit=""):
    if unit == "u":
        return f"{round(value * 1e6, 9):.12g}u"
    if unit == "p":
        return f"{round(value * 1e12, 9):.12g}p"
    return f"{value:.9g}"


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict             # lower-case key to the text as written
    order: int
    line: int

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"line {self.line}: {self.name} has no {key}")
            return default
        return parse_number(self.params[key], f"line {self.line}")

    def count(self):
        return self.number("m", 1.0)


@dataclass
class Capacitor:
    name: str
    a: str
    b: str
    value: float
    text: str                # value as written, kept when the capacitor is not moved
    order: int


@dataclass
class Netlist:
    title: list = field(default_factory=list)
    cell: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    others: list = field(default_factory=list)    # (order, line, nets) of plain resistors, kept


# READING
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read(text):
    netlist = Netlist()
    inside = ended = False
    for order, (number, line) in enumerate(logical_lines(text)):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*"):
            if not inside and not ended:
                netlist.title.append(line)
            continue
        if head == ".subckt":
            if inside or netlist.cell:
                raise NetlistError(f"line {number}: a second subcircuit; the netlist must be flat")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            netlist.cell, netlist.ports = words[1], words[2:]
            inside = True
            continue
        if head == ".end" and ended:
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            inside, ended = False, True
            continue
        if not inside:
            raise NetlistError(f"line {number}: {words[0]!r} outside the subcircuit")
        if head.startswith("x"):
            netlist.devices.append(read_device(words, order, number))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value")
            value = parse_number(words[3], f"line {number}")
            netlist.capacitors.append(Capacitor(words[0], words[1], words[2], value, words[3], order))
        elif head.startswith("r"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a resistor needs two nets and a value")
            parse_number(words[3], f"line {number}")
            netlist.others.append((order, line, words[1:3]))
        else:
            raise NetlistError(f"line {number}: cannot read {line!r}")
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    if not netlist.cell:
        raise NetlistError("no subcircuit in the input")
    if not netlist.devices:
        raise NetlistError(f"subcircuit {netlist.cell} holds no device")
    return netlist


def read_device(words, order, number):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: cannot read the parameter {word!r}")
            params[key.lower()] = value
    if not positional:
        raise NetlistError(f"line {number}: {words[0]} names no subcircuit")
    model = positional[-1].lower()
    if model not in TERMINALS:
        raise NetlistError(f"line {number}: unknown subcircuit {positional[-1]!r}")
    nets = positional[:-1]
    if len(nets) != TERMINALS[model]:
        raise NetlistError(f"line {number}: {model} takes {TERMINALS[model]} nets, not {len(nets)}")
    if words.index(positional[-1]) != len(positional):
        raise NetlistError(f"line {number}: a parameter stands between the nets")
    device = Device(words[0], nets, model, params, order, number)
    for key in ("w", "l", "m", "b", *JUNCTIONS):
        if key in params:
            device.number(key)
    return device


# DUMMIES
def drop_dummies(devices, others, ports):
    """Devices with every terminal on one net, unless that net would be left floating."""
    held = set(ports)
    for device in devices:
        if len(set(device.nets)) > 1:
            held.update(device.nets)
    for _, _, nets in others:
        held.update(nets)
    kept = [device for device in devices if len(set(device.nets)) > 1 or device.nets[0] not in held]
    return kept, len(devices) - len(kept)


# PARALLEL DEVICES
# A merged instance draws its mismatch once. The kit scales the MOS threshold and mobility draws
# with m, but not the 3 nm width and length draws or the MIM area draw, so mismatch runs belong
# on the full netlist.
def groups(devices, key):
    """Lists of devices that share a key, in the order of their first member."""
    found = {}
    for device in devices:
        found.setdefault(key(device), []).append(device)
    return list(found.values())


def merged(first, params, units):
    params["m"] = format_number(units)
    return Device(first.name, list(first.nets), first.model, params, first.order, first.line)


def mos_key(device):
    drain, gate, source, bulk = device.nets
    rest = tuple(sorted((k, v) for k, v in device.params.items()
                        if k not in ("m", "w", "l", *JUNCTIONS)))
    present = tuple(key in device.params for key in JUNCTIONS)
    return (device.model, frozenset((drain, source)), gate, bulk,
            device.number("w"), device.number("l"), rest, present)


def merge_mos(devices):
    result = []
    for members in groups(devices, mos_key):
        first = members[0]
        if len(members) == 1:
            result.append(first)
            continue
        drain = first.nets[0]
        units = sum(device.count() for device in members)
        params = {k: v for k, v in first.params.items() if k != "m"}
        for key, swapped in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
            if key not in first.params:
                continue
            total = 0.0
            for device in members:
                own = key if device.nets[0] == drain else swapped
                total += device.count() * device.number(own)
            params[key] = format_number(total / units, "p" if key in ("ad", "as") else "u")
        result.append(merged(first, params, units))
    return result


def capacitor_key(device):
    rest = tuple(sorted((k, v) for k, v in device.params.items() if k not in ("m", "w", "l")))
    return (device.model, tuple(device.nets), device.number("w"), device.number("l"), rest)


def merge_capacitors(devices):
    result = []
    for members in groups(devices, capacitor_key):
        first = members[0]
        units = sum(device.count() for device in members)
        result.append(first if len(members) == 1 else merged(first, dict(first.params), units))
    return result


# RESISTOR CHAINS
# The kit's rhigh model puts half of an instance's own body capacitance (about 0.1 fF/um at
# w = 0.5 um) on each of its ends. Merged pieces stay short, so that this capacitance stays
# spread along a serpentine as its drawn segments spread it. The timer's 1.8 mm leak merged
# whole put 88 fF on n and lengthened t_D by 4%.
PIECE = 100e-6


def chainable(device):
    return (device.model == "rhigh" and device.number("b", 0.0) == 0 and device.count() == 1
            and device.nets[0] != device.nets[1])


def find_chains(devices, others, ports):
    """Series rhigh segments joined at nets that touch nothing else but wiring capacitors."""
    touches = {}
    for device in devices:
        for index, net in enumerate(device.nets):
            touches.setdefault(net, []).append((device, index))
    for _, _, nets in others:
        for net in nets:
            touches.setdefault(net, []).append((None, None))

    def joint(net):
        if net in ports:
            return None
        found = touches.get(net, [])
        if len(found) != 2 or any(device is None or index > 1 for device, index in found):
            return None
        (one, _), (two, _) = found
        if one is two or not (chainable(one) and chainable(two)):
            return None
        same = (one.nets[2] == two.nets[2] and one.number("w") == two.number("w")
                and {k: v for k, v in one.params.items() if k != "l"}
                == {k: v for k, v in two.params.items() if k != "l"})
        return (one, two) if same else None

    joints = {}
    for net in touches:
        pair = joint(net)
        if pair:
            joints[net] = pair

    chains, seen = [], set()
    for device in devices:
        if id(device) in seen or not chainable(device):
            continue
        if not any(net in joints for net in device.nets[:2]):
            continue
        chain = walk(device, joints)
        if chain is None:
            continue
        seen.update(id(segment) for segment in chain[0])
        chains.append(chain)
    return chains


def walk(start, joints):
    """Segments of the chain through start from one end to the other, and the nets between them.
    A ring of segments gives None."""
    halves = []
    for side in (0, 1):
        device, net = start, start.nets[side]
        segments, nets = [], [net]
        while net in joints:
            one, two = joints[net]
            device = two if one is device else one
            if device is start:
                return None
            segments.append(device)
            net = device.nets[1] if device.nets[0] == net else device.nets[0]
            nets.append(net)
        halves.append((segments, nets))
    (back, back_nets), (ahead, ahead_nets) = halves
    return back[::-1] + [start] + ahead, back_nets[::-1] + ahead_nets


def pieces(segments):
    """Index ranges of consecutive segments, each at most PIECE long unless one segment is."""
    start = 0
    while start < len(segments):
        stop, length = start + 1, segments[start].number("l")
        while stop < len(segments) and length + segments[stop].number("l") <= PIECE * (1 + 1e-9):
            length += segments[stop].number("l")
            stop += 1
        yield start, stop
        start = stop


def merge_chains(devices, capacitors, others, ports):
    """Devices are every kept device of the cell, so that a joint sees all that touches it."""
    chains = find_chains(devices, others, ports)
    removed, moved, replaced, count = set(), {}, {}, 0
    for segments, nets in chains:
        for start, stop in pieces(segments):
            if stop - start == 1:
                continue
            count += 1
            group = segments[start:stop]
            first = min(group, key=lambda device: device.order)
            ends = (nets[start], nets[stop])
            params = dict(first.params)
            params["l"] = format_number(sum(segment.number("l") for segment in group), "u")
            replaced[id(first)] = Device(first.name, [*ends, first.nets[2]], first.model,
                                         params, first.order, first.line)
            removed.update(id(segment) for segment in group if segment is not first)
            for net in nets[start + 1:stop]:
                moved[net] = ends

    kept = [replaced.get(id(device), device) for device in devices if id(device) not in removed]

    spread, lost = [], 0.0
    for capacitor in capacitors:
        sides_a = moved.get(capacitor.a, (capacitor.a,))
        sides_b = moved.get(capacitor.b, (capacitor.b,))
        if len(sides_a) == 1 and len(sides_b) == 1:
            spread.append(capacitor)
            continue
        share = capacitor.value / (len(sides_a) * len(sides_b))
        piece = 0
        for net_a in sides_a:
            for net_b in sides_b:
                if net_a == net_b:
                    lost += share
                    continue
                piece += 1
                spread.append(Capacitor(f"{capacitor.name}_{piece}", net_a, net_b, share,
                                        format_number(share), capacitor.order))
    return kept, spread, (len(chains), count), lost


# WRITING
def write(netlist, devices, capacitors):
    lines = list(netlist.title)
    lines.append("* parallel units merged, rhigh chains joined, dummies dropped")
    lines.append(" ".join([".subckt", netlist.cell, *netlist.ports]))
    entries = [(device.order, 0, device_line(device)) for device in devices]
    entries += [(order, 0, line) for order, line, _ in netlist.others]
    entries += [(c.order, 1, f"{c.name} {c.a} {c.b} {c.text}") for c in capacitors]
    lines += [line for _, _, line in sorted(entries, key=lambda entry: entry[:2])]
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def device_line(device):
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return " ".join([device.name, *device.nets, device.model, params]).rstrip()


def reduce(text):
    netlist = read(text)
    devices, dummies = drop_dummies(netlist.devices, netlist.others, netlist.ports)
    devices, wiring, chains, lost = merge_chains(devices, netlist.capacitors, netlist.others,
                                                 set(netlist.ports))
    mos = merge_mos([d for d in devices if d.model in MOS])
    capacitors = merge_capacitors([d for d in devices if d.model in CAPACITORS])
    resistors = [d for d in devices if d.model in RESISTORS]
    kept = sorted(mos + capacitors + resistors, key=lambda device: device.order)
    summary = (f"{netlist.cell}: {len(netlist.devices)} devices to {len(kept)} "
               f"({dummies} dummies dropped, rhigh chains {chains[0]}, merged pieces {chains[1]}), "
               f"{len(netlist.capacitors)} wiring capacitors to {len(wiring)}, "
               f"{lost * 1e15:.3f} fF that landed with both plates on one net dropped")
    return write(netlist, kept, wiring), summary


def main(argv):
    if len(argv) != 3:
        print("usage: reduce.py IN OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise NetlistError("no such file")
        text = source.read_text()
        if not text.strip():
            raise NetlistError("empty")
        reduced, summary = reduce(text)
    except NetlistError as error:
        print(f"reduce.py: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(reduced)
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
