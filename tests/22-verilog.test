# Verilog view: regenerated from the Liberty, simulates to the Liberty's function and delays.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::views {
    variable root $::t::root
    variable cases [file join $::t::root tests cases views]
    variable v [file join $::t::root views verilog sky130_ar_sc_hd.v]
}
proc ::views::make {args} {
    set rc [catch {exec make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
proc ::views::damage {name in out} {
    namespace eval ::views::case::$name [list source [file join $::views::cases $name.tcl]]
    ::views::case::${name}::damage $in $out
    return $out
}
# our Liberty and the library's cells, exactly as views.mk uses them
proc ::views::mkvar {name} {
    set mk [file join $::views::root views views.mk]
    set rc [catch {exec make -s --no-print-directory -f $mk --eval "views-print-var: ; @echo \$($name)" views-print-var} out]
    return [lindex [split [string trim $out] \n] end]
}
proc ::views::check {vfile dir} {
    set rc [catch {exec tclsh [file join $::views::root views verilog check_verilog.tcl] -v $vfile \
                       -lib $::lib -dir $dir {*}$::vcells 2>@1} out]
    return $out
}
proc ::views::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
proc ::views::nfail {out} {lindex [::t::lines $out VCHK_FAIL] 0 1}
proc ::views::codes {out} {lmap l [::t::lines $out VCHK] {lindex $l 2}}

set d [::t::run views-verilog]
set lib [::views::mkvar VIEWS_LIBERTY]
set vcells [::views::mkvar VIEWS_CELLS]
set cell [lindex $vcells 0]

test verilog.1 {make verilog-check: the committed Verilog equals the regenerated one and simulates to the Liberty} -body {
    lassign [::views::make VIEWS_B=$d verilog-check] rc out
    list $rc [::views::nfail $out]
} -result {0 0}

test verilog.2 {stkinv model under iverilog -gspecify: Y = !A, and the Liberty's rise and fall delays appear} -body {
    set out [::views::check $::views::v [file join $d ok]]
    # VDELAY cell out in inedge vector outedge ps expected
    set e {}
    foreach l [::t::lines $out VDELAY] {
        if {[lindex $l 1] eq $cell} {lappend e [lrange $l 2 8]}
    }
    # {out in inedge vector outedge ps expected-ps}
    lassign [lsearch -inline -index 2 $e r] - - - - - fall wfall
    lassign [lsearch -inline -index 2 $e f] - - - - - rise wrise
    list [::views::nfail $out] [lmap x [lsort $e] {lrange $x 0 4}] \
        [expr {$rise > 0 && $fall > 0 && $rise != $fall}] [expr {$rise == $wrise && $fall == $wfall}]
} -result {0 {{Y A f 1 r} {Y A r 0 f}} 1 1}

test verilog.3 {specify rise/fall swapped: verilog-check fails on the diff and on the simulated delays} -body {
    set bad [::views::damage verilog_swap $::views::v [file join $d swap.v]]
    lassign [::views::make VIEWS_B=$d VIEWS_V=$bad verilog-check] rc out
    list $rc [string match "*differs from the regenerated Verilog*" $out] \
        [lsort -unique [::views::codes $out]] [expr {[::views::nfail $out] > 0}]
} -result {1 1 DELAY 1}

test verilog.4 {specify rise/fall halved: verilog-check fails on the diff and on the simulated delays} -body {
    set bad [::views::damage verilog_half $::views::v [file join $d half.v]]
    lassign [::views::make VIEWS_B=$d VIEWS_V=$bad verilog-check] rc out
    list $rc [string match "*differs from the regenerated Verilog*" $out] \
        [lsort -unique [::views::codes $out]] [expr {[::views::nfail $out] > 0}]
} -result {1 1 DELAY 1}

test verilog.5 {a rise delay 1 ps over the Liberty is caught by the simulation} -body {
    set bad [::views::damage verilog_1ps $::views::v [file join $d 1ps.v]]
    set out [::views::check $bad [file join $d 1ps]]
    list [lsort -unique [::views::codes $out]] [::views::nfail $out]
} -result {DELAY 1}

test verilog.0 {the Verilog is made from our own Liberty, under the cells' own names} -body {
    list [expr {$lib eq [file join $::views::root views lib sky130_ar_sc_hd__tt_025C_1v80.lib]}] \
        [file exists $lib] [string match {sky130_ar_sc_hd__*} $cell] \
        [regexp -line {^// from views/lib/sky130_ar_sc_hd__tt_025C_1v80\.lib; } [::views::slurp $::views::v]] \
        [regexp -nocase {stand-?in} [::views::slurp $::views::v]]
} -result {1 1 1 1 0}

test verilog.0a {without our Liberty, verilog and verilog-check stop naming it and write nothing} -body {
    set e [file join $d nolib]
    set none [file join $e none.lib]
    lassign [::views::make VIEWS_B=$e VIEWS_LIBERTY=$none VIEWS_V=[file join $e out.v] verilog] rc1 out1
    lassign [::views::make VIEWS_B=$e VIEWS_LIBERTY=$none verilog-check] rc2 out2
    list $rc1 [string match "*verilog: no Liberty $none*" $out1] [file exists [file join $e out.v]] \
        [file exists [file join $e verilog]] $rc2 [string match "*verilog-check: no Liberty $none*" $out2]
} -result {1 1 0 0 1 1}

test verilog.6 {generator and checker read any Liberty cell: the kit's 3-input a21oi_1, every edge} -body {
    set kitlib [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set vf [file join $d a21oi.v]
    exec tclsh [file join $::views::root views verilog gen_verilog.tcl] -lib $kitlib -o $vf sky130_fd_sc_hd__a21oi_1
    set out [exec tclsh [file join $::views::root views verilog check_verilog.tcl] -v $vf -lib $kitlib \
                 -dir [file join $d a21oi] sky130_fd_sc_hd__a21oi_1]
    set moved [llength [lsearch -all -inline -not -index 6 [::t::lines $out VDELAY] none]]
    list [::t::lines $out VCHK_CELL] $moved [::views::nfail $out]
} -result {{{VCHK_CELL sky130_fd_sc_hd__a21oi_1 8 24}} 10 0}

cleanupTests
