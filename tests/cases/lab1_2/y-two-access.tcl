# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: Y's li1 widening cut back to exactly two legal mcon positions (y = 1.87, 2.21 um)
# cell: sky130_ar_sc_hd__stkinv_2
# keep: access lvs drc.magic
box 293 289 323 357
erase locali
