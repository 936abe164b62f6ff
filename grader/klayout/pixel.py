# What the picture of grader/klayout/picture.py shows at given points.
#
# Run: $PYTHON_EXE pixel.py png=OUT.png view="W H X0 Y0 X1 Y1" points="x,y x,y"
#  or: klayout -b -r pixel.py -rd png=OUT.png -rd view="..." -rd points="..."
#  or: $PYTHON_EXE pixel.py png=OUT.png same=OTHER.png
# view is the PNG line of picture.py without its word and file; points in um.
# Lines:
#   PIXEL <x> <y> <kind> <r> <g> <b>   kind drc | access | other, or
#   PIXEL <x> <y> outside - - -        a point off the picture
#   SAME <n_pixels_differing> <w>x<h> <w2>x<h2>   (n = w*h when the sizes differ)
#   PIXEL_ERROR <why>
# The kind is by exact colour: drc #ff0080, access #0080ff (picture.py draws
# them solid, without oversampling; no kit layer uses either, so any
# tolerance would only admit pixels picture.py never writes).
import os
import sys

try:
    import pya as lay  # inside klayout -b
except ImportError:
    import klayout.lay as lay

# the shared parameter reader beside this script (no __pycache__ in the tree)
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arlune_args import params  # noqa: E402

KINDS = {0xFF0080: "drc", 0x0080FF: "access"}


def compare(a, path):
    b = lay.PixelBuffer.read_png(path)
    n = a.width() * a.height()
    if (a.width(), a.height()) == (b.width(), b.height()):
        # PNG bytes may differ between KLayout builds; the pixels are what a test sees
        n = 0 if a == b else sum(1 for i in range(a.width()) for j in range(a.height())
                                 if a.pixel(i, j) != b.pixel(i, j))
    print("SAME %d %dx%d %dx%d" % (n, a.width(), a.height(), b.width(), b.height()))


P = params(globals(), ("png", "view", "points", "same"))
if "same" in P:
    try:
        compare(lay.PixelBuffer.read_png(P.get("png", "")), P["same"])
    except RuntimeError as e:
        print("PIXEL_ERROR cannot read: %s" % str(e).splitlines()[0])
        sys.exit(2)
    sys.exit(0)
try:
    w, h = (int(v) for v in P["view"].split()[:2])
    x0, y0, x1, y1 = (float(v) for v in P["view"].split()[2:6])
    pts = [tuple(float(c) for c in t.split(",")) for t in P.get("points", "").split()]
    pb = lay.PixelBuffer.read_png(P["png"])
except (KeyError, ValueError) as e:
    print("PIXEL_ERROR usage: png= view=\"W H X0 Y0 X1 Y1\" points=\"x,y ...\" (%s)" % e)
    sys.exit(2)
except RuntimeError as e:
    print("PIXEL_ERROR cannot read %s: %s" % (P["png"], str(e).splitlines()[0]))
    sys.exit(2)
if (pb.width(), pb.height()) != (w, h):
    print("PIXEL_ERROR %s is %dx%d, view says %dx%d" % (P["png"], pb.width(), pb.height(), w, h))
    sys.exit(2)
for x, y in pts:
    i = int((x - x0) / (x1 - x0) * w // 1)
    j = int((y1 - y) / (y1 - y0) * h // 1)
    if not (0 <= i < w and 0 <= j < h):
        print("PIXEL %g %g outside - - -" % (x, y))
        continue
    c = pb.pixel(i, j) & 0xFFFFFF
    print("PIXEL %g %g %s %d %d %d" % (x, y, KINDS.get(c, "other"), c >> 16, (c >> 8) & 255, c & 255))
