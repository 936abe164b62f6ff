# A picture of a student's cell: the kit's layer colours, DRC markers and legal
# pin-access positions on top.
#
# Run: klayout -b -r picture.py -rd input=CELL.gds -rd topcell=CELL -rd marks=MARKS -rd png=OUT.png [-rd width=1000]
#  or: $PYTHON_EXE picture.py input=CELL.gds topcell=CELL marks=MARKS png=OUT.png [width=1000]
#
# MARKS (um, cell frame, one per line):
#   BOX x0 y0 x1 y1                   the cell boundary, drawn as an outline
#   VIEW x0 y0 x1 y1                  optional: what the view shows, plus MARGIN (default BOX)
#   DRC x1 y1 x2 y2 SOURCE RULE...    an error area, grown to at least MIN_PX pixels
#   ACCESS PIN x y                    centre of a legal 0.17 um mcon position
# Lines:
#   PNG <file> <width_px> <height_px> <x0_um> <y0_um> <x1_um> <y1_um>
#       pixel column i covers x0 + i*s .. x0 + (i+1)*s, row j (from the top)
#       y1 - (j+1)*s .. y1 - j*s, s = (x1 - x0) / width_px = (y1 - y0) / height_px
#   OUTSIDE DRC|ACCESS <x1> <y1> <x2> <y2>   a mark not wholly inside the view
#   MARKS <n_drc> <n_access>
#   PICTURE_ERROR <why>
# Colours, solid and at full opacity: DRC #ff0080 on top of everything, access
# #0080ff under them, boundary outline #ffffff, background #000000.  No layer of
# the kit's sky130A.lyp uses #ff0080 or #0080ff (the nearest differs by 89 and 63
# in some channel), so grader/klayout/pixel.py tells them apart by exact colour.
import os
import sys

try:
    import pya as db  # inside klayout -b
    lay = db
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

# the shared parameter reader beside this script (no __pycache__ in the tree)
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arlune_args import params  # noqa: E402

DRC_RGB, ACCESS_RGB, BOX_RGB, BACK = 0xFF0080, 0x0080FF, 0xFFFFFF, "#000000"
MARGIN = 0.25   # um around BOX: the rails' and wells' overhang stay in view
MIN_PX = 8      # a zero-width edge pair still shows as a square this big
ACCESS = 0.17   # mcon size


def fail(why):
    print("PICTURE_ERROR " + why)
    sys.exit(2)


def read_marks(path):
    box, shown, drc, acc = None, None, [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            try:
                if not w or w[0].startswith("#"):
                    continue
                if w[0] == "BOX" and len(w) == 5:
                    box = db.DBox(*(float(v) for v in w[1:5]))
                elif w[0] == "VIEW" and len(w) == 5:
                    shown = db.DBox(*(float(v) for v in w[1:5]))
                elif w[0] == "DRC" and len(w) >= 6:
                    drc.append(db.DBox(*(float(v) for v in w[1:5])))
                elif w[0] == "ACCESS" and len(w) == 4:
                    x, y = float(w[2]), float(w[3])
                    acc.append(db.DBox(x - ACCESS / 2, y - ACCESS / 2, x + ACCESS / 2, y + ACCESS / 2))
                else:
                    raise ValueError
            except ValueError:
                fail("%s:%d bad line: %s" % (path, n, line.strip()))
    if box is None or box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("%s: no BOX with an area" % path)
    return box, (shown if shown is not None else box), drc, acc


def layer_node(name, rgb, dither):
    lp = lay.LayerPropertiesNode()
    lp.source = name + "@1"
    lp.name = name
    lp.fill_color = lp.frame_color = rgb
    lp.dither_pattern = dither
    lp.width = 2 if dither == 1 else 1
    return lp


P = params(globals(), ("input", "topcell", "marks", "png", "width"), width="1000")
for k in ("input", "topcell", "marks", "png"):
    if k not in P:
        fail("usage: %s= required" % k)
# a failed run must not leave an older picture standing for this one
if os.path.exists(P["png"]):
    os.remove(P["png"])
W = int(P["width"]) if P["width"].isdigit() else 0
if W < 16:
    fail("width %s: a whole number of pixels, at least 16" % P["width"])
box, shown, drc, acc = read_marks(P["marks"])

# Square pixels: the height follows the width, and the view grows to whole pixels.
s = (shown.width() + 2 * MARGIN) / W
H = int(round((shown.height() + 2 * MARGIN) / s))
x0, x1 = shown.left - MARGIN, shown.right + MARGIN
yc = shown.center().y
y0, y1 = yc - H * s / 2, yc + H * s / 2
view = db.DBox(x0, y0, x1, y1)

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
lyp = os.path.join(pdk, "libs.tech/klayout/tech/sky130A.lyp")

ly = db.Layout()
ly.read(P["input"])
top = ly.cell(P["topcell"])
if top is None:
    fail("no cell %s in %s" % (P["topcell"], P["input"]))

# The marks go on name-only layers of the student's top cell (never written out):
# no GDS layer of the kit, or of a student's file, can claim them.
half = MIN_PX * s / 2
grown = []
for b in drc:
    c = b.center()
    grown.append(db.DBox(min(b.left, c.x - half), min(b.bottom, c.y - half),
                         max(b.right, c.x + half), max(b.top, c.y + half)))
for name, shapes in (("ARLUNE_DRC", grown), ("ARLUNE_ACCESS", acc), ("ARLUNE_BOX", [box])):
    li = ly.layer(db.LayerInfo(name))
    for b in shapes:
        top.shapes(li).insert(b)

v = lay.LayoutView()
v.set_config("background-color", BACK)
for k in ("grid-visible", "grid-show-ruler", "inst-visible", "markers-visible"):
    v.set_config(k, "false")
ci = v.show_layout(ly, True)
v.cellview(ci).cell_name = P["topcell"]
v.load_layer_props(lyp)
# The tail of the layer list is drawn last, i.e. on top: DRC over access over the outline.
for name, rgb, dither in (("ARLUNE_BOX", BOX_RGB, 1), ("ARLUNE_ACCESS", ACCESS_RGB, 0), ("ARLUNE_DRC", DRC_RGB, 0)):
    v.insert_layer(v.end_layers(), layer_node(name, rgb, dither))
v.max_hier()
# KLayout centres pixel (i, row from the bottom r) on target.x0 + i*s, target.y0 + r*s;
# with the target half a pixel up and right of the view, pixel i covers
# x0 + i*s .. x0 + (i+1)*s, as the PNG line says.
target = view.moved(s / 2, s / 2)
pb = v.get_pixels_with_options(W, H, 1, 1, 1, target)
pb.write_png(P["png"])

for kind, boxes in (("DRC", grown), ("ACCESS", acc)):
    for b in boxes:
        if not view.contains(b.p1) or not view.contains(b.p2):
            print("OUTSIDE %s %.4f %.4f %.4f %.4f" % (kind, b.left, b.bottom, b.right, b.top))
print("PNG %s %d %d %.6f %.6f %.6f %.6f" % (P["png"], W, H, x0, y0, x1, y1))
print("MARKS %d %d" % (len(drc), len(acc)))
