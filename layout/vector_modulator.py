# Layout of vector_modulator

import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cap_bank import (BIT_TRACK, CONTACT, GAP, GATE_BAR, GATE_CONTACT, GATE_VIA, INPUT_TRACK, LAYERS, POLY_BAR, STRAP,
                      TIE_HEIGHT, VIA_HALF, Bank, Canvas, NetlistError, Parts, Resistor, Row, Stack, Track, Transistor,
                      check_device, on_grid, read_netlist, snap, stop, subcircuit, symmetric_order, tie, um)

CELLS_PER_ROW = 4
KEEPOUT = 20.0

# track widths by role (um)
OUTPUT_TRACK = 1.0
SIGNAL_TRACK = 1.0

# gate tracks, the extra space between them and between the far one and the next track, the input lines on Metal5
GATE_TRACK = 2.5
TRACK_GAP = 0.3
INPUT_GAP = 2.7
TAIL_GAP = 2.0
INPUT_LINE = 4.0
INPUT_STACK = 3.0

# cascode pieces per device
CASCODE_PIECES = 4

# the pair's outer gate bar, in a row's own frame, and how often each side's bar is strapped (pairs of fingers)
OUTER_BAR = (-2.6, -2.3)
TAP_EVERY = 3
TAP_MARGIN = 2.5

# a dummy's Metal1 from its gate contacts up into its drain strip
DUMMY_LINK = 0.16
DUMMY_REACH = 0.3

# the cascodes' drain tracks, the Metal4 bridges of the tail, extra space around the drain tracks, and the spacing of
# the Metal4 bridges between the pair's and the cascodes' drain tracks and the least room between two of them
DRAIN_TRACK = 2.0
TAIL_BRIDGE = 2.0
DRAIN_GAP = 1.5
BRIDGE_PITCH = 10.0
BRIDGE_SPACE = 0.5

# the crossovers of two tracks: jog and jumper width, the room one takes, and the room left for one between the
# bank's two blocks
TWIST = 2.0
CROSSOVER = 7.0
BLOCK_GAP = 8.0

# output tracks and lanes at +-OUTPUT_OFFSET; the cascode rows start at AXIS on either side
OUTPUT_OFFSET = 1.9
AXIS = 3.2
LANE = 2.0
BRIDGE_STACK = 6.0
BRIDGE_WIDTH = 4.0
TOP_SPACE = 1.64
LANE_STACK_PITCH = 16.0

# Metal4 risers beside the stacks
RISER = 1.0
WIDE_RISER = 2.0
RISER_SPACE = 0.6

# substrate ring around the cell
RING = 1.2
RING_MARGIN = 3.0
PIN_REACH = 3.0

# load resistors and supply bars beside the spiral's feeds
BAR = 3.0

# neutralisers: Metal5 plate beyond the MIM, TopMetal1 top plate inside it, the TopMetal1 leads to the drains, their
# least space, and the room between a plate and the next
PLATE_MARGIN = 0.6
TOP_INSET = 0.275
LEAD = 2.0
TOP_LEAD_SPACE = 1.64
PLATE_GAP = 1.0

PATHS = (
    ("I", ("ip", "in"), ("sign_i", "sign_ib"), "dac_i", "bank_ib"),
    ("Q", ("qp", "qn"), ("sign_q", "sign_qb"), "dac_q", "bank_qb"),
)
OUTPUTS = ("outp", "outn")
SUPPLIES = ("vdd", "vss")


def fail(where, text):
    raise NetlistError(f"{where}: {text}")


def fingers_of(device):
    count = device.count("ng", 1)
    return count, round(device.micron("w") / count, 6), device.micron("l")


def aligned(width, pitch):
    """The least multiple of pitch that holds an item of the given width and the gap after it."""
    return math.ceil((width + GAP) / pitch - 1e-6) * pitch


def split(device, parts, pieces, gate, a, b):
    """A device cut into pieces of nearly equal finger counts, the larger first."""
    count, finger, length = fingers_of(device)
    if count < pieces:
        fail(device.where, f"{device.name} has {count} fingers, fewer than the {pieces} pieces it is drawn in")
    sizes = [count // pieces + (1 if index < count % pieces else 0) for index in range(pieces)]
    return [Transistor(parts, f"{device.name}_{index}", finger, length, size, gate, a, b)
            for index, size in enumerate(sizes)]


def spread(count, places):
    """Which of the places hold one of count items, spread evenly along them."""
    return [count * (index + 1) // places > count * index // places for index in range(places)]


class Interleaved(Transistor):
    """Both devices of a differential pair in one PCell: fingers two at a time on alternate gates, each pair of
    fingers around its own drain strip, so that every inner source strip is shared by a finger of each side and the
    differential current closes there instead of in the tail wiring.

    The gates of one side are joined by a Metal2 bar next to the active, those of the other side by a Metal1 bar
    further out, which their fingers reach under the inner bar; each bar runs the PCell's length and is tapped by a
    few straps."""

    def __init__(self, parts, name, finger, length, counts, slots, gates, drains, source, first, inner):
        if max(counts) > slots:
            raise ValueError(f"{name}: {max(counts)} pairs of fingers of one side do not fit in {slots} places")
        super().__init__(parts, name, finger, length, 4 * slots, gates[0], source, drains[0], a_side="far")
        self.sides = [(first + index) % 2 for index in range(2 * slots)]

        # a side with fewer pairs of fingers than places leaves the rest as dummies, spread along the PCell, with gate,
        # drain and source on the source net
        taken = {side: spread(counts[side], slots) for side in (0, 1)}
        seen = {0: 0, 1: 0}
        self.dummies = set()
        for group, own in enumerate(self.sides):
            if not taken[own][seen[own]]:
                self.dummies.add(group)
            seen[own] += 1
        self.gate_nets = gates
        self.drain_nets = drains
        self.inner = inner
        self.low = OUTER_BAR[0] - 0.05

    def taps(self, side):
        """Drain strips at which a side's bar is strapped: every TAP_EVERY-th pair of fingers of that side, none
        within TAP_MARGIN of the PCell's ends, where the gate tracks may cross over."""
        groups = [index for index, own in enumerate(self.sides) if own == side and index not in self.dummies
                  and TAP_MARGIN <= self.strips[2 * index + 1] - self.origin <= self.width - TAP_MARGIN]
        chosen = groups[TAP_EVERY // 2::TAP_EVERY] or groups[len(groups) // 2:len(groups) // 2 + 1]
        if not chosen:
            raise ValueError(f"{self.name}: no pair of fingers of one side lies clear of the PCell's ends")
        return [self.strips[2 * group + 1] for group in chosen]

    def bar(self, side):
        """The y of a side's via row and of its Metal1 bar."""
        if side == self.inner:
            return GATE_VIA, GATE_BAR
        return (OUTER_BAR[0] + OUTER_BAR[1]) / 2, (OUTER_BAR[0] + 0.02, OUTER_BAR[1] - 0.02)

    def straps(self, x0):
        found = []
        for x, side, net, start in super().straps(x0):
            index = int(round((x - x0 + self.origin - self.strips[0]) / (self.strips[1] - self.strips[0])))
            if side == "far":
                if index % 2:
                    net = self.nets["a"] if index // 2 in self.dummies else self.drain_nets[self.sides[index // 2]]
                found.append((x, side, net, start))
        for side in (0, 1):
            via, _ = self.bar(side)
            for x in self.taps(side):
                found.append((x0 - self.origin + x, "gate", self.gate_nets[side], via + VIA_HALF + 0.05))
        return found

    def draw(self, canvas, x0):
        x0 -= self.origin
        canvas.place(self.cell, x0, 0.0)

        # a poly bar with a contact on each gate for every pair of fingers, the outer side's fingers run out first
        for side in (0, 1):
            outer = side != self.inner
            poly = OUTER_BAR if outer else POLY_BAR
            contact = (poly[0] + 0.07, poly[1] - 0.07) if outer else GATE_CONTACT
            centres = []
            for group, own in enumerate(self.sides):
                if own != side or group in self.dummies:
                    continue
                centres += self.gate_bar(canvas, x0, group, poly, contact, outer)

            # outside, one Metal1 bar over the side's contacts with Via1 at its taps; inside, a Metal1 piece over each
            # pair of fingers, Via1 at its drain strip, and one Metal2 bar over them all
            via, metal = self.bar(side)
            taps = self.taps(side)
            if outer:
                reach = [centres[0] - CONTACT / 2 - 0.05, centres[-1] + CONTACT / 2 + 0.05,
                         taps[0] - VIA_HALF - 0.05, taps[-1] + VIA_HALF + 0.05]
                canvas.box("Metal1", x0 + min(reach), metal[0], x0 + max(reach), metal[1])
                for x in taps:
                    canvas.box("Via1", x0 + x - VIA_HALF, via - VIA_HALF, x0 + x + VIA_HALF, via + VIA_HALF)
                continue
            drains = [self.strips[2 * group + 1] for group, own in enumerate(self.sides)
                      if own == side and group not in self.dummies]
            for first_gate, drain in zip(centres[::2], drains):
                reach = [first_gate - CONTACT / 2 - 0.05, first_gate + 0.51 + CONTACT / 2 + 0.05]
                canvas.box("Metal1", x0 + min(reach), metal[0], x0 + max(reach), metal[1])
                canvas.box("Via1", x0 + drain - VIA_HALF, via - VIA_HALF, x0 + drain + VIA_HALF, via + VIA_HALF)
            canvas.box("Metal2", x0 + drains[0] - VIA_HALF - 0.05, metal[0], x0 + drains[-1] + VIA_HALF + 0.05, metal[1])

        # join each dummy's gates by an inner poly bar, and its contacts by Metal1 up to its drain strip
        for group in sorted(self.dummies):
            middles = self.gate_bar(canvas, x0, group, POLY_BAR, GATE_CONTACT, outer=False)
            drain = self.strips[2 * group + 1]
            canvas.box("Metal1", x0 + middles[0] - CONTACT / 2 - 0.05, GATE_BAR[0], x0 + middles[1] + CONTACT / 2 + 0.05,
                       GATE_BAR[1])
            canvas.box("Metal1", x0 + drain - DUMMY_LINK / 2, GATE_BAR[0], x0 + drain + DUMMY_LINK / 2, DUMMY_REACH)
        self.draw_pads(canvas, x0)

    def gate_bar(self, canvas, x0, group, poly, contact, outer):
        """The poly bar and gate contacts of one pair of fingers, the fingers run out to an outer bar; returns the
        gates' middles."""
        gates = self.gates[2 * group:2 * group + 2]
        middles = [(gate.left + gate.right) / 2 for gate in gates]
        left = min(gates[0].left, middles[0] - CONTACT / 2 - 0.07)
        right = max(gates[1].right, middles[1] + CONTACT / 2 + 0.07)
        canvas.box("GatPoly", x0 + left, poly[0], x0 + right, poly[1])
        for gate, middle in zip(gates, middles):
            if outer:
                canvas.box("GatPoly", x0 + gate.left, poly[1] - 0.01, x0 + gate.right, gate.bottom + 0.01)
            canvas.box("Cont", x0 + middle - CONTACT / 2, contact[0], x0 + middle + CONTACT / 2, contact[1])
        return middles


class Path:
    """One path's devices, found by their connections from the ports."""

    def __init__(self, name, inputs, signs, dac, bank, devices, ports, used):
        self.name = name
        self.inputs = inputs
        self.signs = signs
        self.bank_bits = sorted((port for port in ports if re.fullmatch(re.escape(bank) + r"\d+", port)),
                                key=lambda port: int(port[len(bank):]))
        self.dac_bits = {int(port[len(dac):]): port for port in ports if re.fullmatch(re.escape(dac) + r"\d+", port)}
        if not self.dac_bits or not self.bank_bits:
            raise NetlistError(f"the modulator has no ports {dac}0... or {bank}0...")
        nmos = [item for item in devices if item.model == "sg13_lv_nmos" and item.name not in used]

        # pair: a gate on each input, one tail
        self.pair = {}
        for side, net in zip("pn", inputs):
            found = [item for item in nmos if item.nodes[1] == net]
            if len(found) != 1:
                raise NetlistError(f"{len(found)} devices have their gate on {net}; the pair needs one")
            self.pair[side] = found[0]
        tails = {self.pair["p"].nodes[2], self.pair["n"].nodes[2]}
        if len(tails) != 1:
            fail(self.pair["p"].where, f"the {name} pair has two sources {sorted(tails)}")
        self.tail = tails.pop()
        self.drains = {side: self.pair[side].nodes[0] for side in "pn"}

        # cascodes: source on a pair drain, gate on a sign line, drain on an output
        self.cascodes = {}
        for item in nmos:
            if item.nodes[1] in signs and item.nodes[2] in self.drains.values():
                side = "p" if item.nodes[2] == self.drains["p"] else "n"
                key = (side, signs.index(item.nodes[1]))
                if key in self.cascodes or item.nodes[0] not in OUTPUTS:
                    fail(item.where, f"{item.name} is no sign cascode of the {name} path")
                self.cascodes[key] = item
        if len(self.cascodes) != 4:
            raise NetlistError(f"the {name} path has {len(self.cascodes)} sign cascodes, not 4")

        # DAC: switches from the tail on the bit lines, unit sources below them on one gate line
        self.switches = {}
        self.units = {}
        self.nodes = {}
        gates = set()
        for item in nmos:
            if item.nodes[1] in self.dac_bits.values():
                bit = int(item.nodes[1][len(dac):])
                if self.tail not in (item.nodes[0], item.nodes[2]):
                    fail(item.where, f"{item.name} switches {item.nodes[1]} but does not reach the tail {self.tail}")
                node = item.nodes[2] if item.nodes[0] == self.tail else item.nodes[0]
                if self.nodes.setdefault(bit, node) != node:
                    fail(item.where, f"the switches of {item.nodes[1]} lead to two nodes")
                self.switches.setdefault(bit, []).append(item)
        for item in nmos:
            for bit, node in self.nodes.items():
                if item.nodes[0] == node and item.nodes[2] != self.tail and item not in self.switches[bit]:
                    self.units.setdefault(bit, []).append(item)
                    gates.add(item.nodes[1])
                    if item.nodes[2] != "vss":
                        fail(item.where, f"the DAC unit {item.name} has its source on {item.nodes[2]}, not vss")
        if set(self.switches) != set(self.dac_bits) or set(self.units) != set(self.dac_bits):
            raise NetlistError(f"the {name} DAC lacks a switch or a unit source on some of {sorted(self.dac_bits.values())}")
        if len(gates) != 1:
            raise NetlistError(f"the {name} DAC units sit on the gate lines {sorted(gates)}; one line is drawn")
        self.gate = gates.pop()
        self.bank = None
        for item in devices:
            if item.model == "cap_bank" and item.nodes[:2] == list(inputs):
                self.bank = item
        if self.bank is None:
            raise NetlistError(f"no cap_bank instance sits on {inputs[0]} and {inputs[1]}")
        if sorted(self.bank.nodes[2:-1]) != sorted(self.bank_bits):
            fail(self.bank.where, f"{self.bank.name} has the bit lines {self.bank.nodes[2:-1]}, not {self.bank_bits}")

        # neutralisers, none or one on each input, from that input's gate to the other side's drain
        self.neutralisers = {}
        for item in devices:
            if item.model != "cap_cmim" or not set(item.nodes) & set(inputs):
                continue
            for side, other in (("p", "n"), ("n", "p")):
                if set(item.nodes) == {self.pair[side].nodes[1], self.drains[other]}:
                    if side in self.neutralisers:
                        fail(item.where, f"the {name} path has a second neutraliser on {self.pair[side].nodes[1]}")
                    self.neutralisers[side] = item
                    break
            else:
                fail(item.where, f"{item.name} joins {item.nodes}, not a gate of the {name} pair and the other drain")
        if len(self.neutralisers) == 1:
            raise NetlistError(f"the {name} path has a neutraliser on one input only")
        sizes = {(item.params["w"], item.params["l"]) for item in self.neutralisers.values()}
        if len(sizes) > 1:
            raise NetlistError(f"the {name} path's neutralisers differ in size")

    def members(self):
        found = list(self.pair.values()) + list(self.cascodes.values()) + list(self.neutralisers.values())
        for bit in self.switches:
            found += self.switches[bit] + self.units[bit]
        return found + [self.bank]


class Modulator:
    def __init__(self, layout, circuits, path, bank_path):
        self.layout = layout
        self.bank_path = bank_path
        self.parts = Parts(layout)
        self.ports, devices = subcircuit(circuits, "vector_modulator", path)
        self.circuits = circuits
        for net in [net for _, inputs, signs, _, _ in PATHS for net in inputs + signs] + list(OUTPUTS + SUPPLIES) + \
                ["vcm", "iref", "irep"]:
            if net not in self.ports:
                raise NetlistError(f"{path}: vector_modulator has no port {net}")
        for item in devices:
            if item.model == "cap_bank":
                if len(item.nodes) != 7 or item.nodes[-1] != "vss":
                    fail(item.where, f"{item.name} is no cap_bank on the ports p n bb0 bb1 bb2 bb3 vss")
            else:
                check_device(item, {"sg13_lv_nmos", "rppd", "inductor3", "cap_cmim"})
                if item.model == "sg13_lv_nmos" and item.nodes[3] != "vss":
                    fail(item.where, f"{item.name} has its bulk on {item.nodes[3]}; every nmos here sits in the substrate")
                if item.model == "rppd" and item.nodes[2] != "vss":
                    fail(item.where, f"{item.name} has its body on {item.nodes[2]}, not vss")
        used = set()
        self.paths = []
        for name, inputs, signs, dac, bank in PATHS:
            path_devices = Path(name, inputs, signs, dac, bank, devices, self.ports, used)
            used |= {item.name for item in path_devices.members()}
            self.paths.append(path_devices)
        if self.paths[0].gate != self.paths[1].gate:
            raise NetlistError("the I and Q DACs sit on two gate lines")
        if len({len(path.neutralisers) for path in self.paths}) != 1:
            raise NetlistError("one path has neutralisers and the other has none")
        self.gate = self.paths[0].gate

        # spiral and loads at the outputs
        coils = [item for item in devices if item.model == "inductor3"]
        if len(coils) != 1 or coils[0].nodes[0] not in OUTPUTS or coils[0].nodes[2] not in OUTPUTS \
                or coils[0].nodes[0] == coils[0].nodes[2] or coils[0].nodes[1] != "vdd":
            raise NetlistError("the modulator needs one inductor3 from outp to outn with its centre tap on vdd")
        self.spiral = coils[0]
        self.loads = {}
        for item in devices:
            if item.model == "rppd" and set(item.nodes[:2]) & set(OUTPUTS):
                output = (set(item.nodes[:2]) & set(OUTPUTS)).pop()
                if set(item.nodes[:2]) != {output, "vdd"} or output in self.loads:
                    fail(item.where, f"{item.name} is no load from an output to vdd")
                self.loads[output] = item
        if set(self.loads) != set(OUTPUTS):
            raise NetlistError("the modulator needs one rppd load from each output to vdd")
        used |= {self.spiral.name} | {item.name for item in self.loads.values()}

        # reference cell: a unit source and a switch above it, drawn in the Q DAC; the rest in one row
        rest = [item for item in devices if item.name not in used]
        self.reference = None
        for unit in rest:
            if unit.model == "sg13_lv_nmos" and unit.nodes[1] == self.gate and unit.nodes[2] == "vss":
                above = [item for item in rest if item.model == "sg13_lv_nmos" and item is not unit
                         and unit.nodes[0] in (item.nodes[0], item.nodes[2])]
                if len(above) == 1 and self.reference is None:
                    self.reference = (above[0], unit)
        if self.reference is None:
            raise NetlistError("no reference branch (a unit source on the DAC gate line under a switch) was found")
        self.others = [item for item in rest if item not in self.reference]
        for item in self.others:
            if item.model == "cap_bank":
                fail(item.where, f"{item.name} sits on no path's inputs")

    # DAC cells: (switch, unit) pieces of the unit size

    def cells(self, path, reference):
        bits = sorted(path.dac_bits)
        low = bits[0]
        unit_fingers, unit_finger, unit_length = fingers_of(path.units[low][0])
        counts = {}
        switches = {}
        for bit in bits:
            total = 0
            for item in path.units[bit]:
                fingers, finger, length = fingers_of(item)
                if abs(finger - unit_finger) > 1e-6 or abs(length - unit_length) > 1e-6:
                    fail(item.where, f"{item.name} has fingers of {finger:g} x {length:g} um, unlike the DAC unit")
                total += fingers
            if total % unit_fingers:
                fail(path.units[bit][0].where, f"bit {bit} holds {total} unit fingers, no multiple of {unit_fingers}")
            counts[bit] = total // unit_fingers
            total = 0
            shapes = set()
            for item in path.switches[bit]:
                fingers, finger, length = fingers_of(item)
                shapes.add((finger, length))
                total += fingers
            if len(shapes) != 1 or total % counts[bit]:
                fail(path.switches[bit][0].where, f"the switches of bit {bit} do not split into {counts[bit]} equal parts")
            switches[bit] = (total // counts[bit],) + shapes.pop()
        node = {bit: path.nodes[bit] for bit in bits}

        def cell(bit):
            fingers, finger, length = switches[bit]
            return (Transistor(self.parts, f"S{path.name}{bit}", finger, length, fingers, path.dac_bits[bit],
                               path.tail, node[bit]),
                    Transistor(self.parts, f"D{path.name}{bit}", unit_finger, unit_length, unit_fingers, self.gate,
                               "vss", node[bit]))

        # the reference cell in Q; a shorted copy in I keeps the two arrays alike
        switch, unit = self.reference
        s_fingers, s_finger, s_length = fingers_of(switch)
        u_fingers, u_finger, u_length = fingers_of(unit)
        middle = unit.nodes[0]
        top = switch.nodes[2] if switch.nodes[0] == middle else switch.nodes[0]
        if reference:
            spare = (Transistor(self.parts, switch.name, s_finger, s_length, s_fingers, switch.nodes[1], top, middle),
                     Transistor(self.parts, unit.name, u_finger, u_length, u_fingers, unit.nodes[1], "vss", middle))
        else:
            spare = (Transistor(self.parts, "dummy_switch", s_finger, s_length, s_fingers, "vss", "vss", "vss"),
                     Transistor(self.parts, "dummy_unit", u_finger, u_length, u_fingers, "vss", "vss", "vss"))

        # whole rows of one bit spread evenly; the rest and the reference in the outer rows
        full = {bit: counts[bit] // CELLS_PER_ROW for bit in bits if counts[bit] >= CELLS_PER_ROW}
        rows = [[cell(bit) for _ in range(CELLS_PER_ROW)] for bit in symmetric_order(full)]
        left = {bit: counts[bit] - CELLS_PER_ROW * full.get(bit, 0) for bit in bits}
        left = {bit: count for bit, count in left.items() if count}
        keys = symmetric_order({**{("bit", bit): count for bit, count in left.items()}, ("spare",): 1})
        loose = [cell(key[1]) if key[0] == "bit" else spare for key in keys]
        for start in range(0, len(loose), CELLS_PER_ROW):
            rows.append(loose[start:start + CELLS_PER_ROW])
        return rows

    # One half: cascodes at the axis, the pair and the bank units, then the DAC rows outward

    def half(self, path, reference):
        d_p, d_n = path.drains["p"], path.drains["n"]
        nets = dict(zip(self.bank.ports, path.bank.nodes))
        bits = [nets[bit] for bit in self.bank.bits]
        widths = {OUTPUTS[0]: OUTPUT_TRACK, OUTPUTS[1]: OUTPUT_TRACK, path.tail: SIGNAL_TRACK, "vss": SIGNAL_TRACK}
        widths.update({net: GATE_TRACK for net in path.inputs})
        widths.update({net: DRAIN_TRACK for net in path.drains.values()})
        widths.update({net: BIT_TRACK for net in bits})

        # the reference cell's middle node as wide as vss, which the shorted copy in I puts in its place
        widths[self.reference[1].nodes[0]] = SIGNAL_TRACK

        # the pair's drains land on tracks of their own next to it, named apart so that the channel keeps them there
        own = {net: net + "'" for net in (d_p, d_n)}
        widths.update({net: SIGNAL_TRACK for net in own.values()})
        # the pair's drain tracks lie in the opposite order to the cascodes', so that each drain passes one jumper
        order = list(path.inputs) + list(path.signs) + [d_p, d_n] + bits[::-1] + [own[d_n], own[d_p], path.tail]
        gaps = {(None, path.inputs[0]): 5 * TRACK_GAP, tuple(path.inputs): INPUT_GAP,
                (path.inputs[1], path.tail): TAIL_GAP, (path.signs[1], d_p): DRAIN_GAP, (d_p, d_n): DRAIN_GAP,
                (d_n, bits[-1]): DRAIN_GAP, (bits[0], own[d_n]): DRAIN_GAP, (own[d_n], own[d_p]): DRAIN_GAP,
                (own[d_p], path.tail): DRAIN_GAP}
        stack = Stack(widths, order, gaps)

        # cascodes in pieces, mirrored about the middle, every piece on one grid of two strip pitches, so that each
        # drain strap of the pair lands over a cascode gate strap; the order puts the p and n pieces of one sign at
        # about equal distances from the pair at the left end
        pieces = {}
        for key, item in path.cascodes.items():
            pieces[key] = split(item, self.parts, CASCODE_PIECES, item.nodes[1], item.nodes[2], item.nodes[0])
        left = [("n", 0), ("p", 0), ("p", 0), ("n", 0), ("n", 1), ("p", 1), ("n", 1), ("p", 1)]
        taken = {key: 0 for key in pieces}
        cascode_items = []
        for key in left + left[::-1]:
            cascode_items.append(pieces[key][taken[key]])
            taken[key] += 1
        if any(count != CASCODE_PIECES for count in taken.values()):
            raise ValueError(f"the {path.name} cascodes do not fill the sequence of pieces")
        first = cascode_items[0]
        pitch = 2 * (first.strips[1] - first.strips[0])
        step = aligned(max(item.width for item in cascode_items), pitch)
        middle = len(cascode_items) // 2
        room = math.ceil((CROSSOVER - (step - first.width)) / pitch - 1e-6) * pitch
        start = snap(-(step * (len(cascode_items) - 1) + room + cascode_items[-1].width) / 2)
        cascode_at = [start + step * index + (room if index >= middle else 0.0) for index in range(len(cascode_items))]

        # pair: two PCells with one sequence of finger pairs from the left end of the cascodes, the p gates' bar inside
        # in the first and outside in the second; then the bank's n units and its p units, each block under the gate
        # track that lies nearer to it
        _, finger, length = fingers_of(path.pair["p"])
        groups = []
        for side in "pn":
            fingers, other_finger, other_length = fingers_of(path.pair[side])
            if (other_finger, other_length) != (finger, length):
                fail(path.pair[side].where, f"the {path.name} pair devices differ in finger width or length")
            if fingers % 2:
                fail(path.pair[side].where, f"{path.pair[side].name} has {fingers} fingers, no whole count of finger pairs")
            groups.append(fingers // 2)
        slots = (max(groups) + 1) // 2
        pair = [Interleaved(self.parts, f"{path.pair['p'].name}_{path.pair['n'].name}_{index}", finger, length,
                            [(count + 1 - index) // 2 for count in groups], slots, tuple(path.inputs),
                            (own[d_p], own[d_n]), path.tail, first=0, inner=index) for index in range(2)]
        if abs(pair[0].strips[1] - pair[0].strips[0] - pitch / 2) > 1e-6:
            raise ValueError(f"the {path.name} pair and its cascodes have unlike strip pitches")
        x = start - first.origin + first.strips[0] + pair[0].origin - pair[0].strips[0]
        items, at = [], []
        for item in pair:
            items.append(item)
            at.append(x)
            x += aligned(item.width + CROSSOVER, pitch)
        twists = [(at[0] + pair[0].width + at[1]) / 2]
        pair_at = at[:]
        x = at[-1] + pair[-1].width + GAP
        p_units, n_units = (self.bank.row_items(self.parts, nets, only=side) for side in self.bank.inputs)
        for block in (n_units, p_units):
            for item in block:
                items.append(item)
                at.append(x)
                x += item.width + GAP
            if block is n_units:
                twists.append(x - GAP + BLOCK_GAP / 2)
                x += BLOCK_GAP - GAP
        stack.top = AXIS
        stack.add(Row(cascode_items, cascode_at), "up", channel=False)
        stack.add(Row(items, at), "up")

        # DAC rows, aligned cell by cell and centred
        dac = self.cells(path, reference)
        width = max(sum(piece.width for piece in cell) + GAP * len(cell) for row in dac for cell in row)
        for index, cells in enumerate(dac):
            items, at = [], []
            x = -width * CELLS_PER_ROW / 2
            for cell in cells:
                start = x
                for piece in cell:
                    items.append(piece)
                    at.append(start)
                    start += piece.width + GAP
                x += width
            # a substrate strip in the pair's gate channel too, which lies too far from the axis and the DAC's strips
            facing = "down" if index % 2 == 0 else "up"
            stack.add(Row(items, at), facing, tie=(facing == "up" or index == 0))
        stack.close()

        # give each differential pair of tracks one length, and swap the gate tracks in the middle of the pair
        for pair_nets in (path.inputs, (d_p, d_n), tuple(own.values())):
            tracks = [stack.track(net)[0] for net in pair_nets]
            for track in tracks:
                track.reach(min(other.x1 for other in tracks))
                track.reach(max(other.x2 for other in tracks))
        stack.shapes = []
        for x in twists:
            stack.shapes += self.cross(stack, path.inputs, x)
        stack.shapes += self.cross(stack, tuple(own.values()), twists[0])
        crossings = twists + [(cascode_at[middle - 1] + first.width + cascode_at[middle]) / 2]
        stack.shapes += self.cross(stack, (d_p, d_n), crossings[-1])

        # bridge the pair's source track in Metal4 over the pair to the first DAC row's tail track, so that the tail
        # current reaches the DAC without the long way round through the riser
        tails = sorted(stack.track(path.tail), key=lambda track: track.y)[:2]
        for item, x in zip(pair, pair_at):
            for share in (0.2, 0.5, 0.8):
                middle = snap(x + item.width * share)
                if abs(middle - twists[0]) < CROSSOVER:
                    continue
                box = (middle - TAIL_BRIDGE / 2, tails[0].y - tails[0].width / 2, middle + TAIL_BRIDGE / 2,
                       tails[1].y + tails[1].width / 2)
                stack.shapes.append(("Metal4", box))
                for track in tails:
                    stack.shapes.append(("Via3", (box[0], track.y - track.width / 2, box[2], track.y + track.width / 2)))

        # bridge each drain's own tracks to its cascode track in Metal4, the two drains' bridges staggered and clear
        # of every crossover, each to the part of the cascode track that passes over it
        bridged = []
        for index, net in enumerate((d_p, d_n)):
            for near in stack.track(own[net]):
                count = max(1, int((near.x2 - near.x1) / BRIDGE_PITCH))
                step = (near.x2 - near.x1 - SIGNAL_TRACK) / count
                placed = 0
                spots = [snap(near.x1 + step * (slot + 0.25 + 0.5 * index)) for slot in range(count)]
                # a short track whose regular spots are all taken tries every um along it, for one bridge
                spots += [snap(near.x1 + offset) for offset in range(int(near.x2 - near.x1 - SIGNAL_TRACK) + 1)]
                for number, x in enumerate(spots):
                    if number >= count and placed:
                        break
                    if any(abs(x + SIGNAL_TRACK / 2 - crossing) < CROSSOVER for crossing in crossings):
                        continue
                    if any(abs(x - other) < SIGNAL_TRACK + BRIDGE_SPACE for other in bridged):
                        continue
                    over = [track for track in stack.track(net) if track.x1 <= x and x + SIGNAL_TRACK <= track.x2]
                    if not over:
                        continue
                    far = over[0]
                    bridged.append(x)
                    placed += 1
                    low, high = sorted((near, far), key=lambda track: track.y)
                    stack.shapes.append(("Metal4", (x, low.y - low.width / 2, x + SIGNAL_TRACK,
                                                    high.y + high.width / 2)))
                    for track in (near, far):
                        box = (x, track.y - track.width / 2, x + SIGNAL_TRACK, track.y + track.width / 2)
                        stack.shapes.append(("Via3", box))
                if not placed:
                    raise ValueError(f"the {path.name} track of {own[net]} from x={near.x1:.3f} to {near.x2:.3f} has no "
                                     f"place for a bridge to {net}")

        # the axis tracks, drawn once for both halves: outp above the axis, so below it in Q's mirrored frame
        side = -1.0 if reference else 1.0
        stack.tracks.append(Track(OUTPUTS[0], side * OUTPUT_OFFSET, OUTPUT_TRACK, 0.0, 0.0, drawn=False))
        stack.tracks.append(Track(OUTPUTS[1], -side * OUTPUT_OFFSET, OUTPUT_TRACK, 0.0, 0.0, drawn=False))
        return stack

    def cross(self, stack, nets, x):
        """Swap two neighbouring tracks at x: the near one steps across in Metal3, the far one passes over it in
        Metal4 at mid-height, which overlaps nothing of the other net but its step. Returns the crossover's shapes;
        the tracks' right parts become tracks of their own."""
        found = [[track for track in stack.track(net) if track.x1 < x < track.x2] for net in nets]
        if any(len(tracks) != 1 for tracks in found):
            raise ValueError(f"the tracks of {' and '.join(nets)} do not both pass their crossover at x={x:.3f}")
        near, far = sorted((tracks[0] for tracks in found), key=lambda track: track.y)
        if near.x2 < x + CROSSOVER or far.x2 < x + CROSSOVER:
            raise ValueError(f"the tracks of {near.net} and {far.net} end before their crossover at x={x:.3f}")
        band = min(TWIST, snap(far.y - near.y - (near.width + far.width) / 2 - 2 * TRACK_GAP))
        if band < 0.5:
            raise ValueError(f"the tracks of {near.net} and {far.net} lie too close for a crossover")
        jog = snap(x - near.width / 2)
        left = snap(jog - TRACK_GAP - TWIST)
        right = snap(jog + near.width + TRACK_GAP)
        middle = snap((near.y + far.y) / 2)
        half = TWIST / 2
        stack.tracks.append(Track(near.net, far.y, near.width, jog, near.x2))
        stack.tracks.append(Track(far.net, near.y, far.width, right, far.x2))
        near.x2 = jog + near.width
        far.x2 = left + TWIST
        return [("Metal3", (jog, near.y - near.width / 2, jog + near.width, far.y + far.width / 2)),
                ("Metal3", (left, far.y - half, left + TWIST, far.y + half)),
                ("Metal3", (right, near.y - half, right + TWIST, near.y + half)),
                ("Metal4", (left, middle - band / 2, left + TWIST, far.y + half)),
                ("Metal4", (left, middle - band / 2, right + TWIST, middle + band / 2)),
                ("Metal4", (right, near.y - half, right + TWIST, middle + band / 2)),
                ("Via3", (left, far.y - half, left + TWIST, far.y + half)),
                ("Via3", (right, near.y - half, right + TWIST, near.y + half))]

    # Floorplan: I above the axis, Q mirrored below it, risers and inputs at the left, loads, spiral and outputs at
    # the right, the reference row below the Q output load

    def build(self):
        self.cell = self.layout.create_cell("vector_modulator")
        self.canvas = Canvas(self.layout, self.cell)
        self.bank = Bank(self.layout, self.circuits, self.bank_path, name=self.paths[0].bank.model, labels=False)
        self.risers = []
        self.feeds = []
        self.halves = []
        for path, mirror in zip(self.paths, (False, True)):
            stack = self.half(path, reference=mirror)
            self.halves.append(Half(path, stack, pya.DCplxTrans(1.0, 0.0, mirror, 0.0, 0.0)))
        self.check_axis()
        rows = [row for half in self.halves for row, _ in half.stack.rows]
        self.left = min(row.left for row in rows)
        self.right = max(row.right for row in rows)

        # gate tracks from the inputs' via stacks, just left of the rows, and with neutralisers the cascode side's
        # drain tracks to stacks in the same column
        self.input_x = self.left - 1.0
        for half in self.halves:
            for net in half.path.inputs:
                track = half.stack.track(net)[0]
                track.reach(self.input_x - INPUT_STACK)
                half.inputs.append((net, track.y, track.width))
            if half.path.neutralisers:
                for net in half.path.drains.values():
                    track = min(half.stack.track(net), key=lambda track: track.x1)
                    track.reach(self.input_x - INPUT_STACK)
                    half.drain_ends[net] = track
        self.place_left_risers(self.input_x - INPUT_STACK - 1.5)
        slots = self.right_slots(self.right + 1.5)
        self.place_outputs()
        self.place_reference()
        self.place_right_risers(slots)
        self.finish()
        return self.cell

    def place_left_risers(self, x):
        """Tail, shared bit nodes, DAC bit lines, sign lines and bank bit lines of each half, one column each,
        outward."""
        columns = []
        for half in self.halves:
            path, stack = half.path, half.stack
            nets = [path.tail]
            nets += sorted(net for net in set(path.nodes.values()) if len(stack.track(net)) > 1)
            nets += [path.dac_bits[bit] for bit in sorted(path.dac_bits)] + list(path.signs) + path.bank_bits
            columns.append(nets)
        for index in range(max(len(nets) for nets in columns)):
            size = max(WIDE_RISER if nets[index] == half.path.tail else RISER
                       for nets, half in zip(columns, self.halves) if index < len(nets))
            for nets, half in zip(columns, self.halves):
                if index < len(nets):
                    pin = nets[index] in half.path.dac_bits.values() or nets[index] in half.path.signs \
                        or nets[index] in half.path.bank_bits
                    self.riser(half, nets[index], x - size / 2, size, pin=pin)
            x -= size + RISER_SPACE
        return x

    def right_slots(self, x):
        """Columns for vss and the DAC gate line in both halves, and the reference cell's own nets in Q."""
        switch, unit = self.reference
        upper = switch.nodes[2] if switch.nodes[0] == unit.nodes[0] else switch.nodes[0]
        slots = []
        for net, size, halves in (("vss", WIDE_RISER, self.halves), (self.gate, RISER, self.halves),
                                  (upper, RISER, self.halves[1:]), (switch.nodes[1], RISER, self.halves[1:])):
            slots.append((net, x + size / 2, size, halves))
            x += size + RISER_SPACE
        self.right_edge = x
        self.supply_x = slots[-1][1]
        return slots

    def place_right_risers(self, slots):
        for net, x, size, halves in slots:
            for half in halves:
                points = [self.level] if net == "vdd" else []
                self.riser(half, net, x, size, pin=(net == "vdd"), axis=(len(halves) == 2), points=points,
                           ring=(net == "vss"))

    def place_outputs(self):
        """Loads over the output lanes, the supply bars above them and the spiral beyond its keep-out."""
        canvas = self.canvas
        w, s, d = (self.spiral.micron(key) for key in ("w", "s", "d"))
        turns = self.spiral.count("nr_r")
        coil = self.parts.make("inductor3", w=um(w), s=um(s), d=um(d), nr_r=turns)
        dbu = self.layout.dbu
        marker = pya.Region(coil.begin_shapes_rec(self.layout.layer(27, 0))).bbox().to_dtype(dbu)
        pins = sorted((polygon.bbox().to_dtype(dbu) for polygon in
                       pya.Region(coil.begin_shapes_rec(self.layout.layer(LAYERS["TopMetal1"], 2))).merged().each()),
                      key=lambda box: box.left)
        centre = pya.Region(coil.begin_shapes_rec(self.layout.layer(LAYERS["TopMetal2"], 2))).bbox().to_dtype(dbu)
        if len(pins) != 2:
            raise RuntimeError("the inductor3 PCell has no two TopMetal1 pins")

        # refuse a d that the PCell would raise: a coil 1 um larger inside must grow 1 um outside
        probe = self.layout.create_cell("inductor3", "SG13_dev", {"w": um(w), "s": um(s), "d": um(d + 1.0), "nr_r": turns})
        grown = pya.Region(probe.begin_shapes_rec(self.layout.layer(27, 0))).bbox().to_dtype(dbu).width() - marker.width()
        self.layout.delete_cell(probe.cell_index())
        if abs(grown - 1.0) > 0.01:
            fail(self.spiral.where, f"{self.spiral.name} has d={d:g} um, under the least inner diameter that inductor3 "
                                    f"draws for w={w:g} s={s:g} nr_r={turns}; the PCell would draw a larger coil")

        lengths = {net: item.micron("l") for net, item in self.loads.items()}
        lift = OUTPUT_OFFSET + LANE / 2 + 0.7
        self.level = lift + max(lengths.values()) + 0.43 + 1.2 + BAR / 2
        load_x = self.right_edge + 2.5
        self.coil_x = snap(max(self.right_edge - marker.left + KEEPOUT + 1.0,
                               load_x + max(item.micron("w") for item in self.loads.values()) + 4.0 - pins[0].left))
        self.coil_y = snap(self.level + BAR / 2 + KEEPOUT + 2.0 - marker.bottom)
        self.coil = (coil, marker)

        # loads: lower head into the lane, upper head into the bar
        for net, flip in zip(OUTPUTS, (self.halves[0].flip, self.halves[1].flip)):
            item = self.loads[net]
            width, length = item.micron("w"), item.micron("l")
            on_grid(item.name, w=width, l=length)
            draw = canvas.moved(flip)
            draw.place(self.parts.make("rppd", w=um(width), l=um(length), b=0), load_x, lift)
            draw.stack("Metal1", "TopMetal1", load_x + 0.02, OUTPUT_OFFSET, load_x + width - 0.02, lift - 0.13)
            draw.stack("Metal1", "TopMetal2", load_x + 0.02, lift + length + 0.13, load_x + width - 0.02,
                       self.level + BAR / 2)
        reach = self.coil_x + centre.right
        canvas.box("TopMetal2", load_x, self.level - BAR / 2, reach, self.level + BAR / 2)
        canvas.box("TopMetal2", self.supply_x - RISER / 2, -self.level - BAR / 2, reach, -self.level + BAR / 2)
        canvas.stack("Metal4", "TopMetal2", self.supply_x - RISER / 2, -self.level - 1.0, self.supply_x - RISER / 2 + 2.0,
                     -self.level + 1.0)

        # centre tap down through both bars, feeds up from the lanes, the upper lane bridged under the far feed
        tap = (self.coil_x + centre.left, -self.level - BAR / 2, self.coil_x + centre.right, self.coil_y + 0.5)
        canvas.box("TopMetal2", *tap)
        self.feeds.append(("TopMetal2", tap))
        lanes = {OUTPUTS[0]: OUTPUT_OFFSET, OUTPUTS[1]: -OUTPUT_OFFSET}
        upper = OUTPUTS[0]
        for pin, net in zip(pins, (self.spiral.nodes[0], self.spiral.nodes[2])):
            feed = (self.coil_x + pin.left, lanes[net] - LANE / 2, self.coil_x + pin.right, self.coil_y + 0.5)
            canvas.box("TopMetal1", *feed)
            self.feeds.append(("TopMetal1", feed))
            if net != upper:
                self.bridge = (self.coil_x + pin.left - TOP_SPACE, self.coil_x + pin.right + TOP_SPACE)
            else:
                self.upper_feed = self.coil_x + pin.right

    def place_reference(self):
        """The remaining devices in one row below the Q output load, facing away from the axis."""
        half = self.halves[1]
        items = []
        for item in sorted(self.others, key=lambda item: item.name):
            if item.model == "sg13_lv_nmos":
                fingers, finger, length = fingers_of(item)
                items.append(Transistor(self.parts, item.name, finger, length, fingers, item.nodes[1], item.nodes[2],
                                        item.nodes[0]))
            elif item.model == "rppd":
                items.append(Resistor(self.parts, item.name, item.micron("w"), item.micron("l"), item.nodes[0],
                                      item.nodes[1]))
            else:
                fail(item.where, f"cannot place {item.name}, a device of kind {item.model}")
        stack = Stack({"vss": SIGNAL_TRACK}, [])
        stack.top = self.level + BAR / 2 + 2.0
        row = Row(items, start=self.right_edge + 2.0)
        stack.add(row, "up", tie=True)
        stack.close()
        half.extra.append(stack)
        self.reference_row = row

        # join nets with tracks on both sides, and bring the ports among them out
        handled = {"vss", "vdd", self.gate}
        switch, unit = self.reference
        handled.add(switch.nodes[2] if switch.nodes[0] == unit.nodes[0] else switch.nodes[0])
        nets = sorted({track.net for track in stack.tracks} - handled)
        x = row.right + 1.5
        for net in nets:
            if net in self.ports or len(stack.track(net)) > 1:
                self.riser(half, net, x + RISER / 2, RISER, pin=net in self.ports, stacks=[stack])
                x += RISER + RISER_SPACE

    def riser(self, half, net, x, size, pin=False, axis=False, points=(), ring=False, stacks=None):
        riser = Riser(half, net, snap(x), size, pin, axis, points, ring, stacks)
        for track in riser.tracks():
            track.reach(riser.x - size / 2)
            track.reach(riser.x + size / 2)
        self.risers.append(riser)

    def check_axis(self):
        """Straps of both halves that meet across the axis must carry one net."""
        ends = []
        for half in self.halves:
            for x, y, net, upward in half.stack.straps:
                if net in OUTPUTS:
                    ends.append((x, net, half.flip.is_mirror()))
        for x1, net1, mirror1 in ends:
            for x2, net2, mirror2 in ends:
                if mirror1 != mirror2 and abs(x1 - x2) < 0.41 and (net1 != net2 or abs(x1 - x2) > 1e-6):
                    raise ValueError(f"output straps of {net1} and {net2} meet across the axis at x={x1:.3f}; "
                                     "the I and Q cascodes must be drawn alike")

    # Drawing, the ring and the pins

    def finish(self):
        canvas = self.canvas
        for half in self.halves:
            for stack in [half.stack] + half.extra:
                stack.draw_rows(canvas.moved(half.flip))
        for riser in self.risers:
            riser.draw(canvas)

        # pair drains and tails labelled on their tracks, for the nets that the own extraction keeps resistive
        for half in self.halves:
            draw = canvas.moved(half.flip)
            for net in (half.path.drains["p"], half.path.drains["n"], half.path.tail):
                track = half.stack.track(net)[0]
                draw.label("Metal3", net, (track.x1 + track.x2) / 2, track.y)

        # output tracks on the axis, lanes over them and stacks between
        xs = [x for half in self.halves for x, _, net, _ in half.stack.straps if net in OUTPUTS]
        start, end = min(xs) - 0.5, max(xs) + 0.5
        for net, y in zip(OUTPUTS, (OUTPUT_OFFSET, -OUTPUT_OFFSET)):
            canvas.box("Metal3", start, y - OUTPUT_TRACK / 2, end, y + OUTPUT_TRACK / 2)
            count = max(2, int((end - start) / LANE_STACK_PITCH) + 1)
            for index in range(count):
                x = start + (end - start - 2.0) * index / (count - 1)
                canvas.stack("Metal3", "TopMetal1", x, y - LANE / 2, x + 2.0, y + LANE / 2)

        # the gate tracks' crossovers, and the inputs down from Metal5 onto their gate tracks
        for half in self.halves:
            draw = canvas.moved(half.flip)
            for layer, box in half.stack.shapes:
                if layer == "Via3":
                    draw.via("Metal3", *box)
                else:
                    draw.box(layer, *box)
            for net, y, width in half.inputs:
                draw.stack("Metal3", "Metal5", self.input_x - INPUT_STACK, y - width / 2, self.input_x + 0.2,
                           y + width / 2)
                draw.box("Metal5", self.input_x - INPUT_STACK, y - INPUT_LINE / 2, self.input_x + 0.2, y + INPUT_LINE / 2)
            if half.path.neutralisers:
                self.neutralise(half, draw)

        # ring around everything drawn, and the spiral's keep-out
        coil, marker = self.coil
        box = self.cell.dbbox()
        zone = marker.moved(self.coil_x, self.coil_y).enlarged(KEEPOUT, KEEPOUT)
        box = box + zone.enlarged(0.5, 0.5)
        inner = box.enlarged(RING_MARGIN, RING_MARGIN)
        outer = inner.enlarged(RING, RING)
        self.ring(inner, outer)
        canvas.place(coil, self.coil_x, self.coil_y)

        # substrate strips from the ring to their rows
        for half in self.halves:
            draw = canvas.moved(half.flip)
            for bottom, top in half.stack.ties:
                tie(draw, inner.left - 0.03, bottom, self.right + 1.0, top)
            for stack in half.extra:
                row = self.reference_row
                for bottom, top in stack.ties:
                    tie(draw, row.left - 1.0, bottom, row.right + 1.0, top)
        tie(canvas, inner.left - 0.03, -TIE_HEIGHT / 2, self.right + 1.0, TIE_HEIGHT / 2)

        # lanes out through the ring, with the labels at their ends
        edge_left = outer.left - PIN_REACH
        edge_right = outer.right + PIN_REACH
        for half in self.halves:
            draw = canvas.moved(half.flip)
            for net, y, width in half.inputs:
                draw.box("Metal5", edge_left, y - INPUT_LINE / 2, self.input_x - INPUT_STACK, y + INPUT_LINE / 2)
                draw.label("Metal5", net, edge_left + 0.5, y)
        for net, y in zip(OUTPUTS, (OUTPUT_OFFSET, -OUTPUT_OFFSET)):
            if net == OUTPUTS[0]:
                # widened away from the other lane, with long via stacks, so that the bridge adds little resistance
                low, high = self.bridge
                wide = y - LANE / 2 + BRIDGE_WIDTH
                reach = min(BRIDGE_STACK, snap(low - self.upper_feed - TOP_SPACE))
                canvas.box("TopMetal1", start, y - LANE / 2, low, y + LANE / 2)
                canvas.stack("Metal5", "TopMetal1", low - reach, y - LANE / 2, low, wide)
                canvas.box("Metal5", low - reach, y - LANE / 2, high + BRIDGE_STACK, wide)
                canvas.stack("Metal5", "TopMetal1", high, y - LANE / 2, high + BRIDGE_STACK, wide)
                canvas.box("TopMetal1", high, y - LANE / 2, edge_right, y + LANE / 2)
            else:
                canvas.box("TopMetal1", start, y - LANE / 2, edge_right, y + LANE / 2)
            canvas.label("TopMetal1", net, edge_right - 0.5, y)

        # risers out to the pins, and vss down onto the ring
        for riser in self.risers:
            far = outer.top if not riser.half.flip.is_mirror() else -outer.bottom
            near = inner.top if not riser.half.flip.is_mirror() else -inner.bottom
            if riser.pin:
                riser.extend(canvas, far + PIN_REACH, label=True)
            if riser.ring:
                riser.extend(canvas, far)
                riser.draw_stack(canvas, "Metal1", near, far)
        self.check_keepout(zone)

    def neutralise(self, half, draw):
        """The path's neutralisers left of the input stacks, over the risers: each Metal5 plate hangs from its input's
        line, the lower line's below it and the upper line's above it, and each TopMetal1 top plate is led down to a
        via stack at the left end of the other side's drain track, in the input stacks' column. The upper line's
        neutraliser lies further left, and its lead passes below the other's to the drain track nearer the axis."""
        path = half.path
        lower, upper = sorted(half.inputs, key=lambda entry: entry[1])
        side_of = {path.pair[side].nodes[1]: side for side in "pn"}
        other = {"p": "n", "n": "p"}
        drains = sorted(half.drain_ends.values(), key=lambda track: track.y)
        stack_left, stack_right = self.input_x - INPUT_STACK, self.input_x
        # the upper line's lead goes to the nearer drain track, under the lower one's
        targets = {}
        for (net, _, _), track in zip((upper, lower), drains):
            wanted = path.drains[other[side_of[net]]]
            if track.net != wanted:
                raise ValueError(f"the {path.name} drain tracks lie in the wrong order for the neutralisers: "
                                 f"{track.net} where {wanted} was wanted")
            targets[net] = track
        if lower[1] - lower[2] / 2 - drains[-1].y < 2 * LEAD + TOP_LEAD_SPACE:
            raise ValueError(f"the {path.name} input lines lie too close to the drain tracks for the neutralisers' leads")
        right = stack_left - RISER_SPACE
        for (net, y, _), below in ((lower, True), (upper, False)):
            item = path.neutralisers[side_of[net]]
            w, l = item.params["w"] * 1e6, item.params["l"] * 1e6
            plate_w, plate_l = w + 2 * PLATE_MARGIN, l + 2 * PLATE_MARGIN
            left = snap(right - plate_w)
            if below:
                bottom = snap(y + INPUT_LINE / 2 - plate_l)
            else:
                bottom = snap(y - INPUT_LINE / 2)
            draw.box("Metal5", left, bottom, right, bottom + plate_l)
            draw.place(self.parts.make("cmim", w=um(w), l=um(l)), left + PLATE_MARGIN, bottom + PLATE_MARGIN)
            top_left, top_right = left + PLATE_MARGIN + TOP_INSET, right - PLATE_MARGIN - TOP_INSET
            top_bottom = bottom + PLATE_MARGIN + TOP_INSET
            if top_right - top_left < LEAD:
                raise ValueError(f"{item.name}'s top plate is narrower than its {LEAD} um lead")
            # the lead down from the top plate's right side, then right along the drain track to its stack
            track = targets[net]
            lead_left = snap(top_right - LEAD)
            draw.box("TopMetal1", lead_left, track.y - LEAD / 2, top_right, top_bottom + LEAD)
            draw.box("TopMetal1", lead_left, track.y - LEAD / 2, stack_right, track.y + LEAD / 2)
            draw.stack("Metal3", "TopMetal1", stack_left, track.y - track.width / 2, stack_right,
                       track.y + track.width / 2)
            right = snap(left - PLATE_GAP - max(0.0, TOP_LEAD_SPACE - PLATE_MARGIN - TOP_INSET))

    def ring(self, inner, outer):
        """A closed p+ ring: Activ, pSD, a contact row and Metal1, with the vss label."""
        canvas = self.canvas
        sides = [(outer.left, inner.top, outer.right, outer.top), (outer.left, outer.bottom, outer.right, inner.bottom),
                 (outer.left, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, outer.right, inner.top)]
        for x1, y1, x2, y2 in sides:
            canvas.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
            canvas.box("Activ", x1, y1, x2, y2)
            canvas.box("Metal1", x1, y1, x2, y2)
        for index, (x1, y1, x2, y2) in enumerate(sides):
            inset = 0.12
            if index < 2:
                canvas.cuts("Cont", x1 + inset, y1 + inset, x2 - inset, y2 - inset, 0.16, 0.20)
            else:
                canvas.cuts("Cont", x1 + inset, y1 + inset + 0.2, x2 - inset, y2 - inset - 0.2, 0.16, 0.20)
        canvas.label("Metal1", "vss", outer.left + RING / 2, 0.0)

    def check_keepout(self, zone):
        """Nothing but the spiral's own feeds within its keep-out."""
        dbu = self.layout.dbu
        coil = self.coil[0].cell_index()
        area = pya.Region(zone.to_itype(dbu)).sized(-1)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != 0 or info.layer == 63:
                continue
            found = pya.Region(self.cell.shapes(index))
            for instance in self.cell.each_inst():
                if instance.cell_index != coil:
                    found += pya.Region(self.layout.cell(instance.cell_index).begin_shapes_rec(index)).transformed(
                        instance.cplx_trans)
            for layer, box in self.feeds:
                if LAYERS[layer] == info.layer:
                    found -= pya.Region(pya.DBox(*box).to_itype(dbu))
            inside = found & area
            if not inside.is_empty():
                raise RuntimeError(f"layer {info.layer}/{info.datatype} enters the spiral's keep-out at "
                                   f"{inside.bbox().to_dtype(dbu)}")


class Half:
    def __init__(self, path, stack, flip):
        self.path = path
        self.stack = stack
        self.flip = flip
        self.extra = []
        self.inputs = []
        self.drain_ends = {}


class Riser:
    """A Metal4 column joining every track of its net in a half, with Via3 where they cross."""

    def __init__(self, half, net, x, size, pin, axis, points, ring, stacks):
        self.half = half
        self.net = net
        self.x = x
        self.size = size
        self.pin = pin
        self.axis = axis
        self.points = list(points)
        self.ring = ring
        self.stacks = stacks if stacks is not None else [half.stack] + half.extra

    def tracks(self):
        return [track for stack in self.stacks for track in stack.track(self.net)]

    def span(self):
        ys = [track.y for track in self.tracks()] + self.points + ([0.0] if self.axis else [])
        if not ys:
            raise RuntimeError(f"the riser of {self.net} meets no track")
        return min(ys), max(ys)

    def draw(self, canvas):
        draw = canvas.moved(self.half.flip)
        low, high = self.span()
        half = self.size / 2
        draw.box("Metal4", self.x - half, low - 0.5, self.x + half, high + 0.5)
        for track in self.tracks():
            draw.via("Metal3", self.x - half, track.y - track.width / 2, self.x + half, track.y + track.width / 2)

    def extend(self, canvas, y, label=False):
        draw = canvas.moved(self.half.flip)
        low, high = self.span()
        draw.box("Metal4", self.x - self.size / 2, high, self.x + self.size / 2, y)
        if label:
            draw.label("Metal4", self.net, self.x, y - 0.5)

    def draw_stack(self, canvas, bottom, y1, y2):
        canvas.moved(self.half.flip).stack(bottom, "Metal4", self.x - self.size / 2, y1, self.x + self.size / 2, y2)


def main(netlist, bank, out):
    try:
        circuits = read_netlist(bank)
        circuits.update(read_netlist(netlist))
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        design = Modulator(layout, circuits, netlist, bank)
        design.build()
    except (NetlistError, ValueError) as error:
        stop(f"vector_modulator: {error}")
    layout.write(out)
    box = design.cell.dbbox()
    print(f"wrote {out} ({box.width():.2f} x {box.height():.2f} um)")


main(netlist, bank, out)
