# A deliberate test bug, planted by a test in a copy.
# breaks: LVS port order: the schematic's pin symbols VGND and VNB trade places in the .sch (each keeps its position and wire: the same circuit), so xschem's .subckt line lists A VNB VGND VPB VPWR Y; netgen, which matches pins by name, still matches uniquely
# cell: sky130_ar_sc_hd__stkinv_2
# on: schematic
# lvs: fail
# says: {*the schematic's netlist has its ports in the order A VNB VGND VPB VPWR Y (*), not the cell table's A VGND VNB VPB VPWR Y*}
# says: {*Final result: Circuits match uniquely.*}
# not: {*property errors*}
swap VGND VNB
