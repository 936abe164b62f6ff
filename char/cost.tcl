# The characteriser's cost (make bench-char; a benchmark, not a test): CPU
# seconds of each method (char/README.md, Methods) per cell and corner, and
# per Liberty figure, on this machine.
#
#   tclsh char/cost.tcl ?-cells L? ?-corners L? ?-methods L? ?-jobs N? ?-build DIR?
#
# Each (method, cell, corner) is one run of char/char.tcl of its own (its
# extraction included, the same for both methods), one after another; its
# CPU is what bash's `times` reports for the run's children (ngspice and
# Magic).  Prints one line per run
#   COST <cell> <corner> <method> <cpu s> <figures> <cpu ms per figure>
# then, per cell and corner, COSTRATIO <cell> <corner> <reference/fast>, the
# totals COSTTOTAL <method> <cpu s> <figures>, COSTTOTALRATIO <ratio>, and the
# same as a Markdown table.  A run that fails stops the benchmark (exit 1).
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here libcompare.tcl]
lappend auto_path [file join [file dirname $here] grader]
package require arlune

set opts [dict create -cells [::arlune::cells::names] -corners {tt_025C_1v80 ss_100C_1v60} \
              -methods {reference fast} -jobs 3 -build [file join [file dirname $here] build char cost]]
foreach {k v} $argv {
    if {![dict exists $opts $k]} {
        puts stderr "usage: cost.tcl ?-cells L? ?-corners L? ?-methods L? ?-jobs N? ?-build DIR?"
        exit 2
    }
    dict set opts $k $v
}
set lib [dict get [::arlune::cells::table] library]
set bdir [file normalize [dict get $opts -build]]

# CPU seconds of the children of one bash running CMD (a list), and its exit code.
proc cpu {cmd log} {
    set sh "[join [lmap w $cmd {string cat ' [string map {' '\\''} $w] '}]] > '$log' 2>&1; rc=\$?; times; exit \$rc"
    set rc [catch {exec bash -c $sh} out]
    # `times`: the shell's user and system time, then its children's
    set l [lindex [split [string trim $out] \n] end]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $l -> um us sm ss]} {error "cost: no times in: $out"}
    list [expr {$um * 60 + $us + $sm * 60 + $ss}] $rc
}

# Numeric figures of CELL in Liberty FILE (table values, pin and leakage figures).
proc figures {file cell} {
    set n 0
    dict for {k v} [::libcmp::flatten [::libcmp::read_file $file]] {
        if {[lindex $k 0] eq $cell && [string is double -strict $v] && ![string match index_* [lindex $k 3]]} {incr n}
    }
    return $n
}

set res {}
foreach m [dict get $opts -methods] {
    foreach c [dict get $opts -cells] {
        foreach cn [dict get $opts -corners] {
            set d [file join $bdir $m $c $cn]
            file delete -force $d
            file mkdir $d
            set cmd [list tclsh [file join $here char.tcl] -method $m -cells $c -corners $cn \
                         -out [file join $d lib] -build $d -jobs [dict get $opts -jobs]]
            lassign [cpu $cmd [file join $d char.log]] s rc
            if {$rc} {
                puts stderr "cost: $m $c $cn failed, see [file join $d char.log]"
                exit 1
            }
            set n [figures [file join $d lib ${lib}__$cn.lib] $c]
            dict set res $m $c $cn [list $s $n]
            puts [format "COST %s %s %s %.1f %d %.1f" $c $cn $m $s $n [expr {1000.0 * $s / $n}]]
            flush stdout
        }
    }
}
set ms [dict get $opts -methods]
set rows {}
foreach c [dict get $opts -cells] {
    foreach cn [dict get $opts -corners] {
        set row [list $c $cn]
        foreach m $ms {lappend row {*}[dict get $res $m $c $cn]}
        if {"reference" in $ms && "fast" in $ms} {
            set r [expr {[lindex [dict get $res reference $c $cn] 0] / [lindex [dict get $res fast $c $cn] 0]}]
            puts [format "COSTRATIO %s %s %.2f" $c $cn $r]
            lappend row $r
        }
        lappend rows $row
    }
}
set tot {}
foreach m $ms {
    set s 0.0; set n 0
    dict for {c x} [dict get $res $m] {dict for {cn y} $x {set s [expr {$s + [lindex $y 0]}]; incr n [lindex $y 1]}}
    dict set tot $m [list $s $n]
    puts [format "COSTTOTAL %s %.1f %d" $m $s $n]
}
if {"reference" in $ms && "fast" in $ms} {
    puts [format "COSTTOTALRATIO %.2f" [expr {[lindex [dict get $tot reference] 0] / [lindex [dict get $tot fast] 0]}]]
}
# the same as a table for char/README.md
puts ""
puts "| cell | corner | figures | [join [lmap m $ms {string cat "$m CPU s | $m ms/figure"}] { | }] |[expr {[llength $ms] == 2 ? " reference / fast |" : ""}]"
puts "|---|---|---:|[string repeat ---:| [expr {2 * [llength $ms] + ([llength $ms] == 2)}]]"
foreach row $rows {
    set c [lindex $row 0]; set cn [lindex $row 1]
    set cells [list [string map {sky130_ar_sc_hd__ ""} $c] $cn [lindex $row 3]]
    foreach m $ms {
        lassign [dict get $res $m $c $cn] s n
        lappend cells [format %.0f $s] [format %.1f [expr {1000.0 * $s / $n}]]
    }
    if {[llength $ms] == 2} {lappend cells [format %.1f [lindex $row end]]}
    puts "| [join $cells { | }] |"
}
