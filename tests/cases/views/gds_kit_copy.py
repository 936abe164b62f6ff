# A deliberate test bug, planted by a test in a copy.
# breaks: our cell is the kit's cell copied (optionally mirrored in its box) and renamed: the XOR must report it EQUAL
# usage: $PYTHON_EXE gds_kit_copy.py KIT.gds KITCELL OUT.gds NEWNAME [R0|MX|MY|R180] [grow-poly-nm]
import sys
import klayout.db as db
kit, kc, out, name = sys.argv[1:5]
orient = sys.argv[5] if len(sys.argv) > 5 else "R0"
grow = int(sys.argv[6]) if len(sys.argv) > 6 else 0
src = db.Layout(); src.read(kit)
dst = db.Layout(); dst.dbu = src.dbu
c = dst.create_cell(name)
c.copy_tree(src.cell(kc))
c.flatten(True)
box = db.Region(c.begin_shapes_rec(dst.layer(81, 4))).bbox()
x, y = box.left + box.right, box.bottom + box.top
t = {"R0": db.Trans(0, False, 0, 0), "MX": db.Trans(0, True, 0, y),
     "MY": db.Trans(2, True, x, 0), "R180": db.Trans(2, False, x, y)}[orient]
c.transform(t)
if grow:
    # just past: one poly shape grown by a few nm is no longer a copy
    li = dst.layer(66, 20)
    r = db.Region(c.shapes(li)); r.merge()
    c.shapes(li).clear()
    polys = list(r.each())
    c.shapes(li).insert(db.Region(polys[0]).sized(grow) + db.Region(polys[1:]))
dst.write(out)
print("COPY %s -> %s %s grow=%d" % (kc, name, orient, grow))
