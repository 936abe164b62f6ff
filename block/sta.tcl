# Sign-off timing of the routed block at one corner in OpenSTA (sta -no_init -exit block/sta.tcl).
# The corner's Liberty files and RC rules come from block/spec.tcl; the SPEF was extracted
# with those rules by block/rcx.tcl.
# env: ARLUNE_CORNER, ARLUNE_VERILOG (routed netlist), ARLUNE_SDC, ARLUNE_SPEF,
#      ARLUNE_AR_LIBDIR (folder of our Liberty files), ARLUNE_RC_RULES (as used by rcx)
# prints: STA_CORNER <c> kit <lib> ar <lib> rc <rules> spef <spef>
#         STA_CLOCK <c> <name> <period>
#         STA <c> setup <wns> hold <wns>          (ns; worst slack over all endpoints)
#         STA_CHECKS <c> slew <n> cap <n> fanout <n> unconstrained <n> unannotated <n>
source [file join [file dirname [file normalize [info script]]] spec.tcl]
set c $::env(ARLUNE_CORNER)
set pdk [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
set kit [file join $pdk libs.ref sky130_fd_sc_hd lib [dict get $::spec::corners $c kit]]
set ar  [file join $::env(ARLUNE_AR_LIBDIR) [dict get $::spec::corners $c ar]]
read_liberty $kit
read_liberty $ar
read_verilog $::env(ARLUNE_VERILOG)
link_design $::spec::design
read_sdc $::env(ARLUNE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ARLUNE_SPEF)

puts "STA_CORNER $c kit $kit ar $ar rc $::env(ARLUNE_RC_RULES) spef $::env(ARLUNE_SPEF)"
foreach clk [all_clocks] {
    puts "STA_CLOCK $c [get_name $clk] [format %.4f [sta::time_sta_ui [$clk period]]]"
}
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# unconstrained endpoints and unannotated nets would make the slacks meaningless;
# the netlist's VPWR/VGND ports carry no timing and are left out of both counts.
proc captured {script} {
    sta::redirect_string_begin
    catch {uplevel 1 $script}
    return [sta::redirect_string_end]
}
proc listed_names {text header} {
    # names listed (indented) under the line matching HEADER
    set names {}
    set on 0
    foreach l [split $text \n] {
        if {[regexp $header $l]} {set on 1; continue}
        if {$on && [regexp {^\s+(\S+)\s*$} $l -> n]} {lappend names $n; continue}
        set on 0
    }
    return [lsearch -all -inline -not -regexp $names {^(VPWR|VGND)$}]
}
set unconstrained [llength [listed_names \
    [captured {check_setup -verbose -unconstrained_endpoints}] {unconstrained endpoint}]]
set unannotated [llength [listed_names \
    [captured {report_parasitic_annotation -report_unannotated}] {unannotated drivers}]]
# max slew / capacitance / fanout limits (the SDC's, or the Liberty's where tighter)
set viol {}
foreach check {slew capacitance fanout} {
    set text [captured "report_check_types -max_$check -violators"]
    puts $text
    dict set viol $check [regexp -all {\(VIOLATED\)} $text]
}
puts "STA $c setup [format %.4f $setup] hold [format %.4f $hold]"
puts "STA_CHECKS $c slew [dict get $viol slew] cap [dict get $viol capacitance] fanout [dict get $viol fanout] unconstrained $unconstrained unannotated $unannotated"
