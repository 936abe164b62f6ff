# Arlune block timing spec: data only. block/gen_sdc.tcl writes block/src/arlune_block.sdc
# from it; tests/30-block-spec.test checks the SDC, the derates, the limits and the
# corner -> (Liberty, RC rules) pairs used by the sign-off against these values.
namespace eval ::spec {
    variable design       arlune_block
    variable clock_port   clk
    variable clock_name   clk
    variable clock_period 10.0      ;# ns
    variable clock_uncertainty 0.10 ;# ns, setup and hold
    variable input_delay  2.0       ;# ns, all inputs but the clock, w.r.t. clk
    variable output_delay 2.0       ;# ns, all outputs, w.r.t. clk
    variable driving_cell sky130_fd_sc_hd__buf_2
    variable driving_pin  X
    variable output_load  0.010     ;# pF on every output
    variable derate_early 0.95      ;# set_timing_derate -early
    variable derate_late  1.05      ;# set_timing_derate -late
    variable max_transition  1.50   ;# ns
    variable max_capacitance 0.200  ;# pF
    variable max_fanout      10
    # corner -> kit Liberty (libs.ref/sky130_fd_sc_hd/lib), our Liberty (in the
    # BLOCK_AR_LIBDIR folder), OpenRCX rules (libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre)
    variable corners {
        tt {kit sky130_fd_sc_hd__tt_025C_1v80.lib ar sky130_ar_sc_hd__tt_025C_1v80.lib rc nom}
        ss {kit sky130_fd_sc_hd__ss_100C_1v60.lib ar sky130_ar_sc_hd__ss_100C_1v60.lib rc max}
    }
}
