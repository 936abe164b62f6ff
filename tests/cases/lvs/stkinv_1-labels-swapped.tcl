# A deliberate test bug, planted by a test in a copy.
# breaks: LVS port order: the port indices of the layout's labels A (1) and Y (6) swapped (Magic's `port index`), so the extraction's .subckt line lists Y VGND VNB VPB VPWR A; the same circuit, which netgen, matching pins by name, still matches uniquely
# cell: sky130_ar_sc_hd__stkinv_1
# on: layout
# lvs: fail
# says: {*the layout's ports are in the order Y VGND VNB VPB VPWR A, not the cell table's A VGND VNB VPB VPWR Y (*`port index N`*}
# says: {*Final result: Circuits match uniquely.*}
# not: {*property errors*}
box 85 221 119 255
port index 6
box 289 221 323 255
port index 1
