# Block place & route: 0 DRVs after detailed route, 0 antenna violations, utilisation
# >= 70 %, only allowed masters, and the census (our instances unchanged in the routed
# database). Runs `make block-route block-census` (a no-op when up to date).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root block testlib.tcl]

::blk::t::make block-route block-census
set route [::blk::t::out route]
set findings [file join $route route.findings]

test block-route.1 {detailed route leaves 0 DRVs (the report and the finding agree)} {
    list [dict get [::blk::route_drv [file join $route route_drc.rpt]] count] \
        [::blk::t::lines $findings ROUTE_DRV]
} {0 {{ROUTE_DRV 0}}}

test block-route.2 {one DRV added to a real route report is caught} {
    set r [::blk::route_drv [::blk::t::case route_drc_one.rpt]]
    list [dict get $r count] [::blk::gate "ROUTE_DRV [dict get $r count]"]
} {1 {{ROUTE_DRV 1}}}

test block-route.3 {check_antennas finds 0 violations (the report and the finding agree)} {
    set a [::blk::antenna [file join $route antenna.rpt]]
    list [dict get $a nets] [dict get $a pins] [::blk::t::lines $findings ANTENNA]
} {0 0 {{ANTENNA 0 pins 0}}}

test block-route.4 {one violating net in an antenna report is caught} {
    set a [::blk::antenna [::blk::t::case antenna_one_net.rpt]]
    list [dict get $a nets] [dict get $a names] [llength [::blk::gate "ANTENNA [dict get $a nets]"]]
} {1 {{din[4]}} 1}

test block-route.5 {core utilisation is at least 70 %} {
    set u [lindex [::blk::t::lines $findings UTIL] 0 1]
    expr {$u >= $::blk::min_util && $u <= 100.0}
} 1

test block-route.6 {utilisation one step under 70 % is caught} {
    ::blk::gate [::blk::slurp [::blk::t::case route_util_below.findings]]
} {{UTIL 69.9 CORE 46.92 46.24}}

test block-route.7 {the routed block holds only our cell, kit flops, clock buffers, diodes, taps and fill} {
    ::blk::gate [::blk::slurp $findings]
} {}

test block-route.8 {a buffer added by an optimisation step is caught} {
    ::blk::gate [::blk::slurp [::blk::t::case route_cells_buffer.findings]]
} {{CELLS sky130_fd_sc_hd__buf_4 1}}

test block-route.9 {taps and fill are in the routed block} {
    set m {}
    foreach l [::blk::t::lines $findings CELLS] {
        if {[regexp {__(tapvpwrvgnd_1|fill_\d+)$} [lindex $l 1] -> k]} {lappend m $k}
    }
    list [expr {"tapvpwrvgnd_1" in $m}] [expr {[llength [lsearch -all $m fill_*]] > 0}]
} {1 1}

# ---- census -------------------------------------------------------------------------
set src [file join $::t::root block src arlune_block.v]
set dump [::blk::t::out census db.txt]

test block-route.10 {census: every one of our >= 200 source instances is routed with the same master and connections} {
    set c [::blk::census $src $dump]
    list [expr {[dict get $c source] >= $::blk::min_ours}] [expr {[dict get $c routed] == [dict get $c source]}] \
        [dict get $c missing] [dict get $c master] [dict get $c conn] [dict get $c extra] \
        [dict get $c undriven] [dict get $c unloaded] [dict get $c kit_missing]
} {1 1 0 0 0 0 0 0 0}

test block-route.11 {census finding line passes the gate} {
    ::blk::gate [::blk::slurp [::blk::t::out census census.findings]]
} {}

test block-route.12 {census: one of our instances removed from the routed database is caught} {
    set c [::blk::census $src [::blk::t::case census_missing_one.txt]]
    list [dict get $c missing] [dict get $c bad]
} {1 {{u_l3_c1_4 missing from the routed database}}}

test block-route.13 {census: one of our instances with its master swapped is caught} {
    set c [::blk::census $src [::blk::t::case census_master_swap.txt]]
    list [dict get $c master] [dict get $c bad]
} {1 {{u_l5_c2_3 master sky130_fd_sc_hd__inv_1, source sky130_ar_sc_hd__stkinv_1}}}

test block-route.14 {census: one connection moved is caught} {
    dict get [::blk::census $src [::blk::t::case census_conn_moved.txt]] conn
} 1

test block-route.15 {census: an input of ours left undriven is caught} {
    dict get [::blk::census $src [::blk::t::case census_undriven.txt]] undriven
} 1

test block-route.16 {census: 199 of our cells (one under the issue's 200) is caught} {
    llength [::blk::gate [::blk::slurp [::blk::t::case census_199.findings]]]
} 1

test block-route.17 {the source Verilog is what block/gen_verilog.tcl writes} {
    set d [::t::run block-route.17]
    exec tclsh [file join $::t::root block gen_verilog.tcl] $d/v.v
    string equal [::blk::slurp $d/v.v] [::blk::slurp $src]
} 1

test block-route.18 {the routed block's LVS netlist (write_cdl) holds every one of our instances} {
    set n 0
    foreach l [split [::blk::slurp [file join $route 6_final.cdl]] \n] {
        if {[regexp {^\+?.*\ssky130_ar_sc_hd__stkinv_1\s*$} $l]} {incr n}
    }
    expr {$n == [dict get [::blk::census $src $dump] source]}
} 1

cleanupTests
