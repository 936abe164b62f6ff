# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: D's pin strip cut back from y = 1.62 um, two legal mcon positions left (y = 1.19, 1.53 um)
# cell: sky130_ar_sc_hd__core5_1
# keep: access lvs
box 697 324 731 391
erase locali
