# Compare our library cells with the kit's standard cells, and check GDS layers.
#
# Run: klayout -b -r xor.py -rd a=OUR.gds [-rd b=KIT.gds] [-rd cells="c1 c2"] [-rd mode=xor]
#  or: $PYTHON_EXE xor.py a=OUR.gds [b=KIT.gds] [cells="c1 c2"] [mode=xor]
#
# mode=xor (default): each cell of `cells` (default: every top cell of a) is
#   XOR-ed on diff 65/20, poly 66/20 and met1 68/20 against EVERY cell of b whose
#   width equals ours, in four orientations of our cell inside its box:
#   R0, MX (mirror about the horizontal axis), MY (mirror about the vertical axis), R180.
#   Cell box = bbox of areaid.standardc 81/4 (else prBoundary 235/4, else the cell bbox).
#   Lines:  XOR_CELL <cell> <width-um> <candidates> <boxlayer>
#           XOR <kitcell> <orient> <xor-area-um2>       (one per comparison)
#           XOR_MATCH <cell> <kitcell> <orient>          (area exactly 0)
#           XOR_MIN <cell> <kitcell> <orient> <area>     (the closest kit cell)
#           XOR_EQUAL <n>   n = (cell, kitcell) pairs equal in some orientation
# mode=layers: each cell of `cells` must hold shapes on each of `layers`
#   (default "81/4"), counted through its hierarchy.
#   Lines:  GDS_LAYER <cell> <l/d> <nshapes>   GDS_CELL_MISSING <cell>
#           GDS_LAYERS_FAIL <n>   n = missing cells + (cell, layer) pairs without shapes
# b defaults to $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds.
import os
import sys

try:
    import pya as db  # inside klayout -b
except ImportError:
    import klayout.db as db

# the shared parameter reader beside this script (no __pycache__ in the tree)
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arlune_args import params  # noqa: E402

XOR_LAYERS = [(65, 20), (66, 20), (68, 20)]
ORIENTS = ["R0", "MX", "MY", "R180"]


def region(layout, cell, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def cellbox(layout, cell):
    for ld, name in (((81, 4), "81/4"), ((235, 4), "235/4")):
        r = region(layout, cell, ld)
        if not r.is_empty():
            return r.bbox(), name
    return cell.bbox(), "bbox"


def orient_trans(box, o):
    # mirror inside the box, so the box lands on itself
    x, y = box.left + box.right, box.bottom + box.top
    return {
        # Trans(rotation in 90-degree steps, mirror about x first, dx, dy)
        "R0": db.Trans(0, False, 0, 0),
        "MX": db.Trans(0, True, 0, y),
        "MY": db.Trans(2, True, x, 0),
        "R180": db.Trans(2, False, x, y),
    }[o]


def load(path):
    ly = db.Layout()
    ly.read(path)
    return ly


def top_names(ly):
    return [ly.cell(ci).name for ci in ly.each_top_cell()]


def mode_xor(p):
    a = load(p["a"])
    b = load(p["b"])
    if abs(a.dbu - b.dbu) > 1e-12:
        print("XOR_ERROR dbu %g vs %g" % (a.dbu, b.dbu))
        sys.exit(2)
    um2 = a.dbu * a.dbu
    cells = p["cells"].split() if p.get("cells") else top_names(a)
    kit = []
    for kc in sorted(b.each_cell(), key=lambda c: c.name):
        kb, _ = cellbox(b, kc)
        kit.append((kc, kb))
    equal = 0
    for name in cells:
        if not a.has_cell(name):
            print("XOR_ERROR no cell %s in %s" % (name, p["a"]))
            sys.exit(2)
        c = a.cell(name)
        box, how = cellbox(a, c)
        ours = {ld: region(a, c, ld) for ld in XOR_LAYERS}
        cands = [(kc, kb) for kc, kb in kit if kb.width() == box.width()]
        print("XOR_CELL %s %.3f %d %s" % (name, box.width() * a.dbu, len(cands), how))
        best = None
        for kc, kb in cands:
            theirs = {ld: region(b, kc, ld) for ld in XOR_LAYERS}
            matched = []
            for o in ORIENTS:
                # our cell turned inside its box, then its box moved onto the kit's
                t = db.Trans(kb.left - box.left, kb.bottom - box.bottom) * orient_trans(box, o)
                area = 0
                for ld in XOR_LAYERS:
                    area += (ours[ld].transformed(t) ^ theirs[ld]).area()
                print("XOR %s %s %.6f" % (kc.name, o, area * um2))
                if best is None or area < best[0]:
                    best = (area, kc.name, o)
                if area == 0:
                    matched.append(o)
            for o in matched:
                print("XOR_MATCH %s %s %s" % (name, kc.name, o))
            if matched:
                equal += 1
        if best is not None:
            print("XOR_MIN %s %s %s %.6f" % (name, best[1], best[2], best[0] * um2))
    print("XOR_EQUAL %d" % equal)


def mode_layers(p):
    a = load(p["a"])
    cells = p["cells"].split() if p.get("cells") else top_names(a)
    lds = [tuple(int(v) for v in s.split("/")) for s in p["layers"].split()]
    fail = 0
    for name in cells:
        if not a.has_cell(name):
            print("GDS_CELL_MISSING %s" % name)
            fail += 1
            continue
        c = a.cell(name)
        for ld in lds:
            li = a.find_layer(ld[0], ld[1])
            n = 0
            if li is not None:
                it = c.begin_shapes_rec(li)
                while not it.at_end():
                    n += 1
                    it.next()
            print("GDS_LAYER %s %d/%d %d" % (name, ld[0], ld[1], n))
            if n == 0:
                fail += 1
    print("GDS_LAYERS_FAIL %d" % fail)


PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
P = params(globals(), ("a", "b", "cells", "mode", "layers"), b=os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
           mode="xor", layers="81/4")
if "a" not in P:
    print("XOR_ERROR usage: a=OUR.gds required")
    sys.exit(2)
{"xor": mode_xor, "layers": mode_layers}[P["mode"]](P)
