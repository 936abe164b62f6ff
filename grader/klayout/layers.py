# Area of GDS layers in a cell, flattened: one line per layer
#   LAYER <layer>/<datatype> <area_um2>
# run: klayout -b -r layers.py -rd input=CELL.gds -rd topcell=CELL -rd layers="81/4 64/20"
import pya
ly = pya.Layout()
ly.read(input)
top = ly.cell(topcell)
if top is None:
    print("NOTOP " + topcell)
else:
    for spec in layers.split():
        l, d = (int(v) for v in spec.split("/"))
        li = ly.find_layer(l, d)
        area = 0.0
        if li is not None:
            r = pya.Region(top.begin_shapes_rec(li))
            r.merge()
            area = r.area() * ly.dbu * ly.dbu
        print("LAYER %d/%d %.6f" % (l, d, area))
