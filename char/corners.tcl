# Corners and conventions of the characteriser (data only).  The cells are
# not here: they are rows of the cell table (cells.tcl at the top, read
# through grader/cells.tcl); char.tcl turns a row into what it needs.
namespace eval ::char {
    variable corners [dict create]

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

    # Measurement conventions (the kit's): thresholds in % of vdd.
    variable th_in 50.0 th_out 50.0 th_lo 20.0 th_hi 80.0
    # The library's input transition limit (default_max_transition, as the
    # kit's), and the output limit it implies: every output pin's
    # max_capacitance is the load where its transition reaches this at the
    # table's largest input transition (char/README.md).
    variable max_transition 1.5

    # pg pins from the table's pin roles, as the kit's hd cells have them:
    # role -> {pg_type rail bias-role}; the bias pin is the cell's one pin of
    # that role (VPWR biased by VPB, VGND by VNB).
    variable pg_roles {
        power  {primary_power  vdd nwell}
        ground {primary_ground 0   pwell}
        nwell  {nwell          vdd {}}
        pwell  {pwell          0   {}}
    }
}
