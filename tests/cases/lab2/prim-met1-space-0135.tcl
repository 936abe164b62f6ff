# A deliberate test bug, planted by a test in a copy.
# breaks: met1.2: x's met1 strap 0.135 um from the VGND rail (the rule is 0.14 um)
# cell: sky130_ar_sc_hd__prim5_1
# lose: drc.magic drc.klayout
# keep: lvs
# says: drc.magic {drc_errors = *, needs == 0: Magic drc(full), the cell between two taps: *}
# says: drc.klayout {*m1.2*}
box 199 75 449 77
paint metal1
