# A deliberate test bug, planted by a test in a copy.
# breaks: nothing: the schematic gives P1 (pfet_01v8_hvt) W = 0.9901 um against the layout's 1 (-0.990 %): netgen's difference |a - b| / mean(a, b) is 0.995 %, just inside its tolerance of 1 % (the kit's netgen setup: tolerance {w 0.01} {l 0.01}); 0.9901 is the last value below 1 on a 0.1 nm grid that netgen passes
# cell: sky130_ar_sc_hd__stkinv_2
# on: schematic
# lvs: pass
prop P1 W 0.9901
