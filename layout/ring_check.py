# Substrate ring check

import collections
import os
import sys
import traceback

import klayout.db as db

# drawing layers (GDS layer, datatype) of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
RES = (24, 0)
POLYRES = (128, 0)
IND = (27, 0)
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133)]

# metal datatypes: labels, slits and resistor markers (a slit or a marker cuts the metal, as in the kit's LVS deck)
TEXT = 25
SLIT = 24
METAL_RES = 29

VSS = "vss"

# Every point of the ring's p+ must lie within this distance (um, along x and along y) of a contact that sits
# inside the ring under Metal1 tied to vss, so no stretch of ring longer than twice it goes without a contact.
CONTACT_REACH = 2.0

# closings (um) that locate an opening of up to twice the step when the p+ does not close
OPENING_STEPS = (0.1, 0.25, 0.5, 1.0, 2.0, 3.0, 5.0)

# findings listed one a line before the rest are counted
LISTED = 20


class Failure(Exception):
    pass


def say(text):
    print(text, flush=True)


def region(layout, cell, layer, datatype):
    """The layer's shapes of the cell and below, flat; shapes touching only at a corner stay apart."""
    index = layout.find_layer(layer, datatype)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    shapes.min_coherence = True
    return shapes


def merge(shapes, corners_apart=True):
    """The shapes merged; corners_apart keeps shapes that touch only at a corner as separate polygons."""
    # Pass the coherence to every merge rather than set the region's flag, because KLayout 0.30.8 skips the
    # merge of a region it has merged before under the other coherence, and its booleans drop the flag.
    return shapes.merged(corners_apart, 0)


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.center().x:.3f}, {box.center().y:.3f}) um"


def extent(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def pieces(title, shapes, dbu):
    """A finding line for each shape, the first LISTED of them from the left, and a count of the rest."""
    polygons = sorted(shapes.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))
    lines = []
    for polygon in polygons[:LISTED]:
        box = polygon.bbox().to_dtype(dbu)
        lines.append(f"{title} at {where(polygon.bbox(), dbu)}, {box.width():.3f} x {box.height():.3f} um")
    if len(polygons) > LISTED:
        lines.append(f"{title}: {len(polygons) - LISTED} more")
    return lines


def holes_of(polygon):
    inside = db.Region()
    for hole in range(polygon.holes()):
        inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return inside


def read(path, name):
    if not os.path.isfile(path):
        raise Failure(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failure(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"{path} has no cell {name}")
    return layout, cell


def vss_labels(layout, cell):
    """The vss labels of the top cell alone, as (metal index, point), before the cell is flattened."""
    labels = []
    for level, (name, number) in enumerate(METALS):
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == VSS:
                labels.append((level, shape.text.position()))
    return labels


def vss_metal1(layout, cell, labels):
    """The Metal1 of every net that carries a vss label, from KLayout's netlist extraction of the flat cell."""
    dbu = layout.dbu
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    made = {}

    def layer(number, datatype):
        if (number, datatype) not in made:
            made[number, datatype] = extractor.make_layer(layout.layer(number, datatype), f"l{number}_{datatype}")
        return made[number, datatype]

    # metals less slits and resistor markers, TopMetal less the inductor marker
    metals = []
    for name, number in METALS:
        metal = layer(number, 0) - layer(number, SLIT) - layer(number, METAL_RES)
        if name.startswith("TopMetal"):
            metal -= layer(*IND)
        extractor.register(metal, name)
        extractor.connect(metal)
        metals.append(metal)
    for level, (name, number) in enumerate(VIAS):
        cut = layer(number, 0)
        extractor.connect(cut)
        extractor.connect(metals[level], cut)
        extractor.connect(cut, metals[level + 1])
    extractor.extract_netlist()

    # nets under the labels
    tied = db.Region()
    nets = set()
    for level, point in labels:
        name = METALS[level][0]
        net = extractor.probe_net(metals[level], point)
        spot = where(db.Box(point, point), dbu)
        if net is None:
            say(f"vss label at {spot} on {name} lies on no {name} shape")
            continue
        say(f"vss label at {spot} on {name}")
        if net.cluster_id not in nets:
            nets.add(net.cluster_id)
            tied += extractor.shapes_of_net(net, metals[0], True)
    return merge(tied)


def substrate_pplus(layout, cell):
    return (region(layout, cell, *ACTIV) & region(layout, cell, *PSD)) - region(layout, cell, *NWELL)


def find_loops(layout, cell, substrate):
    """Every closed loop of p+. GatPoly cuts the p+, because the gate blocks the implant, as the kit's LVS deck
    takes it for its substrate taps."""
    dbu = layout.dbu
    pplus = merge(substrate - region(layout, cell, *GATPOLY))
    if pplus.is_empty():
        raise Failure("no p+ (Activ and pSD outside NWell)")
    loops = [polygon for polygon in pplus.each() if polygon.holes() > 0]
    if loops:
        return loops

    # find loops that close only where p+ shapes touch at a corner
    if any(polygon.holes() > 0 for polygon in merge(pplus, corners_apart=False).each()):
        seen = collections.Counter()
        for polygon in pplus.each():
            seen.update(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                seen.update(polygon.each_point_hole(hole))
        for point in sorted((point for point, count in seen.items() if count > 1), key=lambda point: (point.x, point.y))[:LISTED]:
            say(f"p+ corner touch at {where(db.Box(point, point), dbu)}")
        raise Failure("p+ ring open (closes only where p+ shapes touch at a corner)")

    # locate the openings by the least closing of the p+ that makes a loop
    for step in OPENING_STEPS:
        grow = round(step / dbu)
        closed = merge(pplus.sized(grow).sized(-grow))
        looped = db.Region([polygon for polygon in closed.each() if polygon.holes() > 0])
        if not looped.is_empty():
            for line in pieces("p+ opening", merge(looped - pplus, corners_apart=False), dbu):
                say(line)
            raise Failure(f"p+ ring open (closes across openings up to {2 * step:g} um)")
    raise Failure("no closed p+ ring")


def judge(layout, loop, substrate, gates, metal1, tied_metal1, contacts):
    """The failures of one loop as the ring, its findings, and its rank against the other loops."""
    dbu = layout.dbu
    ring = db.Region(loop)
    inside = holes_of(loop)
    findings = [f"ring {extent(loop.bbox(), dbu)}, p+ area {ring.area() * dbu * dbu:.3f} um2"]
    failures = []

    # contacts on the ring under Metal1, and their tie to vss
    contacts = contacts.inside(ring)
    tied = contacts.inside(tied_metal1)
    loose = merge(contacts - tied)
    findings.append(f"ring contacts under Metal1: {contacts.count()}, tied to vss: {tied.count()}")
    if contacts.is_empty():
        failures.append("no contact under Metal1 on the ring")
    elif tied.is_empty():
        failures.append("ring not tied to vss")
    elif not loose.is_empty():
        findings += pieces("ring Metal1 not tied to vss", metal1.interacting(loose), dbu)
        failures.append(f"ring partly tied to vss ({loose.count()} contacts loose)")

    # reach of the tied contacts along the ring
    if not tied.is_empty():
        bare = merge(ring - tied.sized(round(CONTACT_REACH / dbu)), corners_apart=False)
        if not bare.is_empty():
            findings += pieces(f"ring stretch over {CONTACT_REACH:g} um from a tied contact", bare, dbu)
            failures.append(f"ring contacts too sparse ({bare.count()} stretches)")

    # gates inside the hole, but for GatPoly on the ring's own diffusion
    body = substrate.interacting(ring)
    on_ring = gates.inside(body)
    if not on_ring.is_empty():
        findings += pieces("GatPoly on the ring itself, not a gate", on_ring, dbu)
    gates = merge(gates - on_ring)
    outside = gates.not_inside(inside)
    findings.append(f"gates: {gates.count()}, inside the ring: {gates.count() - outside.count()}")
    if gates.is_empty():
        failures.append("no gate in the cell")
    if not outside.is_empty():
        findings += pieces("gate outside the ring", outside, dbu)
        failures.append(f"{outside.count()} gates outside the ring")
    rank = (gates.count() - outside.count(), tied.count(), loop.bbox().area())
    return failures, findings, rank


def check(path, name):
    layout, cell = read(path, name)
    dbu = layout.dbu
    labels = vss_labels(layout, cell)
    cell.flatten(True)

    # gates
    gates = merge((region(layout, cell, *GATPOLY) & region(layout, cell, *ACTIV)) - region(layout, cell, *RES)
                  - region(layout, cell, *POLYRES))

    # p+ loops
    substrate = merge(substrate_pplus(layout, cell), corners_apart=False)
    loops = find_loops(layout, cell, substrate)

    # Metal1 and contacts under it, and the Metal1 tied to vss
    metal1 = merge(region(layout, cell, METALS[0][1], 0) - region(layout, cell, METALS[0][1], SLIT)
                   - region(layout, cell, METALS[0][1], METAL_RES))
    contacts = merge(region(layout, cell, *CONT)).inside(metal1)
    tied_metal1 = vss_metal1(layout, cell, labels)

    # judge every loop as the ring; a passing loop is taken, else the one with the most gates inside is reported
    verdicts = []
    for loop in loops:
        failures, findings, rank = judge(layout, loop, substrate, gates, metal1, tied_metal1, contacts)
        say(f"p+ loop {extent(loop.bbox(), dbu)}, {loop.holes()} hole(s), {rank[0]} gates inside, "
            f"{rank[1]} tied contacts, {'passes' if not failures else 'fails'}")
        verdicts.append((not failures, rank, failures, findings))
    verdicts.sort(key=lambda verdict: (verdict[0], verdict[1]))
    passed, rank, failures, findings = verdicts[-1]
    for line in findings:
        say(line)
    if not labels:
        failures = [f"no {VSS} label on a metal of the top cell"] + failures
    return failures


def main(arguments):
    if len(arguments) != 2:
        say("usage: ring_check.py LAYOUT.gds CELL")
        say("ring: FAIL usage")
        return 2
    try:
        failures = check(*arguments)
    except Failure as failure:
        failures = [str(failure)]
    except Exception as error:
        traceback.print_exc()
        failures = [f"internal error: {type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}"]
    if failures:
        say(f"ring: FAIL {'; '.join(failures)}")
        return 1
    say("ring: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
