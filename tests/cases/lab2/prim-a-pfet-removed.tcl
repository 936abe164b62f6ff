# A deliberate test bug, planted by a test in a copy.
# breaks: a transistor removed: the pfet of A's inverter (its diffusion and drain contacts erased), so An has no pull-up and that inverter no path (paths: one fewer)
# cell: sky130_ar_sc_hd__prim5_1
# lose: paths lvs
# says: paths {*P 5 Pinv 2 T 19 in the layout, P 6 Pinv 3 T 20 in the schematic}
box 27 329 113 497
erase pdiff
erase pdiffc
erase scpmoshvt
