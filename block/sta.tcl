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
# A report command that fails, or prints what this script does not understand, is an
# error of the step (sta exits 1, no STA_CHECKS line): never a count of 0.
proc captured {script} {
    sta::redirect_string_begin
    set rc [catch {uplevel 1 $script} err]
    set text [sta::redirect_string_end]
    if {$rc} {error "STA step: `$script` failed: $err"}
    return $text
}
# The names OpenSTA lists in TEXT under its header lines (HEADER, a regexp whose first
# group is the header's count), less VPWR/VGND. Each header must list as many names at
# its first indent as it says (deeper lines are a driver's loads); any other line that
# is not blank means the report was not understood.
proc listed_count {text header what} {
    set n 0
    set want -1
    set got 0
    set ind ""
    foreach l [concat [split $text \n] [list "\x01end"]] {
        if {[string trim $l] eq ""} continue
        if {[regexp $header $l -> k] || $l eq "\x01end"} {
            if {$want >= 0 && $got != $want} {error "STA step: $what: a header of $want names lists $got"}
            set want [expr {$l eq "\x01end" ? -1 : $k}]
            set got 0
            set ind ""
            continue
        }
        if {$want < 0 || ![regexp {^(\s+)(\S+)\s*$} $l -> sp name]} {
            error "STA step: $what: a line not understood: $l"
        }
        if {$ind eq ""} {set ind $sp}
        if {$sp eq $ind} {
            incr got
            if {$name ni {VPWR VGND}} {incr n}
        } elseif {[string length $sp] < [string length $ind]} {
            error "STA step: $what: a line not understood: $l"
        }
    }
    return $n
}
set unconstrained [listed_count [captured {check_setup -verbose -unconstrained_endpoints}] \
    {^Warning: There (?:is|are) ([0-9]+) unconstrained endpoints?\.$} "check_setup"]
set unannotated [listed_count [captured {report_parasitic_annotation -report_unannotated}] \
    {^Found ([0-9]+) (?:partially )?unannotated drivers\.$} "report_parasitic_annotation"]
# max slew / capacitance / fanout limits (the SDC's, or the Liberty's where tighter): the
# report's (VIOLATED) rows, which must agree with OpenSTA's own count
set viol {}
foreach check {slew capacitance fanout} {
    set text [captured "report_check_types -max_$check -violators"]
    puts $text
    set n [regexp -all {\(VIOLATED\)} $text]
    set api [sta::max_${check}_violation_count]
    if {$n != $api} {error "STA step: report_check_types -max_$check lists $n violations, OpenSTA counts $api"}
    dict set viol $check $n
}
puts "STA $c setup [format %.4f $setup] hold [format %.4f $hold]"
puts "STA_CHECKS $c slew [dict get $viol slew] cap [dict get $viol capacitance] fanout [dict get $viol fanout] unconstrained $unconstrained unannotated $unannotated"
