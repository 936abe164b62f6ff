# Cell and corner descriptions for the characteriser (data only).
#
# A cell is a small dict; everything the characteriser, the Liberty writer,
# the bench and the datasheet need to know about a single-output
# combinational cell is here:
#   mag       layout, relative to the repo top, or "PDK:<path>" under $PDK_ROOT/$PDK
#   pins      subcircuit ports in the extracted netlist's names
#   inputs    logic input pins            output  the single output pin
#   function  Liberty function of the output ("!A", "!(A&B)", "A^B", ...)
#   when      leakage states, one Liberty "when" string per state
#             (default: every input combination)
#   pg        pg pins: name {type voltage-rail related-bias-pin}
#   slews     20-80 % input transitions in ns (table index_1)
#   loads     output loads in pF (table index_2)
#   rdrive    rough output resistance (ohm) used only to size simulation
#             windows (8 RC are simulated after every edge; too small a value
#             is caught by the settle check, never silently)
#   peer      kit cell the datasheet sets beside this one
namespace eval ::char {
    variable cells [dict create]
    variable corners [dict create]

    # The kit's x1 grid (sky130_fd_sc_hd__inv_1): 7 slews by 7 loads. The
    # stacked inverter drives about a third of inv_1's current, so its grid
    # stops one load earlier (0.068 pF, where its rise transition is ~2.4 ns,
    # as inv_1's is at 0.18 pF); the kit's own rule is the same: the load
    # index ends where the transition reaches the library's range.
    variable grid_x1_slews {0.0100000000 0.0230506000 0.0531329000 0.1224740000 0.2823110000 0.6507430000 1.5000000000}
    variable grid_x1_loads {0.0005000000 0.0013351700 0.0035653300 0.0095206200 0.0254232000 0.0678883000 0.1812840000}

    variable hd_pg {
        VGND {primary_ground 0   VNB}
        VNB  {pwell          0   {}}
        VPB  {nwell          vdd {}}
        VPWR {primary_power  vdd VPB}
    }

    dict set cells sky130_ar_sc_hd__stkinv_1 [dict create \
        mag      labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag \
        pins     {A VGND VNB VPB VPWR Y} \
        inputs   {A} output Y function "!A" \
        when     {!A A} \
        pg       $hd_pg \
        footprint sky130_ar_sc_hd__stkinv \
        slews    $grid_x1_slews loads [lrange $grid_x1_loads 0 5] \
        rdrive   30e3 \
        peer     sky130_fd_sc_hd__inv_1]

    # Kit cells, characterised the same way from their own extracted layout
    # (stand-in while our layout is drawn, and datasheet peer). Their data
    # never goes into our committed views.
    dict set cells sky130_fd_sc_hd__inv_1 [dict create \
        mag      PDK:libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag \
        pins     {A VGND VNB VPB VPWR Y} \
        inputs   {A} output Y function "!A" \
        when     {!A A} \
        pg       $hd_pg \
        footprint sky130_fd_sc_hd__inv \
        slews    $grid_x1_slews loads $grid_x1_loads \
        rdrive   15e3 \
        peer     {}]

    # A two-input kit cell, used only to show the code is not inverter-only.
    dict set cells sky130_fd_sc_hd__nand2_1 [dict create \
        mag      PDK:libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1.mag \
        pins     {A B VGND VNB VPB VPWR Y} \
        inputs   {A B} output Y function "!(A&B)" \
        when     {} \
        pg       $hd_pg \
        footprint sky130_fd_sc_hd__nand2 \
        slews    {0.0100000000 0.1224740000 1.5000000000} \
        loads    {0.0005000000 0.0095206200 0.1812840000} \
        rdrive   15e3 \
        peer     {}]

    # Corners: name {model M temp C vdd V process P gmin S}
    # gmin: ngspice puts it across every junction. 1e-18 S keeps its fake
    # leakage (vdd * gmin per junction) far below the real one. At -40 C the
    # off stack's middle node is then held by ~1e-18 S only and the DC matrix
    # is too ill-conditioned to solve, so the -40 C corners use 1e-17 S: their
    # leakage (sub-fA) is an upper bound at that level (~0.02 fW per junction).
    dict set corners tt_025C_1v80 {model tt temp 25  vdd 1.80 process 1.0 gmin 1e-18}
    dict set corners ss_100C_1v60 {model ss temp 100 vdd 1.60 process 1.0 gmin 1e-18}
    dict set corners ff_n40C_1v95 {model ff temp -40 vdd 1.95 process 1.0 gmin 1e-17}
    dict set corners ff_100C_1v95 {model ff temp 100 vdd 1.95 process 1.0 gmin 1e-18}
    dict set corners tt_100C_1v80 {model tt temp 100 vdd 1.80 process 1.0 gmin 1e-18}
    dict set corners tt_n40C_1v80 {model tt temp -40 vdd 1.80 process 1.0 gmin 1e-17}
    dict set corners ss_n40C_1v60 {model ss temp -40 vdd 1.60 process 1.0 gmin 1e-17}

    variable ci_corners  {tt_025C_1v80 ss_100C_1v60}
    variable all_corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95 tt_100C_1v80 tt_n40C_1v80 ss_n40C_1v60}

    # Our library's cells (what `make lib` characterises).
    variable library sky130_ar_sc_hd
    variable library_cells {sky130_ar_sc_hd__stkinv_1}

    # Measurement conventions (the kit's): thresholds in % of vdd.
    variable th_in 50.0 th_out 50.0 th_lo 20.0 th_hi 80.0
    # Pin capacitance is the input charge over one full edge / vdd, at the
    # middle slew of the grid with the smallest load on the output.
}
