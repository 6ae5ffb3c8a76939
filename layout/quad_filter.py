# Layout of quad_filter

import json
import math

import pya

LIBRARY = "SG13_dev"
GRID = 0.005
METALS = {"Metal1": 8, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
LABEL = 25

# wire widths and least spaces (um)
LANE = 2.0
LINK = 2.0
RING = 3.0
RAIL = 2.0
SPACE = {"Metal1": 0.18, "Metal5": 0.21, "TopMetal1": 1.64, "TopMetal2": 2.0}

# lane offsets from the core's vertical axis (ip, in above; qp, qn below), with room for a shield between in and qn
FAR = 9.5
NEAR = 2.0
SHIELD = 1.64

# cmim: Metal5 beyond MIM, TopMetal1 inside it
PLATE_MARGIN = 0.6
TOP_INSET = 0.275

# rppd head: Metal1 beyond the body
HEAD = 0.43

# cut arrays in series with the signal: columns in each resistor tower, (columns, rows) in each jumper;
# the in bridge keeps one column, because the shield and the qn lane leave no room for a wider pad
TOWER_COLUMNS = 4
TOWER_TOP_COLUMNS = 2
JUMPER_TOPVIA1 = (3, 3)
JUMPER_TOPVIA2 = (2, 2)
BRIDGE_TOPVIA2 = (1, 3)


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


def inductor_min_diameter(w, s, turns):
    """The least inner diameter that the kit's inductor PCells draw (um); they raise a smaller d to it."""

    def fix(value):
        return math.floor(value / 0.005 + 1e-9) * 0.005

    root = math.sqrt(2)
    if turns == 1:
        return fix((s + w + w) * (1 + root) / 2 + 0.02) * 2
    cross = fix(w / root + s / 2) + fix(s * 0.4143)
    if turns == 2:
        return fix((cross + 0.02 + w) * 2 * (1 + root) + 0.01)
    return fix((cross * 2 + 2 * s + 4 * w) * (1 + root))


class Canvas:
    """Draws into the top cell through a rotation (quarter turns) or a mirror about the core's centre."""

    def __init__(self, layout, cell, turns=0, mirror=False, record=None):
        self.layout = layout
        self.cell = cell
        self.transform = pya.DCplxTrans(1.0, 90.0 * turns, mirror, 0.0, 0.0)
        self.record = record

    def box(self, metal, x1, y1, x2, y2):
        shape = self.transform * pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(METALS[metal], 0)).insert(shape)
        if self.record is not None:
            self.record.append((METALS[metal], shape))

    def wire(self, metal, x1, y1, x2, y2, width):
        """A straight wire between two points, ending flush with both."""
        half = width / 2
        if abs(y1 - y2) < 1e-9:
            self.box(metal, x1, y1 - half, x2, y1 + half)
        elif abs(x1 - x2) < 1e-9:
            self.box(metal, x1 - half, y1, x1 + half, y2)
        else:
            raise ValueError("wires run along x or y")

    def path(self, metal, points, width):
        """Wires through the points, each stretched by half a width so that corners are filled."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if abs(y1 - y2) < 1e-9:
                self.box(metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
            else:
                self.box(metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def place(self, master, x, y, rotation=0, mirror=False):
        local = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(master.cell_index(), self.transform * local))

    def label(self, metal, text, x, y):
        point = self.transform * pya.DPoint(snap(x), snap(y))
        self.cell.shapes(self.layout.layer(METALS[metal], LABEL)).insert(pya.DText(text, pya.DTrans(point)))


class Parts:
    """PCell masters, each made once, and the extents of their layers."""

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

    def extent(self, cell, metal):
        index = self.layout.find_layer(METALS[metal], 0)
        if index is None:
            return pya.DBox()
        return pya.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(self.layout.dbu)


def rows_for(height, size, space):
    return max(1, int((height + space) // (size + space)))


class QuadFilter:
    def __init__(self, sizing):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(sizing.get("cell", "quad_filter"))
        self.parts = Parts(self.layout)
        self.resistors = [sizing["stage1"]["r"], sizing["stage2"]["r"]]
        self.capacitors = [sizing["stage1"]["c"], sizing["stage2"]["c"]]
        self.spiral = sizing["spiral"]
        self.keepout = float(sizing.get("keepout_um", 20.0))
        self.check_sizes()
        self.feeds = []
        self.plates = [(c["w_um"] + 2 * PLATE_MARGIN, c["l_um"] + 2 * PLATE_MARGIN) for c in self.capacitors]

        # size half the gap between clusters for the qn lane, the in bridge's via and the C2 plate
        self.gap = math.ceil((FAR + LANE / 2 + SPACE["TopMetal1"] + 1.05 + 0.73 + 0.5) * 2) / 2

    def check_sizes(self):
        for capacitor in self.capacitors:
            side = min(capacitor["w_um"], capacitor["l_um"])
            if side - 2 * TOP_INSET < 1.64:
                raise ValueError(f"cmim side {side:g} um leaves a top plate narrower than a TopMetal1 lead (1.64 um)")
        for resistor in self.resistors:
            width = resistor["w_um"]
            if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
                raise ValueError(f"rppd w={width} um is under 0.3 um and no multiple of 10 nm, so the PCell draws it without contacts")
        w, s, d, turns = (self.spiral[key] for key in ("w_um", "s_um", "d_um", "nr_r"))
        least = inductor_min_diameter(w, s, turns)
        if d < least - 1e-6:
            raise ValueError(f"spiral d={d:g} um is under {least:g} um, the least that inductor3 draws for w={w:g} s={s:g} nr_r={turns}; "
                             "the PCell would silently draw the larger coil")

    # Via stacks

    def tower(self, top_metal, height):
        """Metal1 up to top_metal, as tall as a resistor head."""
        rows = rows_for(height - 0.1, 0.19, 0.22)
        columns = TOWER_COLUMNS
        # Metal2 to Metal4 need 0.144 um2 each, which a short head's columns may not give
        while (columns * 0.41 - 0.21) * (rows * 0.41 - 0.21) < 0.16:
            columns += 1
        params = {"b_layer": "Metal1", "t_layer": top_metal, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": TOWER_TOP_COLUMNS, "vt1_rows": rows_for(height - 0.3, 0.42, 0.42),
                  "vt2_columns": TOWER_TOP_COLUMNS, "vt2_rows": rows_for(height - 1.0, 0.9, 1.06)}
        return self.parts.make("via_stack", **params)

    def tower_height(self, width):
        return max(self.parts.extent(self.tower(metal, width), metal).height() for metal in ("TopMetal1", "TopMetal2"))

    def jumper(self, bottom, top, topvia2=JUMPER_TOPVIA2):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1,
                  "vt1_columns": JUMPER_TOPVIA1[0], "vt1_rows": JUMPER_TOPVIA1[1],
                  "vt2_columns": topvia2[0], "vt2_rows": topvia2[1]}
        return self.parts.make("via_stack", **params)

    # Resistor with its two towers

    def resistor(self, canvas, size, right, bottom, right_metal, left_metal):
        """An rppd lying along x below a tower at each head. Returns the towers' top pads (right, left) as boxes."""
        width, length = size["w_um"], size["l_um"]
        rppd = self.parts.make("rppd", w=um(width), l=um(length), b=0)
        towers = [self.tower(right_metal, width), self.tower(left_metal, width)]
        pads = [self.parts.extent(towers[0], right_metal), self.parts.extent(towers[1], left_metal)]
        rails = [self.parts.extent(tower, "Metal1") for tower in towers]
        upper = [self.parts.extent(tower, "TopMetal1") for tower in towers]
        middle = bottom + width / 2

        # space the towers by their TopMetal1 pads, or by the body and its heads
        right_x = right - upper[0].right
        apart = max(upper[0].right - upper[1].left + SPACE["TopMetal1"], length + 2 * HEAD + rails[0].right - rails[1].left + 2 * 0.3)
        left_x = right_x - apart
        body_right = (right_x + left_x + length) / 2

        canvas.place(rppd, body_right, bottom, rotation=90)
        canvas.place(towers[0], right_x, middle)
        canvas.place(towers[1], left_x, middle)
        canvas.box("Metal1", body_right, bottom + 0.02, right_x + rails[0].right, bottom + width - 0.02)
        canvas.box("Metal1", left_x + rails[1].left, bottom + 0.02, body_right - length, bottom + width - 0.02)
        boxes = []
        for x, pad in ((right_x, pads[0]), (left_x, pads[1])):
            boxes.append(pya.DBox(x + pad.left, middle + pad.bottom, x + pad.right, middle + pad.top))
        left_edge = min(left_x + upper[1].left, left_x + pads[1].left, left_x + rails[1].left)
        return boxes[0], boxes[1], left_edge

    # One cluster: R1, C1, R2 and C2 of one phase, drawn for phase 0 left of the centre and above the W gap

    def cluster(self, canvas):
        gap = self.gap
        (r1, r2), (c1, c2) = self.resistors, self.capacitors
        (p1x, p1y), (p2x, p2y) = self.plates
        # keep the towers' pads within the top plates' height, so that their leads leave no sliver
        plate_bottom = gap + PLATE_MARGIN + TOP_INSET
        body_bottom = max(gap + 1.0, plate_bottom + max(self.tower_height(r["w_um"]) / 2 - r["w_um"] / 2 for r in (r1, r2)))
        found = {}

        # place C2 at the inner corner: top plate out_k, bottom plate a(k-1)
        cap2 = self.parts.make("cmim", w=um(c2["w_um"]), l=um(c2["l_um"]))
        canvas.place(cap2, -gap - PLATE_MARGIN - c2["w_um"], gap + PLATE_MARGIN)
        top2 = pya.DBox(-gap - PLATE_MARGIN - c2["w_um"] + TOP_INSET, gap + PLATE_MARGIN + TOP_INSET,
                        -gap - PLATE_MARGIN - TOP_INSET, gap + PLATE_MARGIN + c2["l_um"] - TOP_INSET)

        # place R2: right tower to the C2 top plate, left tower on a_k
        out_pad, node_pad, edge = self.resistor(canvas, r2, -gap - p2x - 1.0, body_bottom, "TopMetal1", "TopMetal1")
        canvas.box("TopMetal1", out_pad.left, out_pad.bottom, top2.left + 1.0, out_pad.top)
        found["node"] = node_pad

        # place C1: top plate a_k, bottom plate x(k-1)
        cap1 = self.parts.make("cmim", w=um(c1["w_um"]), l=um(c1["l_um"]))
        plate_right = edge - 1.0
        plate_left = plate_right - p1x
        canvas.place(cap1, plate_left + PLATE_MARGIN, gap + PLATE_MARGIN)
        top1 = pya.DBox(plate_left + PLATE_MARGIN + TOP_INSET, gap + PLATE_MARGIN + TOP_INSET,
                        plate_right - PLATE_MARGIN - TOP_INSET, gap + PLATE_MARGIN + c1["l_um"] - TOP_INSET)
        canvas.box("TopMetal1", top1.right - 1.0, node_pad.bottom, node_pad.right, node_pad.top)

        # place R1: right tower on a_k, left tower takes x_k up to TopMetal2
        node1, input_pad, edge = self.resistor(canvas, r1, plate_left - 1.0, body_bottom, "TopMetal1", "TopMetal2")
        canvas.box("TopMetal1", node1.left, node1.bottom, top1.left + 1.0, node1.top)
        tower_top = body_bottom + r1["w_um"] / 2 + self.tower_height(r1["w_um"]) / 2

        # lead the C1 bottom plate to the outer end, above R1, its jumper 1.5 um clear of the input pad
        jumper = self.jumper("Metal5", "TopMetal2")
        reach = self.parts.extent(jumper, "TopMetal2")
        lead_top = gap + p1y
        lead_bottom = lead_top - LINK
        floor = max(input_pad.top, tower_top) + SPACE["TopMetal2"] + 1.5 + reach.height() / 2 - LINK / 2
        if lead_bottom < floor:
            lead_bottom, lead_top = floor, floor + LINK
            canvas.box("Metal5", plate_left, gap + p1y - LINK, plate_left + LINK, lead_top)
        end = min(edge, input_pad.left) - 1.0
        canvas.box("Metal5", end - reach.width(), lead_bottom, plate_left + 1.0, lead_top)
        canvas.place(jumper, end - reach.width() / 2, (lead_top + lead_bottom) / 2)
        found["x_previous"] = ((lead_top + lead_bottom) / 2, end - reach.width())
        found["x_own"] = ((input_pad.top + input_pad.bottom) / 2, input_pad)
        found["outer"] = end - reach.width()
        return found

    # The a_k link across the gap to the next cluster's C2 bottom plate

    def link(self, canvas, found):
        gap = self.gap
        node = found["node"]
        x = (node.left + node.right) / 2
        # run down across the gap, then onto the next cluster's C2 plate below -gap
        canvas.box("Metal5", x - LINK / 2, (node.top + node.bottom) / 2, x + LINK / 2, -gap - LINK)
        canvas.box("Metal5", x - LINK / 2, -gap - LINK, -gap - self.plates[1][1] + 1.0, -gap)
        return -x

    # Output lanes from the C2 top plates through the N and S gaps

    def lanes(self, reach, rail):
        gap = self.gap
        c2 = self.capacitors[1]
        draw = Canvas(self.layout, self.top)
        lead = gap + TOP_INSET + PLATE_MARGIN
        across = gap + PLATE_MARGIN + c2["l_um"] / 2
        along = gap + PLATE_MARGIN + c2["w_um"] / 2

        # lead ip from C2 of phase 0 (top left) straight into the N gap
        draw.path("TopMetal1", [(-lead - 1.0, across), (-FAR, across), (-FAR, reach)], LANE)

        # lead qn from C2 of phase 3 (top right) down through the centre into the S gap
        draw.path("TopMetal1", [(lead + 1.0, along), (FAR, along), (FAR, -reach)], LANE)

        # lead qp from C2 of phase 1 (bottom left) straight into the S gap
        draw.path("TopMetal1", [(-lead - 1.0, -along), (-NEAR, -along), (-NEAR, -reach)], LANE)

        # lead in from C2 of phase 2 (bottom right) over the qn lane on TopMetal2, then up;
        # a bridge on TopMetal2 loads in less than one under the lane on Metal5, which kept I and Q 0.3 fF further apart
        jumper = self.jumper("TopMetal1", "TopMetal2", BRIDGE_TOPVIA2)
        pad = self.parts.extent(jumper, "TopMetal1")
        under = FAR + LANE / 2 + SPACE["TopMetal1"] + pad.right + 0.05
        draw.wire("TopMetal1", lead + 1.0, -across, under, -across, pad.height())
        draw.place(jumper, under, -across)
        draw.wire("TopMetal2", under, -across, NEAR, -across, LINK)
        draw.place(jumper, NEAR, -across)
        draw.path("TopMetal1", [(NEAR, -across), (NEAR, reach)], LANE)

        # shield the run where in and qn lie side by side; their 3.4 fF of coupling cost 0.13 dB of I/Q amplitude
        # balance unshielded. Tie the shield down to the substrate rail at both ends
        middle = (NEAR + pad.right + FAR - LANE / 2) / 2
        tie = self.parts.make("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                              vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
        ends = (-across - 4.0, along + 4.0)
        draw.wire("TopMetal1", middle, ends[0], middle, ends[1], SHIELD)
        for end, sign in zip(ends, (-1, 1)):
            draw.place(tie, middle, end)
            draw.wire("Metal1", middle, end, middle, sign * rail, 1.0)

    # Stand-ins for the lanes over the a0 and a2 links, so that each a_k sees the same crossings

    def dummies(self, crossing, rail):
        extra = 6.0
        tie = self.parts.make("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                              vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
        for turn in (1, 3):
            draw = Canvas(self.layout, self.top, turns=turn)
            # copy, in the N gap's frame, where the lanes at x=-FAR and x=NEAR cross the link
            for x in (-FAR, NEAR):
                draw.wire("TopMetal1", x, crossing - extra, x, crossing + extra, LANE)
                draw.place(tie, x, crossing + extra)
                draw.wire("Metal1", x, crossing + extra, x, rail, 1.0)

    # Substrate rail on Metal1 with ptap1 ties at its corners

    def rail(self, radius):
        draw = Canvas(self.layout, self.top)
        outer = radius + RAIL / 2
        for side in (-1, 1):
            draw.box("Metal1", -outer, side * radius - RAIL / 2, outer, side * radius + RAIL / 2)
            draw.box("Metal1", side * radius - RAIL / 2, -outer, side * radius + RAIL / 2, outer)
        tap = self.parts.make("ptap1", w=um(2.0), l=um(2.0))
        for x in (-radius, radius):
            for y in (-radius, radius):
                draw.place(tap, x - 1.0, y - 1.0)

    # Input ring on TopMetal2: inn over the top half, inp under the bottom half

    def ring(self, radius, found, edge):
        draw = Canvas(self.layout, self.top)
        own, pad = found["x_own"]
        previous, start = found["x_previous"]
        stub = 2.5
        outer = radius + RING / 2
        draw.box("TopMetal2", -outer, radius - RING / 2, outer, radius + RING / 2)
        draw.box("TopMetal2", -outer, -radius - RING / 2, outer, -radius + RING / 2)
        draw.box("TopMetal2", -outer, previous - stub / 2, -radius + RING / 2, outer)
        draw.box("TopMetal2", -outer, -outer, -radius + RING / 2, own + stub / 2)
        draw.box("TopMetal2", radius - RING / 2, -own - stub / 2, outer, outer)
        draw.box("TopMetal2", radius - RING / 2, -outer, outer, -previous + stub / 2)

        # join each cluster's two inputs to the ring
        for turn in range(4):
            turned = Canvas(self.layout, self.top, turns=turn)
            turned.wire("TopMetal2", pad.right, own, -radius, own, stub)
            turned.wire("TopMetal2", start + 1.0, previous, -radius, previous, stub)

        # run the input leads to the left edge
        draw.wire("TopMetal2", -radius, own, edge, own, stub)
        draw.wire("TopMetal2", -radius, previous, edge, previous, stub)
        draw.label("TopMetal2", "inp", edge + 1.0, own)
        draw.label("TopMetal2", "inn", edge + 1.0, previous)

    # Spiral, its feeds, the output branches and the bias bar, above (I) or mirrored below (Q)

    def side(self, mirror, lanes, names, start, right, left):
        draw = Canvas(self.layout, self.top, mirror=mirror)
        feed = Canvas(self.layout, self.top, mirror=mirror, record=self.feeds)
        w, s, d, turns = (self.spiral[key] for key in ("w_um", "s_um", "d_um", "nr_r"))
        coil = self.parts.make("inductor3", w=um(w), s=um(s), d=um(d), nr_r=turns)
        pins = pya.Region(coil.begin_shapes_rec(self.layout.layer(METALS["TopMetal1"], 2))).merged()
        x1 = max(abs(pin.bbox().center().x) for pin in pins.each()) * self.layout.dbu
        jumper = self.jumper("Metal5", "TopMetal1")
        pad = self.parts.extent(jumper, "TopMetal1")
        p, n, bias = names

        jog = start + 4.0
        low = jog + 6.0
        high = low + 6.0
        level = high + 7.0
        bottom = level + 4.0 + self.keepout

        # jog the lanes to the feeds, which run straight up to the spiral's pins
        for lane, target in zip(lanes, (-x1, x1)):
            draw.path("TopMetal1", [(lane, jog - LANE), (lane, jog), (target, jog)], LANE)
            draw.wire("TopMetal1", target, jog - LANE / 2, target, level + RING, w)
            feed.wire("TopMetal1", target, level + RING, target, bottom - 0.5, w)

        # take n out to the right on TopMetal1, and p under n's feed on Metal5
        draw.wire("TopMetal1", x1, low, right, low, LANE)
        before = x1 - w / 2 - SPACE["TopMetal1"] - pad.right
        after = x1 + w / 2 + SPACE["TopMetal1"] - pad.left
        draw.wire("TopMetal1", -x1, high, before, high, LANE)
        draw.place(jumper, before, high)
        draw.wire("Metal5", before, high, after, high, LINK)
        draw.place(jumper, after, high)
        draw.wire("TopMetal1", after, high, right, high, LANE)
        draw.label("TopMetal1", n, right - 1.0, low)
        draw.label("TopMetal1", p, right - 1.0, high)

        # bring the centre tap down to the bias bar, which leaves to the left on TopMetal2
        draw.wire("TopMetal2", 0.0, level - RING / 2, 0.0, level + RING, w)
        feed.wire("TopMetal2", 0.0, level + RING, 0.0, bottom - 0.5, w)
        draw.wire("TopMetal2", w / 2, level, left, level, RING)
        draw.label("TopMetal2", bias, left + 1.0, level)

        draw.place(coil, 0.0, bottom)
        height = pya.Region(coil.begin_shapes_rec(self.layout.layer(27, 0))).bbox().height() * self.layout.dbu
        return bottom + height

    def build(self):
        # draw four clusters, each a quarter turn of the one before
        for turn in range(4):
            canvas = Canvas(self.layout, self.top, turns=turn)
            found = self.cluster(canvas)
            crossing = self.link(canvas, found)
        reach = -found["outer"]
        rail = reach + 3.0
        radius = rail + RAIL / 2 + 4.0 + RING / 2
        start = radius + RING / 2
        w, s, d, turns = (self.spiral[key] for key in ("w_um", "s_um", "d_um", "nr_r"))
        coil = self.parts.make("inductor3", w=um(w), s=um(s), d=um(d), nr_r=turns)
        span = pya.Region(coil.begin_shapes_rec(self.layout.layer(27, 0))).bbox().width() * self.layout.dbu / 2
        right = snap(max(span, radius + 10.0))

        self.lanes(start + 3.0, rail)
        self.dummies(crossing, rail)
        self.rail(rail)
        self.ring(radius, found, -right)
        self.side(False, (-FAR, NEAR), ("ip", "in", "bias_i"), start, right, -right)
        self.side(True, (-NEAR, FAR), ("qp", "qn", "bias_q"), start, right, -right)

        # bring the substrate port out on Metal1 at the left edge
        draw = Canvas(self.layout, self.top)
        draw.wire("Metal1", -rail, 0.0, -right, 0.0, RAIL)
        draw.label("Metal1", "vss", -right + 1.0, 0.0)
        self.check_keepout()
        return self.top

    def check_keepout(self):
        """Nothing but a spiral's own feeds within the keep-out of its IND marker."""
        dbu = self.layout.dbu
        marker = self.layout.find_layer(27, 0)
        coils = {index for index in self.top.called_cells() if not self.layout.cell(index).shapes(marker).is_empty()}
        zone = pya.Region()
        for instance in self.top.each_inst():
            if instance.cell_index in coils:
                own = pya.Region(self.layout.cell(instance.cell_index).begin_shapes_rec(marker)).transformed(instance.cplx_trans)
                zone += own.sized(round(self.keepout / dbu) - 1)
        feeds = {}
        for number, shape in self.feeds:
            feeds.setdefault(number, pya.Region()).insert(shape.to_itype(dbu))
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != 0 or info.layer in (63, 189):
                continue
            found = pya.Region(self.top.shapes(index))
            for instance in self.top.each_inst():
                if instance.cell_index not in coils:
                    found += pya.Region(self.layout.cell(instance.cell_index).begin_shapes_rec(index)).transformed(instance.cplx_trans)
            found -= feeds.get(info.layer, pya.Region())
            inside = found & zone
            if not inside.is_empty():
                place = inside.bbox().to_dtype(dbu)
                raise RuntimeError(f"layer {info.layer}/{info.datatype} enters a spiral's {self.keepout:g} um keep-out at {place}")


def main(params, out):
    with open(params) as handle:
        sizing = json.load(handle)
    design = QuadFilter(sizing)
    design.build()
    design.layout.write(out)
    print(f"wrote {out}")


main(params, out)
