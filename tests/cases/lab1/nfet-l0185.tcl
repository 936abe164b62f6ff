# A deliberate test bug, planted by a test in a copy.
# breaks: LVS property: the output nfet drawn L = 0.185 um against the schematic's 0.18
# lose: lvs
# keep: devices drc.magic
tech unlock scnmos
box 241 47 242 131
paint scnmos
box 241 21 242 47
paint poly
box 241 131 242 199
paint poly
