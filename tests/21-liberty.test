# Liberty view: OpenSTA reads it and uses it, it is reproducible from the layout
# (regenerated == committed by char/libcompare.tcl's rule), and the comparator
# catches the damaged copies in tests/cases/char/libcmp-*.case.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root tests cases char damage.tcl]
source [file join $::t::root char libcompare.tcl]

namespace eval ::lt {
    variable root $::t::root
    variable lib sky130_ar_sc_hd
    variable cell sky130_ar_sc_hd__stkinv_1
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable cases [lsort [glob [file join $::t::root tests cases char libcmp-*.case]]]
    variable jobs [expr {[info exists ::env(CHAR_JOBS)] ? $::env(CHAR_JOBS) : 3}]
}
proc ::lt::libfile {cn} {file join $::lt::root views lib ${::lt::lib}__$cn.lib}
proc ::lt::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}

# OpenSTA on a tiny netlist: A at SLEW into the cell, LOAD on Y; returns stdout.
proc ::lt::sta {dir lib slew load} {
    set v [file join $dir top.v]
    set h [open $v w]
    puts $h "module top (a, y);\n  input a;\n  output y;\n  $::lt::cell u1 (.A(a), .Y(y));\nendmodule"
    close $h
    set s [file join $dir sta.tcl]
    set h [open $s w]
    puts $h "read_liberty $lib"
    puts $h "read_verilog $v"
    puts $h "link_design top"
    puts $h "set_input_transition $slew \[get_ports a\]"
    puts $h "set_load $load \[get_ports y\]"
    puts $h "set_input_delay 0 \[get_ports a\]"
    puts $h "set_output_delay 0 \[get_ports y\]"
    puts $h "foreach e {rise fall} {"
    puts $h "  puts \"STA_EDGE \$e\""
    puts $h "  report_checks -unconstrained -\${e}_to \[get_ports y\] -digits 6"
    puts $h "}"
    close $h
    catch {exec sta -no_init -no_splash -exit $s 2>@1} out
    # arrival time at y per output edge: STA_Y_rise T / STA_Y_fall T
    set r {}; set e ""
    foreach l [split $out \n] {
        regexp {^STA_EDGE (\w+)} $l -> e
        if {[regexp {^\s+(\S+)\s+data arrival time} $l -> t]} {lappend r "STA_Y_$e $t"}
    }
    return [join $r \n]
}

# The committed table value at (slew index I, load index J), both 1-based.
proc ::lt::table {cn grp i j} {
    set d [::libcmp::flatten [::libcmp::read_file [libfile $cn]]]
    dict get $d [list $::lt::cell Y $grp $i,$j]
}

foreach cn $::lt::corners {
    test liberty-1.$cn "OpenSTA reads the committed $cn Liberty with no warning or error" -body {
        set d [::t::run liberty-sta-$cn]
        set s [file join $d read.tcl]
        set h [open $s w]
        puts $h "read_liberty [::lt::libfile $cn]"
        puts $h "report_lib_cell ${::lt::lib}__$cn/$::lt::cell"
        close $h
        catch {exec sta -no_init -no_splash -exit $s 2>@1} out
        list [regexp -all -line -nocase {^\s*(warning|error)} $out] \
            [regexp -line {^ Y output function=!A$} $out] [regexp -line {^ A -> Y$} $out]
    } -result {0 1 1}

    test liberty-2.$cn "OpenSTA's delays at a grid point are the $cn table's figures" -body {
        set d [::t::run liberty-sta2-$cn]
        set out [::lt::sta $d [::lt::libfile $cn] 0.1224740 0.00952062]
        set r [lindex [::t::lines $out STA_Y_rise] 0 1]
        set f [lindex [::t::lines $out STA_Y_fall] 0 1]
        set er [::lt::table $cn cell_rise(A) 4 4]
        set ef [::lt::table $cn cell_fall(A) 4 4]
        list [expr {abs($r - $er) < 2e-6}] [expr {abs($f - $ef) < 2e-6}]
    } -result {1 1}
}

test liberty-3 {regenerated tt and ss Liberty equal the committed files (no LIBDIFF)} -body {
    set d [::t::run liberty-regen]
    set rc [catch {exec tclsh [file join $::lt::root char char.tcl] -cells $::lt::cell \
                       -corners $::lt::corners -out [file join $d lib] -build $d -jobs $::lt::jobs 2>@1} out]
    if {$rc} {return "char failed: $out"}
    set diffs {}
    foreach cn $::lt::corners {
        lassign [::libcmp::compare [::lt::libfile $cn] [file join $d lib ${::lt::lib}__$cn.lib]] n dl
        if {$n < 300} {lappend diffs "$cn: only $n figures"}
        lappend diffs {*}$dl
    }
    join $diffs \n
} -result {}

test liberty-4 {the committed Liberty has the entries the brief asks for} -body {
    set r {}
    foreach cn $::lt::corners {
        set d [::libcmp::flatten [::libcmp::read_file [::lt::libfile $cn]]]
        set c $::lt::cell
        foreach k [list [list $c - leakage_power(!A) -] [list $c - leakage_power(A) -] \
                       [list $c - cell_leakage_power -] [list $c - area -] \
                       [list $c A capacitance -] [list $c A rise_capacitance -] [list $c A fall_capacitance -] \
                       [list $c Y function -] [list $c Y timing(A) timing_sense] \
                       [list $c Y cell_rise(A) 1,1] [list $c Y cell_fall(A) 7,6] \
                       [list $c Y rise_transition(A) 1,1] [list $c Y fall_transition(A) 1,1] \
                       [list $c Y rise_power(A) 1,1] [list $c Y fall_power(A) 1,1] \
                       [list $c VPWR pg_type -] [list $c VGND pg_type -] [list $c VPB pg_type -] [list $c VNB pg_type -] \
                       [list - - voltage_map VPWR] [list - - library nom_voltage] [list - - library nom_temperature] \
                       [list - - operating_conditions($cn) voltage]] {
            if {![dict exists $d $k]} {lappend r "$cn: missing $k"}
        }
        if {[dict get $d [list $c Y function -]] ne "(!A)"} {lappend r "$cn: function"}
        if {[dict get $d [list $c Y timing(A) timing_sense]] ne "negative_unate"} {lappend r "$cn: sense"}
        if {[dict get $d [list - - library slew_lower_threshold_pct_rise]] != 20} {lappend r "$cn: threshold"}
    }
    join $r \n
} -result {}

# Damaged copies: the committed file plays "committed", the damaged copy plays a
# committed file that drifted; liberty-3 shows committed == regenerated.
set n 0
foreach f $::lt::cases {
    set c [::damage::load $f]
    incr n
    test liberty-5.$n "[file rootname [file tail $f]]: [dict get $c breaks] ([dict get $c expect])" -body {
        set d [::t::run liberty-case-$n]
        set bad [::damage::make $c $::lt::root $d]
        lassign [::libcmp::compare $bad [::lt::libfile [dict get $c from]]] nfig diffs
        expr {[llength $diffs] ? "caught" : "pass"}
    } -result [dict get $c expect]
}

test liberty-6 {the comparator's CLI prints LIBDIFF lines and exits 1 on a finding} -body {
    set d [::t::run liberty-cli]
    set c [::damage::load [file join $::t::root tests cases char libcmp-delay-halved.case]]
    set bad [::damage::make $c $::lt::root $d]
    set rc [catch {exec tclsh [file join $::lt::root char libcompare.tcl] $bad [::lt::libfile tt_025C_1v80]} out]
    set l [lindex [::t::lines $out LIBDIFF] 0]
    list $rc [llength [::t::lines $out LIBDIFF]] [lrange $l 1 4]
} -result [list 1 1 [list sky130_ar_sc_hd__stkinv_1 Y cell_fall(A) 4,4]]

cleanupTests
