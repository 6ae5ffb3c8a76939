# Layout of cap_bank

import re
import sys

import pya

LIBRARY = "SG13_dev"
GRID = 0.005
LABEL = 25
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut from each metal to the next: layer, size, space, space in arrays over 3 x 3, enclosure below, above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 1.06, 0.50, 0.50),
}
CONTACT = 0.16
CONTACT_SPACE = 0.20

# gate contact row below the fingers, in a row's own frame (active from y = 0 to the finger width)
POLY_BAR = (-0.48, -0.18)
GATE_CONTACT = (-0.41, -0.25)
GATE_BAR = (-0.46, -0.20)
GATE_VIA = -0.33
GATE_EXTENT = 0.5

# straps and tracks (um)
STRAP = 0.2
VIA_HALF = 0.095
PAD = (0.21, 0.29)
VIA_PITCH = 0.41
TRACK = 0.5
TRACK_SPACE = 0.3
EDGE = 0.3
GAP = 0.6

# substrate strips: pSD from the far edge of a row, Activ inside it
TIE_CLEARANCE = 0.4
TIE_HEIGHT = 0.56
TIE_INSET = 0.03

# the bank's input and bit tracks
INPUT_TRACK = 1.0
BIT_TRACK = 0.5

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def snap(value):
    return round(value / GRID) * GRID


def on_grid(name, **sizes):
    for key, value in sizes.items():
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ValueError(f"{name}: {key}={value:g} um is off the {GRID * 1000:g} nm grid")


def um(value):
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


# Netlist

class NetlistError(Exception):
    pass


class Instance:
    def __init__(self, name, nodes, model, params, where):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.where = where

    def micron(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.where}: {self.name} has no {key}=")
        return round(self.params[key] * 1e6, 6)

    def count(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.where}: {self.name} has no {key}=")
            return default
        value = self.params[key]
        if value < 1 or abs(value - round(value)) > 1e-9:
            raise NetlistError(f"{self.where}: {self.name} has {key}={value:g}, which is no whole count")
        return int(round(value))


# node count, needed and allowed parameters, and the drawable range of each size (um, or a count) for every kind
KINDS = {
    "sg13_lv_nmos": (4, {"w", "l"}, {"w", "l", "ng", "m"}, {"w": (0.15, 20000), "l": (0.13, 100), "ng": (1, 5000)}),
    "rppd": (3, {"w", "l"}, {"w", "l", "b", "m"}, {"w": (0.5, 100), "l": (0.5, 1000)}),
    "inductor3": (4, {"w", "s", "d", "nr_r"}, {"w", "s", "d", "nr_r", "m"},
                  {"w": (2, 30), "s": (2.1, 30), "d": (15, 500), "nr_r": (1, 10)}),
    "cap_cmim": (2, {"w", "l"}, {"w", "l", "m"}, {"w": (4, 30), "l": (4, 30)}),
}


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(path):
    """Subcircuits of a SPICE file by name, each (ports, instances)."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}")

    # join continuation lines, drop comments
    lines = []
    for index, text in enumerate(raw, 1):
        text = re.split(r"\s[$;]", text.strip())[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((index, text))

    circuits = {}
    current = None
    for index, text in lines:
        where = f"{path}:{index}"
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current[0]}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise NetlistError(f"{where}: cannot read '{text}'")
            current = (tokens[1], tokens[2:], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            circuits[current[0]] = (current[1], current[2])
            current = None
        elif head == ".end" and current is None:
            break
        elif head.startswith("x") and current is not None:
            current[2].append(instance(tokens, where))
        else:
            raise NetlistError(f"{where}: cannot read '{text}'")
    if current is not None:
        raise NetlistError(f"{path}: {current[0]} has no .ends")
    return circuits


def instance(tokens, where):
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: cannot read the parameter '{token}'")
            params[key.lower()] = number(text, where)
        elif params:
            raise NetlistError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{where}: {tokens[0]} has no nodes")
    return Instance(tokens[0], positional[:-1], positional[-1].lower(), params, where)


def subcircuit(circuits, name, path):
    if name not in circuits:
        raise NetlistError(f"{path} has no subcircuit {name}")
    return circuits[name]


def check_device(item, kinds):
    """A device of a kind that the script draws, with the nodes and parameters of that kind."""
    if item.model not in kinds or item.model not in KINDS:
        raise NetlistError(f"{item.where}: cannot draw {item.name}, a device of kind {item.model}")
    nodes, needed, allowed, ranges = KINDS[item.model]
    if len(item.nodes) != nodes:
        raise NetlistError(f"{item.where}: {item.name} has {len(item.nodes)} nodes, and {item.model} takes {nodes}")
    missing = needed - set(item.params)
    unknown = set(item.params) - allowed
    if missing or unknown:
        raise NetlistError(f"{item.where}: {item.name} lacks {sorted(missing)} or has unknown {sorted(unknown)} parameters")
    if item.count("m", 1) != 1:
        raise NetlistError(f"{item.where}: {item.name} has m={item.params['m']:g}; repeat the instance instead")
    for key, (low, high) in ranges.items():
        if key in item.params:
            value = item.params[key] if key in ("ng", "nr_r") else round(item.params[key] * 1e6, 6)
            if not low <= value <= high:
                raise NetlistError(f"{item.where}: {item.name} has {key}={item.params[key]:g}, outside the drawn range "
                                   f"{low:g} to {high:g}{'' if key in ('ng', 'nr_r') else ' um'}")
    if item.params.get("b", 0) != 0:
        raise NetlistError(f"{item.where}: {item.name} has b={item.params['b']:g}; only b=0 is drawn")


# Drawing

class Canvas:
    """Shapes and instances of one cell, drawn through a transformation."""

    def __init__(self, layout, cell, transform=None):
        self.layout = layout
        self.cell = cell
        self.transform = transform or pya.DCplxTrans()

    def moved(self, transform):
        return Canvas(self.layout, self.cell, self.transform * transform)

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(LAYERS[layer], 0)).insert(self.transform * shape)

    def place(self, master, x, y, rotation=0):
        local = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(master.cell_index(), self.transform * local))

    def label(self, layer, text, x, y):
        point = self.transform * pya.DPoint(snap(x), snap(y))
        self.cell.shapes(self.layout.layer(LAYERS[layer], LABEL)).insert(pya.DText(text, pya.DTrans(point)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, wide_space=None):
        """An array of square cuts centred in a box; the box must hold one at least."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))

        def count(span, gap):
            return int((span + gap) / (size + gap) + 1e-6)

        columns, rows = count(x2 - x1, space), count(y2 - y1, space)
        if wide_space and columns > 3 and rows > 3:
            space = wide_space
            columns, rows = count(x2 - x1, space), count(y2 - y1, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um at ({x1:.3f}, {y1:.3f})")
        left = x1 + GRID * int(((x2 - x1) - columns * size - (columns - 1) * space) / 2 / GRID + 1e-6)
        bottom = y1 + GRID * int(((y2 - y1) - rows * size - (rows - 1) * space) / 2 / GRID + 1e-6)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x1, y1, x2, y2):
        """Cuts from a metal to the next in the overlap box of both."""
        layer, size, space, wide, below, above = CUTS[lower]
        inset = max(below, above)
        self.cuts(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space, wide)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Every metal from bottom to top over one box, with the cuts between them."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            self.via(metal, x1, y1, x2, y2)


class Parts:
    """PCell masters, each made once, with the geometry the routing needs."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def make(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"the library {LIBRARY} has no PCell {name}")
            self.made[key] = cell
        return self.made[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(LAYERS[layer], 0)
        if index is None:
            return []
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda box: box.left)

    def nmos(self, finger, length, fingers):
        """The nmos PCell and the centres of its source and drain strips and gates."""
        cell = self.make("nmos", w=um(finger * fingers), l=um(length), ng=fingers)
        strips = self.shapes(cell, "Metal1")
        gates = self.shapes(cell, "GatPoly")
        active = self.shapes(cell, "Activ")
        if len(strips) != fingers + 1 or len(gates) != fingers or len(active) != 1:
            raise RuntimeError(f"the nmos PCell for w={finger * fingers:g} l={length:g} ng={fingers} has "
                               f"{len(strips)} strips and {len(gates)} gates")
        return cell, active[0], [box.center().x for box in strips], gates


# Row items: each has a width, its extents beyond the active's gate edge and far edge, its straps and a drawing.
# A strap is (x, side, net, start): a Metal2 wire from the via at start (row frame) out to its net's track.

class Transistor:
    """Fingers of one device as one PCell, with a gate contact row and a strap on every strip."""

    def __init__(self, parts, name, finger, length, fingers, gate, a, b, a_side="gate"):
        if not 0.5 <= finger <= 20:
            raise ValueError(f"{name}: a finger of {finger:g} um is outside the drawn range 0.5 to 20 um")
        on_grid(name, finger=finger, l=length)
        self.name = name
        self.finger = finger
        self.fingers = fingers
        self.nets = {"g": gate, "a": a, "b": b}
        self.a_side = a_side
        self.cell, active, self.strips, self.gates = parts.nmos(finger, length, fingers)
        self.origin = active.left
        self.width = active.width()
        self.low = -GATE_EXTENT
        self.high = finger
        self.vias = max(1, min(3, int((finger / 2 - 0.105) / VIA_PITCH + 1e-6)))

    def via_rows(self, side):
        if side == "gate":
            return [0.2 + VIA_PITCH * index for index in range(self.vias)]
        return [self.finger - 0.2 - VIA_PITCH * index for index in range(self.vias)]

    def straps(self, x0):
        found = []
        x0 -= self.origin
        for index, x in enumerate(self.strips):
            net = self.nets["a"] if index % 2 == 0 else self.nets["b"]
            side = self.a_side if index % 2 == 0 else "far"
            rows = self.via_rows(side)
            start = max(rows) + VIA_HALF + 0.05 if side == "gate" else min(rows) - VIA_HALF - 0.05
            found.append((x0 + x, side, net, start))
            if index % 2 == 1:
                found.append((x0 + x, "gate", self.nets["g"], GATE_VIA + VIA_HALF + 0.05))
        return found

    def draw(self, canvas, x0):
        x0 -= self.origin
        canvas.place(self.cell, x0, 0.0)

        # join the gates below the active and contact each one
        centres = [(gate.left + gate.right) / 2 for gate in self.gates]
        left = min(self.gates[0].left, centres[0] - CONTACT / 2 - 0.07)
        right = max(self.gates[-1].right, centres[-1] + CONTACT / 2 + 0.07)
        canvas.box("GatPoly", x0 + left, POLY_BAR[0], x0 + right, POLY_BAR[1])
        for centre in centres:
            canvas.box("Cont", x0 + centre - CONTACT / 2, GATE_CONTACT[0], x0 + centre + CONTACT / 2, GATE_CONTACT[1])
        odd = self.strips[1::2]
        reach = [centres[0] - CONTACT / 2 - 0.05, centres[-1] + CONTACT / 2 + 0.05]
        reach += [odd[0] - VIA_HALF - 0.05, odd[-1] + VIA_HALF + 0.05]
        canvas.box("Metal1", x0 + min(reach), GATE_BAR[0], x0 + max(reach), GATE_BAR[1])
        for x in odd:
            canvas.box("Via1", x0 + x - VIA_HALF, GATE_VIA - VIA_HALF, x0 + x + VIA_HALF, GATE_VIA + VIA_HALF)
        self.draw_pads(canvas, x0)

    def draw_pads(self, canvas, x0):
        """Pad each strip under its vias; x0 is the PCell's origin."""
        for index, x in enumerate(self.strips):
            rows = self.via_rows(self.a_side if index % 2 == 0 else "far")
            canvas.box("Metal1", x0 + x - PAD[0] / 2, min(rows) - PAD[1] / 2, x0 + x + PAD[0] / 2, max(rows) + PAD[1] / 2)
            for y in rows:
                canvas.box("Via1", x0 + x - VIA_HALF, y - VIA_HALF, x0 + x + VIA_HALF, y + VIA_HALF)


class Resistor:
    """An rppd lying along x, its two heads strapped to their nets."""

    def __init__(self, parts, name, width, length, left, right, sides=("gate", "gate")):
        if width < 0.5:
            raise ValueError(f"{name}: an rppd of w={width:g} um leaves no room for a via on its heads")
        on_grid(name, w=width, l=length)
        self.name = name
        self.cell = parts.make("rppd", w=um(width), l=um(length), b=0)
        self.body = (width, length)
        self.nets = (left, right)
        self.sides = sides
        self.width = length + 1.22
        self.low = -0.2
        self.high = width + 0.2
        self.heads = (0.33, length + 0.89)

    def via_rows(self):
        width = self.body[0]
        count = max(1, int((width - 0.14 + 0.22) / VIA_PITCH + 1e-6))
        first = width / 2 - (count - 1) * VIA_PITCH / 2
        return [snap(first + VIA_PITCH * index) for index in range(count)]

    def straps(self, x0):
        rows = self.via_rows()
        found = []
        for head, net, side in zip(self.heads, self.nets, self.sides):
            start = max(rows) + VIA_HALF + 0.05 if side == "gate" else min(rows) - VIA_HALF - 0.05
            found.append((x0 + head, side, net, start))
        return found

    def draw(self, canvas, x0):
        canvas.place(self.cell, x0 + self.body[1] + 0.61, 0.0, rotation=90)
        for head in self.heads:
            for y in self.via_rows():
                canvas.box("Via1", x0 + head - VIA_HALF, y - VIA_HALF, x0 + head + VIA_HALF, y + VIA_HALF)


class Row:
    """Items side by side along x, the active's gate edge of every transistor at y = 0."""

    def __init__(self, items, positions=None, start=0.0):
        self.items = items
        if positions is None:
            positions = []
            x = start
            for item in items:
                positions.append(x)
                x += item.width + GAP
        self.positions = [snap(x) for x in positions]
        self.low = min(item.low for item in items)
        self.high = max(item.high for item in items)
        self.left = min(self.positions)
        self.right = max(x + item.width for item, x in zip(items, self.positions))

    def straps(self):
        found = []
        for item, x in zip(self.items, self.positions):
            found += item.straps(x)
        return found

    def draw(self, canvas):
        for item, x in zip(self.items, self.positions):
            item.draw(canvas, x)


class Track:
    def __init__(self, net, y, width, x1, x2, drawn=True):
        self.net = net
        self.y = y
        self.width = width
        self.x1 = x1
        self.x2 = x2
        self.drawn = drawn

    def reach(self, x):
        self.x1 = min(self.x1, snap(x))
        self.x2 = max(self.x2, snap(x))


class Stack:
    """Rows one above the other, with the Metal3 tracks of each channel between them.

    A row faces 'down' when its gate side is below it. Every strap from the row below a channel must end below every
    strap of another net from the row above it at the same x; the nets of only one side lie nearest that side. Gaps
    widen the space between two given nets that lie next to each other in a channel."""

    def __init__(self, widths=None, order=None, gaps=None):
        self.rows = []
        self.tracks = []
        self.straps = []
        self.ties = []
        self.widths = widths or {}
        self.order = order or []
        self.gaps = gaps or {}
        self.top = 0.0
        self.pending = []

    def width(self, net):
        return self.widths.get(net, TRACK)

    def sort(self, nets):
        return sorted(nets, key=lambda net: (self.order.index(net) if net in self.order else len(self.order), net))

    def add(self, row, facing, tie=False, channel=True):
        """Place a row above the stack's top, with the channel it shares with the row below.

        Without a channel, the row sits on the top, and its straps below go to tracks added by hand."""
        below = self.pending or []
        low_side = "gate" if facing == "down" else "far"
        high_side = "far" if facing == "down" else "gate"
        above = [(x, net) for x, side, net, _ in row.straps() if side == low_side]
        extent = -row.low if low_side == "gate" else row.high
        floor = self.channel(below, above, self.top, tie) if channel else self.top
        base = floor + extent

        # map the row frame into the stack
        if facing == "down":
            transform = pya.DCplxTrans(1.0, 0.0, False, 0.0, base)
            top = base + row.high
        else:
            transform = pya.DCplxTrans(1.0, 0.0, True, 0.0, base)
            top = base - row.low
        self.rows.append((row, transform))
        for x, side, net, start in row.straps():
            y = (transform * pya.DPoint(x, start)).y
            self.straps.append((x, y, net, side == high_side))
        self.pending = [(x, net) for x, side, net, _ in row.straps() if side == high_side]
        self.top = top
        return transform

    def channel(self, below, above, floor, tie=False):
        """Tracks between two rows, and a substrate strip at the bottom if asked; returns the channel's top."""
        lower = {net for _, net in below}
        upper = {net for _, net in above}
        order = self.sort(lower - upper) + self.sort(lower & upper) + self.sort(upper - lower)
        y = floor + EDGE
        placed = {}
        for previous, net in zip([None] + order, order):
            y += self.gaps.get((previous, net), 0.0)
            width = self.width(net)
            placed[net] = y + width / 2
            y += width + TRACK_SPACE
        top = y - TRACK_SPACE + EDGE if order else floor
        if tie:
            bottom = floor + TIE_CLEARANCE
            self.ties.append((bottom, bottom + TIE_HEIGHT))
            top = max(top, bottom + TIE_HEIGHT + TIE_CLEARANCE)

        # check that no two straps of different nets meet
        for x1, net1 in below:
            for x2, net2 in above:
                if abs(x1 - x2) < STRAP + 0.21 and net1 != net2 and placed[net1] >= placed[net2]:
                    raise ValueError(f"straps of {net1} and {net2} cross at x={x1:.3f}")
        for net, y in placed.items():
            xs = [x for x, name in below + above if name == net]
            self.tracks.append(Track(net, y, self.width(net), min(xs) - STRAP, max(xs) + STRAP))
        return top

    def close(self, tie=False):
        """The last row's outer channel."""
        self.top = self.channel(self.pending or [], [], self.top, tie)
        self.pending = None
        return self.top

    def track(self, net, lower=None, upper=None):
        found = [track for track in self.tracks if track.net == net
                 and (lower is None or track.y >= lower) and (upper is None or track.y <= upper)]
        return found

    def draw(self, canvas, left, right):
        """Rows, straps with their Via2, tracks, and substrate strips from left to right."""
        self.draw_rows(canvas)
        for bottom, top in self.ties:
            tie(canvas, left, bottom, right, top)

    def draw_rows(self, canvas):
        for row, transform in self.rows:
            row.draw(canvas.moved(transform))
        by_net = {}
        for track in self.tracks:
            by_net.setdefault(track.net, []).append(track)
        landings = {}
        for x, y, net, upward in self.straps:
            ends = [track for track in by_net[net] if (track.y > y if upward else track.y < y)
                    and (not track.drawn or track.x1 - 1e-6 <= x - STRAP / 2 <= x + STRAP / 2 <= track.x2 + 1e-6)]
            if not ends:
                raise ValueError(f"the strap of {net} at x={x:.3f} meets no track of its net")
            target = min(ends, key=lambda track: abs(track.y - y))
            edge = target.y + target.width / 2 if upward else target.y - target.width / 2
            canvas.box("Metal2", x - STRAP / 2, y, x + STRAP / 2, edge)
            landings.setdefault(id(target), (target, []))[1].append(x)

        # land the straps on their tracks; straps from both sides that nearly meet share one pad
        for target, xs in landings.values():
            low, high = target.y - target.width / 2, target.y + target.width / 2
            xs.sort()
            groups = [[xs[0]]]
            for x in xs[1:]:
                if x - groups[-1][-1] < STRAP + 0.21:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                left, right = group[0] - STRAP / 2, group[-1] + STRAP / 2
                if len(group) > 1:
                    canvas.box("Metal2", left, low, right, high)
                canvas.cuts("Via2", left + 0.005, low + 0.05, right - 0.005, high - 0.05, 0.19, 0.22)
        for track in self.tracks:
            if track.drawn:
                canvas.box("Metal3", track.x1, track.y - track.width / 2, track.x2, track.y + track.width / 2)


def tie(canvas, x1, y1, x2, y2, ends=(0.1, 0.1)):
    """A substrate strip: pSD over the box, Activ, a contact row and Metal1 inside it.

    The ends give how far the contacts keep from each end, so that a strip can overlap another one's end."""
    canvas.box("pSD", x1, y1, x2, y2)
    canvas.box("Activ", x1 + TIE_INSET, y1 + TIE_INSET, x2 - TIE_INSET, y2 - TIE_INSET)
    canvas.box("Metal1", x1 + TIE_INSET, y1 + TIE_INSET, x2 - TIE_INSET, y2 - TIE_INSET)
    inset = TIE_INSET + 0.07
    canvas.cuts("Cont", x1 + ends[0], y1 + inset, x2 - ends[1], y2 - inset, CONTACT, CONTACT_SPACE)


# Bank

def symmetric_order(counts):
    """A palindrome of keys, each as often as counted, spread evenly; odd leftovers go to the middle."""
    halves = {key: count // 2 for key, count in counts.items()}
    total = sum(halves.values())
    half = []
    placed = {key: 0 for key in halves}
    for slot in range(total):
        key = max(sorted(halves), key=lambda item: (halves[item] * (slot + 1) / total - placed[item], halves[item]))
        placed[key] += 1
        half.append(key)
    middle = [key for key in sorted(counts) if counts[key] % 2]
    return half + middle + half[::-1]


class Bank:
    """The bank's units in one row: p and n units alternating in mirrored pairs, bits in a palindrome."""

    def __init__(self, layout, circuits, path, name="cap_bank", labels=True):
        self.layout = layout
        self.parts = Parts(layout)
        ports, devices = subcircuit(circuits, name, path)
        if len(ports) != 7:
            raise NetlistError(f"{path}: {name} has the ports {' '.join(ports)}, not p n bb0 bb1 bb2 bb3 vss")
        self.ports = ports
        self.labels = labels
        self.name = name
        p, n, *bits, vss = ports
        self.inputs = (p, n)
        self.bits = bits
        self.vss = vss

        # sort the units by side and bit line
        units = {p: {}, n: {}}
        for item in devices:
            check_device(item, {"sg13_lv_nmos"})
            drain, gate, source, bulk = item.nodes
            if gate not in units or drain != source or drain not in bits or bulk != vss:
                raise NetlistError(f"{item.where}: {item.name} is no bank unit (gate on {p} or {n}, source and drain "
                                   f"on one bit line, bulk on {vss})")
            units[gate].setdefault(drain, []).append(item)
        counts = {bit: len(units[p].get(bit, [])) for bit in bits}
        if counts != {bit: len(units[n].get(bit, [])) for bit in bits}:
            raise NetlistError(f"{path}: the bank's sides {p} and {n} hold different units")
        self.units = units
        self.counts = counts

    def row_items(self, parts, nets=None, only=None):
        """The units in row order, each on the nets that its ports map to (the bank's own ports by default); with
        only, the units of that input alone, in the same order of bits."""
        nets = nets or {}
        p, n = self.inputs
        order = symmetric_order(self.counts)
        middle = len(order) // 2
        taken = {p: {bit: 0 for bit in self.bits}, n: {bit: 0 for bit in self.bits}}
        items = []
        for slot, bit in enumerate(order):
            sides = (p, n) if slot < middle or (slot == middle and len(order) % 2) else (n, p)
            for side in sides if only is None else (only,):
                unit = self.units[side][bit][taken[side][bit]]
                taken[side][bit] += 1
                fingers = unit.count("ng", 1)
                finger = round(unit.micron("w") / fingers, 6)
                items.append(Transistor(parts, unit.name, finger, unit.micron("l"), fingers, nets.get(side, side),
                                        nets.get(bit, bit), nets.get(bit, bit), a_side="far"))
        return items

    def build(self):
        p, n = self.inputs
        self.cell = self.layout.create_cell(self.name)
        items = self.row_items(self.parts)

        # one row facing up: bit lines and a substrate strip below, inputs above
        widths = {p: INPUT_TRACK, n: INPUT_TRACK}
        widths.update({bit: BIT_TRACK for bit in self.bits})
        stack = Stack(widths, order=[p, n] + self.bits[::-1])
        row = Row(items)
        stack.add(row, "up", tie=True)
        stack.close()
        self.stack = stack
        self.row = row
        self.left = row.left - 2.0
        self.right = row.right + 2.0
        for track in stack.tracks:
            track.reach(self.left)
            track.reach(self.right)
        canvas = Canvas(self.layout, self.cell)
        stack.draw(canvas, self.left, self.right)
        self.edge = (stack.rows[0][1] * pya.DPoint(0, 0)).y
        if self.labels:
            for net in (p, n):
                track = stack.track(net)[0]
                canvas.label("Metal3", net, self.left + 0.5, track.y)
            for net in self.bits:
                track = stack.track(net)[0]
                canvas.label("Metal3", net, self.right - 0.5, track.y)
            bottom, top = stack.ties[0]
            canvas.label("Metal1", self.vss, self.left + 0.5, (bottom + top) / 2)
        return self.cell


def stop(text):
    """Report and end with a failing status; KLayout ends a SystemExit silently with status 0."""
    print(text, file=sys.stderr, flush=True)
    sys.exit(1)


def main(netlist, out):
    try:
        circuits = read_netlist(netlist)
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        bank = Bank(layout, circuits, netlist)
        cell = bank.build()
    except (NetlistError, ValueError) as error:
        stop(f"cap_bank: {error}")
    layout.write(out)
    box = cell.dbbox()
    print(f"wrote {out} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    main(netlist, out)
