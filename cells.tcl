# sky130_ar_sc_hd: the one list of the library's cells, and of the kit cells
# we characterise beside them.  Data only: grader/cells.tcl reads it in a safe
# interpreter.  Adding a cell is a row here plus its layout and schematic;
# the characteriser, the views, the bench, the datasheet, the block, the XOR
# and the tests all read this file.
#
#   library NAME
#   grid NAME SLEWS LOADS      the kit's table grids (20-80 % slew ns, load pF)
#   cell NAME {KEY VALUE ...}  one of our cells, in library (LEF, Liberty) order
#   kit  NAME {KEY VALUE ...}  a kit cell characterised here as a peer
# Keys: lab (labs/<lab>), layout, schematic (repo paths; a kit cell's layout
# is under $PDK_ROOT/$PDK), function {OUTPUT EXPR} (Liberty syntax), pins
# {NAME ROLE ...} in port order (roles: input output power ground nwell
# pwell), grid {GRID NLOADS}: the grid's first NLOADS loads, peer (the kit
# cell of the same function and drive its datasheet sets beside it),
# footprint (one per function: a resizer swaps cells of one footprint),
# rdrive (rough output resistance in ohm: sizes simulation windows only).

library sky130_ar_sc_hd

grid x1 {0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823110000 0.6507430000 1.5000000000} \
        {0.0005000000 0.0013351700 0.0035653300 0.0095206200 0.0254232000 0.0678883000 0.1812840000}
grid x2 {0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823110000 0.6507430000 1.5000000000} \
        {0.0005000000 0.0014764100 0.0043595800 0.0128730000 0.0380118000 0.1122420000 0.3314310000}

# The stacked inverters drive about a third of the kit inverter of the same
# drive, so their grids stop one load earlier, where the output transition
# at the largest input slew is already past the library's 1.5 ns.
cell sky130_ar_sc_hd__stkinv_1 {
    lab       01_stkinv
    layout    labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag
    schematic labs/01_stkinv/xschem/sky130_ar_sc_hd__stkinv_1.sch
    function  {Y !A}
    pins      {A input VGND ground VNB pwell VPB nwell VPWR power Y output}
    grid      {x1 6}
    peer      sky130_fd_sc_hd__inv_1
    footprint sky130_ar_sc_hd__stkinv
    rdrive    30e3
}
cell sky130_ar_sc_hd__stkinv_2 {
    lab       01_stkinv
    layout    labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_2.mag
    schematic labs/01_stkinv/xschem/sky130_ar_sc_hd__stkinv_2.sch
    function  {Y !A}
    pins      {A input VGND ground VNB pwell VPB nwell VPWR power Y output}
    grid      {x2 6}
    peer      sky130_fd_sc_hd__inv_2
    footprint sky130_ar_sc_hd__stkinv
    rdrive    15e3
}

kit sky130_fd_sc_hd__inv_1 {
    layout    libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag
    function  {Y !A}
    pins      {A input VGND ground VNB pwell VPB nwell VPWR power Y output}
    grid      {x1 7}
    footprint sky130_fd_sc_hd__inv
    rdrive    15e3
}
kit sky130_fd_sc_hd__inv_2 {
    layout    libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_2.mag
    function  {Y !A}
    pins      {A input VGND ground VNB pwell VPB nwell VPWR power Y output}
    grid      {x2 7}
    footprint sky130_fd_sc_hd__inv
    rdrive    7.5e3
}
