# Hand count of the R2 output tower of phase 0

import math
import sys

import klayout.db as db

# kit's typical figures (Magic's extraction rules of the kit): ohm a cut, ohm a square
CUT_OHM = {"Cont": 15.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
SHEET_OHM = {"Metal1": 0.110, "TopMetal1": 0.018}
LAYERS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
          "GatPoly": (5, 0), "PolyRes": (128, 0), "Metal1": (8, 0), "TopMetal1": (126, 0), "MIM": (36, 0)}

# Cont size and least space (um), to count a contact bar as the cuts that fit in it
CONT_SIZE = 0.16
CONT_SPACE = 0.18


def fail(text):
    print(f"tower_count: {text}", file=sys.stderr)
    sys.exit(1)


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        fail(f"the layout has no {name}")
    return db.Region(top.begin_shapes_rec(index))


def boxes(layout, shapes):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in shapes.merged().each()]


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell("quad_filter")
    if top is None:
        fail(f"{path} has no cell quad_filter")
    dbu = layout.dbu

    # phase 0 lies left of the centre and above the W gap; its R2 is the rppd nearer the centre
    bodies = [box for box in boxes(layout, region(layout, top, "PolyRes")) if box.center().x < 0 and box.center().y > 0]
    if len(bodies) != 2:
        fail(f"phase 0 holds {len(bodies)} rppd bodies, not 2")
    body = max(bodies, key=lambda box: box.center().x)
    heads = [box for box in boxes(layout, region(layout, top, "GatPoly"))
             if abs(box.left - body.right) < 1e-3 and box.bottom < body.center().y < box.top]
    if len(heads) != 1:
        fail("R2 has no single head on its output side")
    head = heads[0]

    # count the head contacts, a bar as the cuts that fit along it
    conts = [box for box in boxes(layout, region(layout, top, "Cont")) if head.contains(box.center())]
    if not conts:
        fail("R2's output head has no contact")
    pitch = CONT_SIZE + CONT_SPACE
    counts = {"Cont": sum(math.floor((box.width() + CONT_SPACE) / pitch + 1e-6) * math.floor((box.height() + CONT_SPACE) / pitch + 1e-6)
                          for box in conts)}

    # take the tower as the Via1 array nearest beyond the head, and count each cut layer inside it
    arrays = [box for box in boxes(layout, region(layout, top, "Via1").sized(round(0.15 / dbu)))
              if box.left > head.right - 1e-3 and box.bottom < head.center().y < box.top]
    if not arrays:
        fail("no Via1 array beyond R2's output head")
    tower = min(arrays, key=lambda box: box.left).enlarged(0.5, 0.5)
    for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        counts[name] = region(layout, top, name).interacting(db.Region(tower.to_itype(dbu))).count()
        if counts[name] == 0:
            fail(f"R2's output tower has no {name}")

    # count squares on Metal1 from the contacts to the tower, and on TopMetal1 from the tower to C2's plate
    contact = sum(box.center().x for box in conts) / len(conts)
    plates = [box for box in boxes(layout, region(layout, top, "MIM")) if box.left > tower.center().x
              and box.bottom < head.center().y < box.top]
    if not plates:
        fail("no C2 beyond R2's output tower")
    plate = min(plates, key=lambda box: box.left)

    def squares(name, start, end):
        lead = region(layout, top, name) & db.Region(db.DBox(start, head.bottom - 10, end, head.top + 10).to_itype(dbu))
        width = lead.bbox().to_dtype(dbu).height()
        if width <= 0:
            fail(f"no {name} between x={start:g} and x={end:g}")
        return (end - start) / width

    counts["Metal1"] = squares("Metal1", contact, tower.center().x)
    counts["TopMetal1"] = squares("TopMetal1", tower.center().x, plate.left)

    ohms = sum(CUT_OHM[name] / counts[name] for name in CUT_OHM) + sum(SHEET_OHM[name] * counts[name] for name in SHEET_OHM)
    for name, count in counts.items():
        unit = "squares" if name in SHEET_OHM else "cuts"
        print(f"{name} {count:.4g} {unit}")
    print(f"ohm {ohms:.4f}")


if len(sys.argv) != 2:
    fail("usage: tower_count.py LAYOUT.gds")
main(sys.argv[1])
