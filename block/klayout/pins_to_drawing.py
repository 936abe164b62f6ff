# Copy the top cell's pin shapes (datatype 16) onto the drawing datatype (20) of the same
# metal (cells from the libraries are left as they are), before the KLayout DRC deck: a pin is metal on silicon. Without it a DEF pin that
# only exists on x/16 leaves its wire stub short of min area (met3.6) for the deck.
# klayout -b -r block/klayout/pins_to_drawing.py -rd input=IN.gds -rd output=OUT.gds
# prints: PINCOPY <shapes copied> <output>
import pya

src = input   # noqa: F821  (set by -rd)
dst = output  # noqa: F821
ly = pya.Layout()
ly.read(src)
# sky130 GDS layers: li1 67, met1 68, met2 69, met3 70, met4 71, met5 72
copied = 0
for layer in (67, 68, 69, 70, 71, 72):
    pin = ly.find_layer(layer, 16)
    if pin is None:
        continue
    drw = ly.layer(layer, 20)
    cell = ly.top_cell()
    for shape in cell.shapes(pin).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            cell.shapes(drw).insert(shape)
            copied += 1
ly.write(dst)
print("PINCOPY %d %s" % (copied, dst))
