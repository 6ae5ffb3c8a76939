# Metal of one inductor3 drawing, for the spiral tests
#
# Run as klayout -zz -r coil_metal.py -rd w=4 -rd s=2.1 -rd d=156.46 -rd turns=2 with KLAYOUT_PATH set
# to the kit's. Prints the merged TopMetal2 and TopMetal1 areas (um2) and the count of TopVia2 cuts.

import pya

LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}

# Draw the PCell
layout = pya.Layout()
params = {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": int(turns)}
cell = layout.create_cell("inductor3", "SG13_dev", params)
if cell is None:
    raise SystemExit("the library SG13_dev has no PCell inductor3")

# Measure each layer
for name, (layer, datatype) in LAYERS.items():
    index = layout.find_layer(layer, datatype)
    region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    region.merge()
    print(f"{name} {region.area() * layout.dbu ** 2:.4f} {region.count()}")
