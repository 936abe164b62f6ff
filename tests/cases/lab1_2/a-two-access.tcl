# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: A's li1 narrowed to exactly two legal mcon positions (x = 0.51, 0.85 um)
# cell: sky130_ar_sc_hd__stkinv_2
# keep: access lvs drc.magic
box 85 221 119 255
erase labels
box 17 214 85 262
erase locali
box 160 221 194 255
label A FreeSans 25 0 0 0 c locali
port make 1
port class input
port use signal
