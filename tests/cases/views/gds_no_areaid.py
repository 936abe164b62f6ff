# A deliberate test bug, planted by a test in a copy.
# breaks: areaid.standardc 81/4 removed from every cell of the GDS (the 81/4 check must fail)
# usage: $PYTHON_EXE gds_no_areaid.py IN.gds OUT.gds
import sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
li = ly.find_layer(81, 4)
if li is not None:
    for c in ly.each_cell():
        c.shapes(li).clear()
ly.write(sys.argv[2])
print("NOAREAID %s" % sys.argv[2])
