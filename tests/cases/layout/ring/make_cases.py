# Substrate ring cases, a KLayout script that writes generated test inputs of layout/ring_check.py
#
#   klayout -zz -r make_cases.py -rd out=FOLDER [-rd large=1]
#
# Each case is FOLDER/NAME.gds with the top cell ring_case; -rd large=1 adds large.gds and large_broken.gds
# of 10,000 gates each.

import os

import pya

LIBRARY = "SG13_dev"
CELL = "ring_case"
GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
TEXT = 25
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)), ((50, 0), (66, 0)), ((67, 0), (125, 0)),
         ((126, 0), (133, 0)), ((134, 0), None)]

# ring of the small cases (um): outer box and bar width
RING = (0.0, 0.0, 40.0, 30.0)
BAR = 1.0

# drawn contacts (um)
CONT_SIZE = 0.16
CONT_PITCH = 0.34


def snap(value):
    return round(value / GRID) * GRID


class Case:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.made = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"the library {LIBRARY} has no PCell {name}")
            self.made[key] = cell
        return self.made[key]

    def place(self, master, x, y, rotation=0):
        self.top.insert(pya.DCellInstArray(master.cell_index(), pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))))

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        print(f"make_cases: {path}")


# draw ptap1 bars
def ptap_side(case, x1, y1, x2, y2):
    if x2 - x1 >= y2 - y1:
        case.place(case.pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)
    else:
        case.place(case.pcell("ptap1", w=f"{y2 - y1:.3f}u", l=f"{x2 - x1:.3f}u"), x2, y1, 90)


def ptap_ring(case, outer=RING, gap=0.0):
    """Four ptap1 bars overlapping at the corners; a gap splits the top bar at its middle."""
    x1, y1, x2, y2 = outer
    ptap_side(case, x1, y1, x2, y1 + BAR)
    if gap > 0:
        middle = (x1 + x2) / 2
        ptap_side(case, x1, y2 - BAR, middle - gap / 2, y2)
        ptap_side(case, middle + gap / 2, y2 - BAR, x2, y2)
    else:
        ptap_side(case, x1, y2 - BAR, x2, y2)
    ptap_side(case, x1, y1, x1 + BAR, y2)
    ptap_side(case, x2 - BAR, y1, x2, y2)


# draw p+ bars with one row of contacts and Metal1
def contact_row(case, start, end, across, vertical=False):
    """Contacts at CONT_PITCH centred between start and end along the bar, centred on across."""
    count = int((end - start - CONT_SIZE) / CONT_PITCH + 1e-9) + 1
    first = (start + end) / 2 - ((count - 1) * CONT_PITCH + CONT_SIZE) / 2
    for index in range(count):
        low = first + index * CONT_PITCH
        if vertical:
            case.box(CONT, across - CONT_SIZE / 2, low, across + CONT_SIZE / 2, low + CONT_SIZE)
        else:
            case.box(CONT, low, across - CONT_SIZE / 2, low + CONT_SIZE, across + CONT_SIZE / 2)


def drawn_bar(case, x1, y1, x2, y2, metal=True, contacts=True):
    case.box(ACTIV, x1, y1, x2, y2)
    case.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if metal:
        case.box(METAL1, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    if contacts and x2 - x1 >= y2 - y1:
        contact_row(case, x1 + 0.26, x2 - 0.26, (y1 + y2) / 2)
    elif contacts:
        contact_row(case, y1 + 0.26, y2 - 0.26, (x1 + x2) / 2, vertical=True)


def drawn_ring(case, outer=RING, bare=0.0, metal_cut=False, kissing=False):
    """A drawn ring; bare leaves that many um between the contacts at the top bar's middle, metal_cut
    splits Metal1 into a left and a right half, and kissing leaves the top right corner touching at a point."""
    x1, y1, x2, y2 = outer
    middle = (x1 + x2) / 2
    right_top = y2 - BAR if kissing else y2
    top_right = x2 - BAR if kissing else x2
    drawn_bar(case, x1, y1, x2, y1 + BAR, metal=not metal_cut)
    drawn_bar(case, x1, y1, x1 + BAR, y2)
    drawn_bar(case, x2 - BAR, y1, x2, right_top)
    if bare > 0:
        # contacts end exactly bare um apart at the top bar's middle
        drawn_bar(case, x1, y2 - BAR, top_right, y2, contacts=False, metal=not metal_cut)
        contact_row(case, x1 + 0.26, middle - bare / 2, y2 - BAR / 2)
        contact_row(case, middle + bare / 2, top_right - 0.26, y2 - BAR / 2)
        for left, right in ((middle - bare / 2 - CONT_SIZE, middle - bare / 2), (middle + bare / 2, middle + bare / 2 + CONT_SIZE)):
            case.box(CONT, left, y2 - BAR / 2 - CONT_SIZE / 2, right, y2 - BAR / 2 + CONT_SIZE / 2)
    else:
        drawn_bar(case, x1, y2 - BAR, top_right, y2, metal=not metal_cut)
    if metal_cut:
        # Metal1 in two halves, cut at the middle of the bottom and top bars
        for y in (y1, y2 - BAR):
            case.box(METAL1, x1 + 0.1, y + 0.1, middle - 0.5, y + BAR - 0.1)
            case.box(METAL1, middle + 0.5, y + 0.1, top_right - 0.1, y + BAR - 0.1)


# place gates and draw ties
def gates(case, points, w="2u", ng=2):
    master = case.pcell("nmos", w=w, l="0.13u", ng=ng)
    for x, y in points:
        case.place(master, x, y)


INSIDE = [(10.0, 12.0), (26.0, 16.0)]


def tie_metal1(case, x=20.0, y=RING[1]):
    case.box(METAL1, x - 1.0, y - 6.0, x + 1.0, y + BAR / 2)
    case.label(METAL1, "vss", x, y - 5.0)


def tie_metal2(case, x=20.0, y=RING[1]):
    case.box(METAL1, x - 1.0, y - 6.0, x + 1.0, y + BAR / 2)
    case.box(METAL2, x - 1.5, y - 9.0, x + 1.5, y - 4.0)
    for column in range(3):
        for row in range(3):
            left = x - 0.6 + column * 0.48
            bottom = y - 5.8 + row * 0.48
            case.box(VIA1, left, bottom, left + 0.19, bottom + 0.19)
    case.label(METAL2, "vss", x, y - 8.0)


def tie_over(case, x, y):
    """A Metal2 lead from a vss label below the ring, over the outer ring, down by Via1 onto a bar at y."""
    case.box(METAL2, x - 0.5, y - 9.0, x + 0.5, y + BAR / 2 + 0.3)
    case.box(VIA1, x - 0.095, y + BAR / 2 - 0.095, x + 0.095, y + BAR / 2 + 0.095)
    case.label(METAL2, "vss", x, y - 8.0)


def tie_stack(case, x, y):
    """Metal1 up to TopMetal2 at (x, y), vss on TopMetal2."""
    for (metal, via), half in zip(STACK, (2.0, 2.0, 2.0, 2.0, 2.0, 3.0, 3.0)):
        case.box(metal, x - half, y - half, x + half, y + half)
        if via is not None:
            size = 0.9 if via[0] in (125, 133) else 0.19
            case.box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    case.label(STACK[-1][0], "vss", x, y)


def floating_label(case, x=20.0, y=RING[1]):
    case.box(METAL1, x - 1.0, y - 6.0, x + 1.0, y - 2.0)
    case.label(METAL1, "vss", x, y - 5.0)


# write the cases
def small_cases(folder):
    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "closed")

    case = Case()
    ptap_ring(case, gap=2.0)
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "gap")

    case = Case()
    ptap_ring(case, gap=0.01)
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "gap_tiny")

    case = Case()
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "no_ring")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    floating_label(case)
    case.write(folder, "floating")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    case.write(folder, "no_label")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE + [(42.0, 12.0)])
    tie_metal1(case)
    case.write(folder, "gate_outside")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    tie_metal2(case)
    case.write(folder, "via_stack")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    tie_stack(case, 38.0, 28.0)
    case.write(folder, "top_stack")

    # ring in an NWell, and a GatPoly across the ring
    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    tie_metal1(case)
    case.box(NWELL, -2.0, -2.0, 42.0, 2.0)
    case.box(NWELL, -2.0, 28.0, 42.0, 32.0)
    case.box(NWELL, -2.0, -2.0, 2.0, 32.0)
    case.box(NWELL, 38.0, -2.0, 42.0, 32.0)
    case.write(folder, "nwell")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    tie_metal1(case)
    case.box(GATPOLY, 38.5, 20.0, 40.5, 20.5)
    case.write(folder, "poly_across")

    case = Case()
    ptap_ring(case)
    gates(case, INSIDE)
    tie_metal1(case)
    case.box(GATPOLY, 39.6, 20.0, 40.5, 20.5)
    case.write(folder, "poly_on_ring")

    case = Case()
    ptap_ring(case)
    tie_metal1(case)
    case.write(folder, "no_gates")

    # contacts bare over just under and just over twice the reach
    for name, bare in (("bare_under", 3.98), ("bare_over", 4.02)):
        case = Case()
        drawn_ring(case, bare=bare)
        gates(case, INSIDE)
        tie_metal1(case)
        case.write(folder, name)

    case = Case()
    drawn_ring(case)
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "drawn")

    case = Case()
    drawn_ring(case, metal_cut=True)
    gates(case, INSIDE)
    tie_metal1(case, x=10.0)
    case.write(folder, "metal_cut")

    case = Case()
    drawn_ring(case, kissing=True)
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "kissing")

    # nested rings, the inner one around one gate
    case = Case()
    ptap_ring(case)
    ptap_ring(case, outer=(22.0, 12.0, 32.0, 22.0))
    gates(case, INSIDE)
    tie_metal1(case)
    case.write(folder, "nested")

    # two rings around every gate, one of them floating, the tied one outside and inside
    for name, inner_tied in (("outer_tied", False), ("inner_tied", True)):
        case = Case()
        ptap_ring(case)
        ptap_ring(case, outer=(3.0, 3.0, 37.0, 27.0))
        gates(case, INSIDE)
        if inner_tied:
            tie_over(case, 20.0, 3.0)
        else:
            tie_metal1(case)
        case.write(folder, name)

    # two rings side by side, the one with more gates left and right
    for name, left, right in (("two_left", INSIDE, [(56.0, 14.0)]), ("two_right", [(16.0, 14.0)], [(50.0, 12.0), (66.0, 16.0)])):
        case = Case()
        ptap_ring(case)
        ptap_ring(case, outer=(45.0, 0.0, 80.0, 30.0))
        gates(case, left + right)
        tie_metal1(case)
        tie_metal1(case, x=60.0)
        case.write(folder, name)

    # bytes that are not GDS, and a GDS cut short
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"this is not a GDS stream\n" * 40)
    print(f"make_cases: {os.path.join(folder, 'garbled.gds')}")
    with open(os.path.join(folder, "closed.gds"), "rb") as stream:
        head = stream.read(600)
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(head)
    print(f"make_cases: {os.path.join(folder, 'truncated.gds')}")


def large_case(folder, name, broken=False, columns=25, rows=40, hops=2000):
    """10,000 gates: nmos of 10 fingers in a grid, each source tied by Via1 to a Metal2 rail of its row, and the
    rails tied to the ring at the left. The ring reaches vss through a chain of Metal1 and Metal2 links below
    it, one Via1 a link, and a stack up to TopMetal2 at the chain's end; broken leaves out the middle Via1."""
    case = Case()
    master = case.pcell("nmos", w="10u", l="0.13u", ng=10)
    pitch_x, pitch_y, margin = 8.0, 4.0, 6.0
    width = columns * pitch_x + 2 * margin
    height = rows * pitch_y + 2 * margin
    ptap_ring(case, outer=(0.0, 0.0, width, height))
    for row in range(rows):
        y = margin + row * pitch_y
        for column in range(columns):
            x = margin + column * pitch_x
            case.place(master, x, y)
            case.box(VIA1, x + 0.055, y + 0.405, x + 0.245, y + 0.595)
        case.box(METAL2, 0.2, y + 0.35, width - margin + 2.0, y + 0.65)
        case.box(VIA1, 0.4, y + 0.405, 0.59, y + 0.595)

    # chain links from the ring's bottom bar to the stack
    case.box(METAL1, 1.0, -3.0, 1.4, BAR / 2)
    for link in range(hops):
        x = 1.0 + link * 1.0
        case.box(METAL1 if link % 2 == 0 else METAL2, x, -3.0, x + 1.2, -2.6)
        if link and not (broken and link == hops // 2):
            case.box(VIA1, x + 0.01, -2.895, x + 0.2, -2.705)
    tie_stack(case, 1.0 + hops * 1.0 + 3.0, -2.8)
    end = 1.0 + (hops - 1) * 1.0 + 1.2
    case.box(METAL1 if (hops - 1) % 2 == 0 else METAL2, end - 0.2, -3.0, end + 2.0, -2.6)
    case.write(folder, name)


folder = globals().get("out")
if not folder:
    raise RuntimeError("make_cases.py needs -rd out=FOLDER")
os.makedirs(folder, exist_ok=True)
small_cases(folder)
if globals().get("large") == "1":
    large_case(folder, "large")
    large_case(folder, "large_broken", broken=True)
