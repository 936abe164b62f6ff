# Rails and pin access of a cell's GDS, for the grader's checks Rail and access.
#
# Run: klayout -b -r geometry.py -rd input=CELL.gds -rd topcell=CELL -rd spec=SPEC
#  or: $PYTHON_EXE geometry.py input=CELL.gds topcell=CELL spec=SPEC
# SPEC, in um, one item a line (the grader writes it from the flattened .mag):
#   CELL x0 y0 x1 y1                  the cell boundary (FIXED_BBOX)
#   RAIL <name> x1 y1 x2 y2           the rail's first metal1 port label
#   PIN <name> [x1 y1 x2 y2 ...]      every port label of a signal pin, in file order
# Lines, one per RAIL and PIN of the spec, in its order:
#   RAIL <name> <width_um> <centre_um> <rectangle 0|1> <x1_um> <x2_um>   or   RAIL <name> NONE
#   ACCESS <pin> <n> (x,y)(x,y)...
# Shapes join when they overlap or share an edge of non-zero length, never
# at a corner alone, as Magic connects them.  A label (a rect, a line or a
# point) is on a shape when it touches it, edges included.
import math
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

LI1 = (67, 20)
MET1 = (68, 20)


def tround(x):
    # Tcl's round(): half away from zero, so that positions match the old check
    f, i = math.modf(x)
    return int(i) + (1 if f >= 0.5 else -1 if f <= -0.5 else 0)


def merged(ly, top, ld):
    li = ly.find_layer(ld[0], ld[1])
    r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    m = r.merged(True, 0)
    # later operations must not merge again without minimum coherence
    m.merged_semantics = False
    return m


def under(polys, box):
    # Several shapes under one label: the topmost, then leftmost, as Magic
    # lists its tiles from the top (the old check took the first in the file).
    near = polys.interacting(db.Region(box.enlarged(1, 1)))
    hits = [p for p in near.each() if p.touches(box)]
    if not hits:
        return None
    return min(hits, key=lambda p: (-p.bbox().top, p.bbox().left))


def rail(name, box, met, cell, dbu):
    p = under(met, box)
    if p is None:
        return "RAIL %s NONE" % name
    b = p.bbox()
    full = p.area() == b.area() and b.left == 0 and b.right == cell.width()
    return "RAIL %s %.6f %.6f %d %.6f %.6f" % (
        name, b.height() * dbu, (b.bottom + b.top) / 2.0 * dbu, full, b.left * dbu, b.right * dbu)


def near_met1(ly, top, li, box):
    # met1 shapes whose box touches BOX, through the layout's spatial index
    if li is None:
        return
    it = top.begin_shapes_rec_touching(li, box)
    while not it.at_end():
        p = it.shape().polygon  # None for a text
        if p is not None:
            yield p.transformed(it.trans())
        it.next()


def too_near(pad, poly, sp):
    # The boxes of its trapezoids: exact on Manhattan shapes, and never
    # farther than a slanted edge really is, so never a false legal position.
    # A gap of exactly SP is too near, as the old Tcl check had it (its
    # 0.14 * u, in floating point, lay just above the integer).
    pieces = [poly.bbox()] if poly.is_box() else [q.bbox() for q in db.Region(poly).decompose_trapezoids()]
    for q in pieces:
        dx = max(0, q.left - pad.right, pad.left - q.right)
        dy = max(0, q.bottom - pad.top, pad.bottom - q.top)
        if dx * dx + dy * dy <= sp * sp:
            return True
    return False


def access(name, labels, lig, ly, top, mli, cell, dbu):
    shape = None
    for box in labels:
        shape = under(lig, box)
        if shape is not None:
            break
    pts = []
    if shape is not None:
        h = tround(0.085 / dbu)
        e1 = tround(0.03 / dbu)
        e2 = tround(0.06 / dbu)
        sp = tround(0.14 / dbu)
        sb = shape.bbox()
        # only where a cut fits the shape and a pad the cell: the rest is never legal
        lo_x, hi_x = max(sb.left + h, cell.left + h + e1), min(sb.right - h, cell.right - h - e1)
        lo_y, hi_y = max(sb.bottom + h, cell.bottom + h + e1), min(sb.top - h, cell.top - h - e1)
        xs = tracks(lo_x, hi_x, dbu)
        ys = tracks(lo_y, hi_y, dbu)
        cuts = db.Region()
        cuts.merged_semantics = False
        for cx in xs:
            for cy in ys:
                cuts.insert(db.Box(cx - h, cy - h, cx + h, cy + h))
        inner = db.Region(shape)
        inner.merged_semantics = False
        covered = set((b.left, b.bottom) for b in (p.bbox() for p in cuts.inside(inner).each()))
        for cx in xs:
            for cy in ys:
                cut = db.Box(cx - h, cy - h, cx + h, cy + h)
                if (cut.left, cut.bottom) not in covered:
                    continue
                for ex, ey in ((e2, e1), (e1, e2)):
                    pad = cut.enlarged(ex, ey)
                    if not cell.contains(pad.p1) or not cell.contains(pad.p2):
                        continue
                    if not any(too_near(pad, m, sp) for m in near_met1(ly, top, mli, pad.enlarged(sp, sp))):
                        pts.append("(%.2f,%.2f)" % (cx * dbu, cy * dbu))
                        break
    return "ACCESS %s %d %s" % (name, len(pts), "".join(pts))


def tracks(lo, hi, dbu):
    # the kit's met1 tracks 0.17 + 0.34 i um (i >= 0), on the grid, within [lo, hi]
    i = max(0, int(math.floor((lo * dbu - 0.17) / 0.34)) - 1)
    r = []
    while True:
        c = tround((0.17 + 0.34 * i) / dbu)
        if c > hi:
            return r
        if c >= lo:
            r.append(c)
        i += 1


def main(p):
    for k in ("input", "topcell", "spec"):
        if k not in p:
            print("GEOMETRY_ERROR usage: input=GDS topcell=CELL spec=FILE")
            sys.exit(2)
    ly = db.Layout()
    ly.read(p["input"])
    if not ly.has_cell(p["topcell"]):
        print("GEOMETRY_ERROR no cell %s in %s" % (p["topcell"], p["input"]))
        sys.exit(2)
    top = ly.cell(p["topcell"])
    dbu = ly.dbu

    def box(v):
        x1, y1, x2, y2 = (tround(float(s) / dbu) for s in v)
        return db.Box(x1, y1, x2, y2)

    with open(p["spec"]) as f:
        spec = [l.split() for l in f if l.strip()]
    cells = [box(l[1:5]) for l in spec if l[0] == "CELL"]
    if len(cells) != 1:
        print("GEOMETRY_ERROR spec needs one CELL line")
        sys.exit(2)
    cell = cells[0]
    lig = merged(ly, top, LI1)
    met = merged(ly, top, MET1)
    mli = ly.find_layer(MET1[0], MET1[1])
    for l in spec:
        if l[0] == "RAIL":
            print(rail(l[1], box(l[2:6]), met, cell, dbu))
        elif l[0] == "PIN":
            labels = [box(l[i:i + 4]) for i in range(2, len(l) - 3, 4)]
            print(access(l[1], labels, lig, ly, top, mli, cell, dbu))


main(params(globals(), ("input", "topcell", "spec")))
