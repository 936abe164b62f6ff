#!/usr/bin/env tclsh
# Lab 2's leakage bench (issue 7): the reference cells sky130_ar_sc_hd__core5_1
# (one CoreGate, lab 1's stacked inverters on B and E) and
# sky130_ar_sc_hd__prim5_1 (primitive gates), extracted as the grader extracts
# a cell for its leakage bench (grader/magic/extract.tcl, ARLUNE_MODE=lvs: the
# devices with their junction areas, no R or C), simulated in all 32 input
# patterns at tt (25 C, 1.8 V) and ss (100 C, 1.6 V) by spice/leak.spice.
# Beside them, for the datasheet comparison, the same function from kit cells
# (the circuit "kit": three sky130_fd_sc_hd__inv_1, one o21ai_1, two nand2_1,
# Fig. 1(b) gate for gate), each kit cell extracted once from the kit's .mag
# by the same script, in the run folder only.
#
# usage: tclsh labs/02_coregate/spice/leak.tcl RUNDIR
#
# The deck is leak.spice beside this script, the references are ../ref and
# the grader package is ../../../grader, all found from this script's place:
# a test that checks the bench is not blind runs a copy of that tree with its
# fault planted in the copy's deck (tests/18-lab2-leak.test).
# RUNDIR gets ext/ (the extraction) and one folder per corner (the filled
# deck, the kit's spinit as .spiceinit with one thread, ngspice.log).  Prints
#   LEAK2 <corner> <pattern ABCDE> <core5_1 A> <prim5_1 A> <core/prim>
#   SPLIT2 <corner> <pattern> <CoreGate A> <inverters A>   (core5_1's own split)
#   FUNC2 <corner> <cell> <errors>       (patterns whose output is not f)
#   SUMMARY2 <corner> <mean core A> <mean prim A> <mean ratio> <worst ratio> <worst pattern> <patterns with ratio >= 1>
#   LEAK3 <corner> <pattern> <core5_1 A> <prim5_1 A> <kit A>
#   FUNC3 <corner> kit <errors>
#   SUMMARY3 <corner> <cell> <mean A> <highest A> <its pattern>   (cell: core prim kit)
#   KITCMP <corner> <mean core/kit> <worst core/kit> <its pattern> <patterns with core/kit >= 1>
# A point ngspice reached only by gmin or source stepping (or a transient
# op) is refused, as grader/sim.tcl's Leak refuses it: its figures print as
# "-", and it counts as a function error.  Exit 1 when a LEAK2 point is
# refused or a tool failed (a refused SPLIT2 point only prints "- -"), and
# when a kit point of LEAK3 is refused.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root grader]
package require arlune

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh labs/02_coregate/spice/leak.tcl RUNDIR"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set deckfile [file join $here leak.spice]

set core sky130_ar_sc_hd__core5_1
set prim sky130_ar_sc_hd__prim5_1
# the kit's cells of the kit circuit: tag in the deck, cell
set kitcells {@INV@ sky130_fd_sc_hd__inv_1 @O21AI@ sky130_fd_sc_hd__o21ai_1 @NAND2@ sky130_fd_sc_hd__nand2_1}
set labdir [file dirname $here]
#      corner models temp vdd   (lab 1's tt and ss)
set corners {tt {tt 25 1.8} ss {ss 100 1.6}}
set k [::arlune::kit]

# f = a'(b + c') + d'e for PATTERN "ABCDE"
proc f {pattern} {
    lassign [split $pattern ""] a b c d e
    expr {(!$a && ($b || !$c)) || (!$d && $e)}
}

# The devices of NET (Magic's LVS extraction of CELL) whose gate is B or E
# (core5_1's two stacked inverters: B and E drive nothing else) moved onto
# rails of their own, VPWRI VPBI VGNDI VNBI: the subcircuit CELL__split, as
# the grader splits it (grader/patterns.tcl); and an error unless they are 8.
proc splitnet {net cell} {
    set t [::arlune::check::Split $net $cell ${cell}__split {B E}]
    set n [llength [lsearch -all -regexp [split $t \n] {(?i)^x\S*\s+\S+\s+(B|E)\s}]]
    if {$n != 8} {error "cannot split $cell: $n devices gated by B or E, not 8"}
    return $t
}

# Leakage of a SPLIT line's op, refused as Leak refuses (stepping notes after
# "OP split PATTERN"): {pattern {gate inv}} in amps into the cell.
proc splits {out} {
    set r {}
    set stepped [::arlune::check::Stepped $out]
    foreach l [split $out \n] {
        if {[regexp {^SPLIT core (\S+) (\S+) (\S+)$} $l -> p g i]
                && [string is double -strict $g] && [string is double -strict $i]
                && ![dict exists $stepped "split $p"]} {
            dict set r $p [list [expr {-$g}] [expr {-$i}]]
        }
    }
    return $r
}

# ---- the run folder: emptied only when missing, empty or made here (it
# holds .arlune-leak), and never when it holds the deck
set held [lmap f [glob -nocomplain -directory $run * .*] {
    expr {[file tail $f] in {. ..} ? [continue] : $f}}]
if {[file exists $run] && (![file isdirectory $run]
        || ([llength $held] && ![file exists [file join $run .arlune-leak]]))} {
    puts stderr "RUNDIR $run is not a folder this runner made (no .arlune-leak): not emptied"
    exit 2
}
if {[string first $run/ $deckfile] == 0} {
    puts stderr "the deck $deckfile lies in RUNDIR $run, which is emptied first"
    exit 2
}
file delete -force $run
file mkdir $run
::arlune::spit [file join $run .arlune-leak] ""
# ---- extraction, once for both corners
set ext [file join $run ext]
file mkdir $ext
foreach c [list $core $prim] {
    file copy [file join $labdir ref $c.mag] $ext
    ::arlune::magic $ext extract_$c.log extract.tcl [dict create ARLUNE_CELL $c ARLUNE_MODE lvs]
    if {![file exists [file join $ext $c.spice]]} {
        puts stderr "extraction of $c failed: see $ext/extract_$c.log"
        exit 1
    }
}
# the kit cells from the kit's own .mag, copied into the run folder only
foreach c [dict values $kitcells] {
    file copy [file join [dict get $k kitmag] $c.mag] $ext
    ::arlune::magic $ext extract_$c.log extract.tcl [dict create ARLUNE_CELL $c ARLUNE_MODE lvs]
    if {![file exists [file join $ext $c.spice]]} {
        puts stderr "extraction of $c failed: see $ext/extract_$c.log"
        exit 1
    }
}
::arlune::spit [file join $ext kit.spice] [join [lmap c [dict values $kitcells] {
    ::arlune::slurp [file join $ext $c.spice]}] \n]
set corenet [file join $ext $core.spice]
set primnet [file join $ext $prim.spice]
::arlune::spit [file join $ext $core.split.spice] [splitnet $corenet $core]
set tags [dict create \
    @CORE@ [list $core [::arlune::check::Ports $corenet $core]] \
    @PRIM@ [list $prim [::arlune::check::Ports $primnet $prim]] \
    @SPLIT@ [list ${core}__split [::arlune::check::Ports [file join $ext $core.split.spice] ${core}__split]]]
dict for {tag c} $kitcells {
    dict set tags $tag [list $c [::arlune::check::Ports [file join $ext $c.spice] $c]]
}

set patterns {}
for {set i 0} {$i < 32} {incr i} {lappend patterns [format %05b $i]}

set failed 0
set deck0 [::arlune::slurp $deckfile]
foreach {corner c} $corners {
    lassign $c models temp vdd
    set dir [file join $run $corner]
    file mkdir $dir
    file copy -force $corenet [file join $dir core.spice]
    file copy -force $primnet [file join $dir prim.spice]
    file copy -force [file join $ext $core.split.spice] [file join $dir split.spice]
    file copy -force [file join $ext kit.spice] [file join $dir kit.spice]
    set deck [string map [list @MODELS@ [dict get $k models] @CORNER@ $models @TEMP@ $temp @VDD@ $vdd] $deck0]
    # the kit's models for the devices of these netlists only (grader/models.tcl)
    ::arlune::spit [file join $dir leak.spice] [::arlune::models::deck [::arlune::check::Expand $deck $tags] $dir]
    ::arlune::spit [file join $dir .spiceinit] \
        "[::arlune::slurp [file join [dict get $k tech] ngspice spinit]]\nset num_threads=1"
    if {[catch {::arlune::run $dir ngspice.log [dict create OMP_NUM_THREADS 1] ngspice -b leak.spice} out]} {
        puts stderr $out
        set failed 1
        continue
    }
    set leak [::arlune::check::Leak $out]
    set sp [splits $out]
    set outv {}
    foreach l [::arlune::lines $out OUT] {
        lassign $l - who p v
        if {[string is double -strict $v]} {dict set outv $who $p $v}
    }
    set sums {core 0 prim 0}; set rs {}; set worst {}; set bad {}
    foreach p $patterns {
        set have [expr {[dict exists $leak core $p] && [dict exists $leak prim $p]}]
        if {$have} {
            set ic [dict get $leak core $p]
            set ip [dict get $leak prim $p]
            set r [expr {$ic / $ip}]
            puts [format "LEAK2 %s %s %.4e %.4e %.4f" $corner $p $ic $ip $r]
            dict set sums core [expr {[dict get $sums core] + $ic}]
            dict set sums prim [expr {[dict get $sums prim] + $ip}]
            lappend rs $r
            if {$worst eq "" || $r > [lindex $worst 0]} {set worst [list $r $p]}
            if {$r >= 1} {lappend bad $p}
        } else {
            puts "LEAK2 $corner $p [expr {[dict exists $leak core $p] ? [format %.4e [dict get $leak core $p]] : "-"}] [expr {[dict exists $leak prim $p] ? [format %.4e [dict get $leak prim $p]] : "-"}] -"
            set failed 1
        }
        if {[dict exists $sp $p]} {
            puts [format "SPLIT2 %s %s %.4e %.4e" $corner $p {*}[dict get $sp $p]]
        } else {
            puts "SPLIT2 $corner $p - -"
        }
    }
    foreach {who cell} [list core $core prim $prim] {
        set err 0
        foreach p $patterns {
            if {![dict exists $outv $who $p] || ![dict exists $leak $who $p]} {incr err; continue}
            set v [dict get $outv $who $p]
            if {[f $p] ? $v <= 0.9 * $vdd : $v >= 0.1 * $vdd} {incr err}
        }
        puts "FUNC2 $corner $cell $err"
    }
    set n [llength $rs]
    if {$n} {
        puts [format "SUMMARY2 %s %.4e %.4e %.4f %.4f %s %d" $corner \
            [expr {[dict get $sums core] / $n}] [expr {[dict get $sums prim] / $n}] \
            [expr {[::tcl::mathop::+ {*}$rs] / $n}] [lindex $worst 0] [lindex $worst 1] [llength $bad]]
    }
    # ---- the kit circuit: its leakage beside the two cells', its function,
    # and the CoreGate cell against it
    set all 1
    set kr {}; set kworst {}; set kbad {}
    foreach p $patterns {
        set row {}
        foreach who {core prim kit} {
            if {[dict exists $leak $who $p]} {
                lappend row [format %.4e [dict get $leak $who $p]]
            } else {
                lappend row -
            }
        }
        puts "LEAK3 $corner $p [join $row]"
        if {![dict exists $leak kit $p]} {set failed 1}
        if {"-" in $row} {set all 0; continue}
        set q [expr {[dict get $leak core $p] / [dict get $leak kit $p]}]
        lappend kr $q
        if {$kworst eq "" || $q > [lindex $kworst 0]} {set kworst [list $q $p]}
        if {$q >= 1} {lappend kbad $p}
    }
    set err 0
    foreach p $patterns {
        if {![dict exists $outv kit $p] || ![dict exists $leak kit $p]} {incr err; continue}
        set v [dict get $outv kit $p]
        if {[f $p] ? $v <= 0.9 * $vdd : $v >= 0.1 * $vdd} {incr err}
    }
    puts "FUNC3 $corner kit $err"
    if {$all} {
        foreach who {core prim kit} {
            set s 0; set hi {}
            foreach p $patterns {
                set v [dict get $leak $who $p]
                set s [expr {$s + $v}]
                if {$hi eq "" || $v > [lindex $hi 0]} {set hi [list $v $p]}
            }
            puts [format "SUMMARY3 %s %s %.4e %.4e %s" $corner $who [expr {$s / 32}] {*}$hi]
        }
        puts [format "KITCMP %s %.4f %.4f %s %d" $corner [expr {[::tcl::mathop::+ {*}$kr] / 32}] \
            {*}$kworst [llength $kbad]]
    }
}
exit $failed
