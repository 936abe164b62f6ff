# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: x's met1 strap exactly 0.14 um from the VGND rail is legal
# cell: sky130_ar_sc_hd__prim5_1
# keep: drc.magic drc.klayout lvs
box 199 76 449 77
paint metal1
