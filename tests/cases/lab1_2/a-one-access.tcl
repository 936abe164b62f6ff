# A deliberate test bug, planted by a test in a copy.
# breaks: pin access: A's li1 narrowed to one legal mcon position (x = 0.85 um)
# cell: sky130_ar_sc_hd__stkinv_2
# lose: access
# keep: lvs drc.magic
box 17 214 144 262
erase locali
erase labels
box 160 221 194 255
label A FreeSans 25 0 0 0 c locali
port make 1
port class input
port use signal
