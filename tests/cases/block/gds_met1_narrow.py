# A deliberate test bug, planted by a test in a copy.
# breaks: adds one met1 (68/20) bar 0.135 um wide (met1 min width 0.14) in the block's empty corner: Magic and KLayout DRC must each report it
# klayout -b -r THIS -rd input=arlune_block.gds -rd output=damaged.gds
import pya

ly = pya.Layout()
ly.read(input)    # noqa: F821  (set by -rd)
top = ly.top_cell()
met1 = ly.layer(68, 20)
top.shapes(met1).insert(pya.DBox(0.500, 0.500, 0.635, 2.500))
ly.write(output)  # noqa: F821
print("DAMAGED %s" % output)
