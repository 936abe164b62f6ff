# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: the same met1 bar exactly 0.14 um above the VGND rail is legal
# keep: drc.magic drc.klayout
box 100 76 200 136
paint metal1
