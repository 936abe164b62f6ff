# A deliberate test bug, planted by a test in a copy.
# breaks: the block's merged GDS with every tap cell (sky130_fd_sc_hd__tapvpwrvgnd_1) removed from the top cell: Magic's full DRC must report the latch-up rules LU.2 (n-diff to p-tap) and LU.3 (p-diff to n-tap)
# klayout -b -r THIS -rd input=arlune_block.gds -rd output=damaged.gds
import pya

ly = pya.Layout()
ly.read(input)    # noqa: F821  (set by -rd)
top = ly.top_cell()
tap = ly.cell("sky130_fd_sc_hd__tapvpwrvgnd_1")
gone = 0
for inst in list(top.each_inst()):
    if tap is not None and inst.cell_index == tap.cell_index():
        inst.delete()
        gone += 1
ly.write(output)  # noqa: F821
print("TAPS_REMOVED %d %s" % (gone, output))
