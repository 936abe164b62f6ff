# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: the schematic gives P1 (pfet_01v8_hvt) L = 0.2525 um against the layout's 0.25 (+1.000 %): netgen's difference |a - b| / mean(a, b) is 0.995 %, just inside its tolerance of 1 % (the kit's netgen setup: tolerance {w 0.01} {l 0.01}); 0.2525 is the last value above 0.25 on a 0.1 nm grid that netgen passes
# cell: sky130_ar_sc_hd__stkinv_2
# on: schematic
# lvs: pass
prop P1 L 0.2525
