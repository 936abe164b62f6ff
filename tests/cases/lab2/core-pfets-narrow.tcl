# A deliberate test bug, planted by a test in a copy.
# breaks: the leakage: the CoreGate's five pfets drawn 0.42 um wide instead of 0.84 (the lower half of its pfet row erased), a bin of the pfet_01v8_hvt model with more drain leakage (GIDL): core5_1 now leaks more than prim5_1 where both have four off pfets (11011) (its weaker pull-up is also too slow for the transient at ss, not graded here); handed in alone, so it is compared with the lab's reference prim5_1
# cell: sky130_ar_sc_hd__core5_1
# lose: leakage.tt lvs
# keep: function.tt paths
# says: leakage.tt {leak_tt_worst_ratio = *, needs < 1: tt: core5_1 / prim5_1 worst in 11011, * of 32 patterns at a ratio >= 1 (*11011*); compared with the lab's reference prim5_1, as the hand-in has no sky130_ar_sc_hd__prim5_1.mag}
# says: lvs {*property errors (W, L or model differ from the schematic)*}
tech unlock scpmoshvt
box 287 329 817 413
erase pdiff
erase pdiffc
erase scpmoshvt
