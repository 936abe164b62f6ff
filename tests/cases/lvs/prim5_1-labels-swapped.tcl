# A deliberate test bug, planted by a test in a copy.
# breaks: LVS port order: the port indices of the layout's labels D (4) and E (5) swapped (Magic's `port index`), so the extraction's .subckt line lists A B C E D VGND VNB VPB VPWR Y; the same circuit, which netgen, matching pins by name, still matches uniquely
# cell: sky130_ar_sc_hd__prim5_1
# on: layout
# lvs: fail
# says: {*the layout's ports are in the order A B C E D VGND VNB VPB VPWR Y, not the cell table's A B C D E VGND VNB VPB VPWR Y (*`port index N`*}
# says: {*Final result: Circuits match uniquely.*}
# not: {*property errors*}
box 629 221 663 255
port index 5
box 901 221 935 255
port index 4
