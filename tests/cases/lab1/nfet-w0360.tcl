# A deliberate test bug, planted by a test in a copy.
# breaks: nothing in the device rules (W = 0.36 um is legal), but the kit's nfet model has
# no bin below 0.42 um: simulation items lose points with that reason, not a crash
# lose: function.tt leakage
# keep: devices
box 172 47 331 59
erase ndiff
erase scnmos
