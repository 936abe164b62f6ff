# A deliberate test bug, planted by a test in a copy.
# breaks: LVS port order: the port indices of the layout's labels VGND (2) and VNB (3) swapped (Magic's `port index`), so the extraction's .subckt line lists A VNB VGND VPB VPWR Y; the same circuit, which netgen, matching pins by name, still matches uniquely
# cell: sky130_ar_sc_hd__stkinv_2
# on: layout
# lvs: fail
# says: {*the layout's ports are in the order A VNB VGND VPB VPWR Y, not the cell table's A VGND VNB VPB VPWR Y (*`port index N`*}
# says: {*Final result: Circuits match uniquely.*}
# not: {*property errors*}
box 100 -48 552 48
port index 3
box 29 -17 63 17
port index 2
