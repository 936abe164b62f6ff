# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: the schematic gives N1 (nfet_01v8) L = 0.1818 um against the layout's 0.18 (+1.000 %): netgen's difference |a - b| / mean(a, b) is 0.995 %, just inside its tolerance of 1 % (the kit's netgen setup: tolerance {w 0.01} {l 0.01}); 0.1818 is the last value above 0.18 on a 0.1 nm grid that netgen passes
# cell: sky130_ar_sc_hd__stkinv_1
# on: schematic
# lvs: pass
prop N1 L 0.1818
