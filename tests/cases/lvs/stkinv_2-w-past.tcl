# A deliberate test bug, planted by a test in a copy.
# breaks: LVS property: the schematic gives P1 (pfet_01v8_hvt) W = 1.0101 um against the layout's 1 (+1.010 %): netgen's difference |a - b| / mean(a, b) is 1.005 %, just past its tolerance of 1 % (the kit's netgen setup: tolerance {w 0.01} {l 0.01}); 1.0101 is the first value above 1 on a 0.1 nm grid that netgen fails
# cell: sky130_ar_sc_hd__stkinv_2
# on: schematic
# lvs: fail
# says: {*property errors (W, L or model differ from the schematic)*}
# not: {*ports are in the order*}
prop P1 W 1.0101
