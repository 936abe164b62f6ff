# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: A's li1 narrowed to exactly two legal mcon positions (x = 0.85, 1.19 um)
# keep: access lvs drc.magic
box 17 214 153 262
erase locali
erase labels
box 200 221 234 255
label A FreeSans 25 0 0 0 c locali
port make 1
port class input
port use signal
