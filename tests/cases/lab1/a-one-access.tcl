# A deliberate test bug, planted by a test in a copy.
# breaks: pin access: A's li1 narrowed to one legal mcon position (x = 1.19 um)
# lose: access
# keep: lvs drc.magic
box 17 214 174 262
erase locali
erase labels
box 200 221 234 255
label A FreeSans 25 0 0 0 c locali
port make 1
port class input
port use signal
