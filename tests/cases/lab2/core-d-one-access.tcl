# A deliberate test bug, planted by a test in a copy.
# breaks: pin access: D's pin strip cut back over the gap D|En from y = 1.33 um, one legal mcon position left (y = 1.19 um)
# cell: sky130_ar_sc_hd__core5_1
# lose: access
# keep: lvs
# says: access {access_min = 1, needs >= 2: legal mcon positions on the met1 tracks per pin: *D 1 *}
box 697 266 731 391
erase locali
