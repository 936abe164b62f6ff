# A deliberate test bug, planted by a test in a copy.
# breaks: core5_1 given prim5_1's cell_footprint, so a resizer could swap the CoreGate for the leakier primitive gates
regsub {(cell \("sky130_ar_sc_hd__core5_1"\).*?cell_footprint : )"sky130_ar_sc_hd__core5"} $text {\1"sky130_ar_sc_hd__prim5"}
