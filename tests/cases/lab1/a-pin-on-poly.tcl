# A deliberate test bug, planted by a test in a copy.
# breaks: pins on li1: A's port label moved onto the poly gate (still the A net)
# lose: pins
# keep: lvs
box 85 221 119 255
erase labels
box 150 205 170 225
label A FreeSans 25 0 0 0 c poly
port make 1
port class input
port use signal
