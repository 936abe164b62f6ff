# A deliberate test bug, planted by a test in a copy.
# breaks: pin access: Y's li1 widening onto the x = 1.53 um track cut back to one legal mcon position (y = 2.21 um)
# cell: sky130_ar_sc_hd__stkinv_2
# lose: access
# keep: lvs drc.magic
box 293 289 323 425
erase locali
erase labels
