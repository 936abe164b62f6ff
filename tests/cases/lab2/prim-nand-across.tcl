# A deliberate test bug, planted by a test in a copy.
# breaks: a transistor added across a series pair: an nfet gated by n1 from Y to VGND across the output NAND2's pair, in the right margin (paths: one transistor more)
# cell: sky130_ar_sc_hd__prim5_1
# lose: paths lvs
# says: paths {paths_differ = 1, needs == 0: P 6 Pinv 3 T 21 in the layout, P 6 Pinv 3 T 20 in the schematic}
box 1169 47 1260 131
paint ndiff
box 1190 21 1220 157
paint poly
box 1181 205 1220 235
paint poly
box 1190 157 1220 205
paint poly
box 1226 67 1260 101
paint ndiffc
box 1226 0 1260 117
paint locali
