# The figures of labs/01_stkinv/spice/sizing.md (made by its sweep, sweep.tcl)
# against the grader's own bench (check.spice) on the extracted reference
# layout: the bold chosen row of the sweep table (gmin 1e-18 columns: tt,
# ss 100C, ff 100C; A=0 / A=1 ratios) and the gmin 1e-18 rows of the
# final-layout table (pA and ratios).  Tolerance: the rounding the table
# prints plus 2 %, so a factor of 2, swapped states or a wrong corner fail.
# The grader's tt and ss figures are `make refs`'s grading of lab 1 (its run
# folder's metrics/sim_tt.txt, sim_ss.txt); ff 100C, which the lab does not
# grade, and the gmin 1e-12 rows are simulated here.
# products: refs
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*
package require arlune

set cell sky130_ar_sc_hd__stkinv_1
set labdir [file join $::t::root labs/01_stkinv]
set md [file join $labdir spice sizing.md]

# Markdown tables of FILE: a list of tables, each a list of rows (the
# header first), each row a list of trimmed cells.
proc tables {file} {
    set f [open $file]
    set t [read $f]
    close $f
    set all {}; set cur {}
    foreach l [split $t \n] {
        if {[string match |* $l]} {
            if {![regexp {^\|[-| ]+\|$} $l]} {
                lappend cur [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
            }
        } elseif {[llength $cur]} {
            lappend all $cur; set cur {}
        }
    }
    if {[llength $cur]} {lappend all $cur}
    return $all
}

# The lab corner with MODELS at TEMP (and VDD, if given); error unless exactly one.
proc corner {models temp {vdd ""}} {
    set hit {}
    dict for {name c} [dict get $::ctx lab corners] {
        if {[dict get $c models] eq $models && [dict get $c temp] == $temp
            && ($vdd eq "" || [dict get $c vdd] == $vdd)} {lappend hit $name}
    }
    if {[llength $hit] != 1} {error "corner $models $temp $vdd: lab corners $hit"}
    return [lindex $hit 0]
}

# PRINTED (a figure as the table prints it) agrees with VALUE: within half a
# unit of its last printed digit plus 2 % of it.
proc agree {printed value} {
    set printed [string trim $printed *]
    if {![string is double -strict $printed]} {error "not a figure: '$printed'"}
    set d [expr {[regexp {\.(\d+)$} $printed -> f] ? [string length $f] : 0}]
    expr {abs($value - $printed) <= 0.5 * 10.0**(-$d) + 0.02 * abs($printed)}
}

# "0.010 / 0.014" (bold or not) -> {0.010 0.014}
proc pair {text} {
    set p [lmap x [split [string map {* ""} $text] /] {string trim $x}]
    if {[llength $p] != 2} {error "not an A=0 / A=1 pair: '$text'"}
    return $p
}

# The sweep table's bold rows: {label {corner {a0 a1} ...}} for each gmin 1e-18 column.
proc chosen {tabs} {
    foreach tab $tabs {
        set cols {}; set i -1
        foreach h [lindex $tab 0] {
            incr i
            if {[regexp {^(tt|ss|ff) (-?\d+)C gmin 1e-18$} $h -> m temp]} {
                lappend cols $i [corner $m $temp]
            }
        }
        if {![llength $cols]} continue
        set rows {}
        foreach r [lrange $tab 1 end] {
            if {![string match {\*\**} [lindex $r 0]]} continue
            set figs {}
            foreach {i c} $cols {lappend figs $c [pair [lindex $r $i]]}
            lappend rows [string trim [lindex $r 0] *] $figs
        }
        return $rows
    }
    error "sizing.md has no table with gmin 1e-18 corner columns"
}

# The final-layout table's rows at GMIN: {corner {a0 {ours peer ratio} a1 {...}}}.
proc final {tabs {gmin 1e-18}} {
    foreach tab $tabs {
        set h [lindex $tab 0]
        if {[lrange $h 0 1] ne {corner gmin}} continue
        set out {}
        foreach r [lrange $tab 1 end] {
            if {[lindex $r 1] ne $gmin} continue
            if {![regexp {^(tt|ss|ff) (-?\d+)C ([\d.]+)V$} [lindex $r 0] -> m temp vdd]} {
                error "final table: corner '[lindex $r 0]'"
            }
            dict set out [corner $m $temp $vdd] \
                [dict create a0 [list [lindex $r 2 0] [lindex $r 3] [lindex $r 4]] \
                             a1 [list [lindex $r 5 0] [lindex $r 6] [lindex $r 7]]]
        }
        return $out
    }
    error "sizing.md has no final-layout table"
}

lassign [::arlune::Setup [lindex [::arlune::Lab $labdir] 0] $cell [file join $labdir ref $cell.mag] [::t::run lab1-sizing]] ctx
set tabs [tables $md]
set rows [chosen $tabs]
set fin [final $tabs]

# The grader's bench, once per corner: {a0 {ours peer ratio} a1 {...}}, pA.
set refrun [dict get [::t::refs 01_stkinv] run]
foreach c {tt ss ff_100C} {
    if {$c in {tt ss}} {
        set m [::t::metrics $refrun [::arlune::Short $cell] sim:$c]
    } else {
        set m [dict get [::arlune::check::sim $ctx $c] metrics]
    }
    foreach st {a0 a1} {
        set d [dict get $m leak_${c}_${st}_A]
        set p [dict get $m leak_${c}_${st}_peer_A]
        dict set bench $c $st [list [expr {$d * 1e12}] [expr {$p * 1e12}] [expr {$d / $p}]]
    }
}
# the grader's ratio of sizing.md's figures {a0 a1} at corner C
proc ratios {c} {list [lindex [dict get $::bench $c a0] 2] [lindex [dict get $::bench $c a1] 2]}
proc agrees {figs values} {lmap f $figs v $values {agree $f $v}}

set n 0
test lab1-sizing.[incr n] {sizing.md's bold rows are the chosen sizes, and the reference layout has them} -body {
    set dev [lsort [lmap d [::arlune::check::Devices [::arlune::check::Extracted $ctx lvs]] {
        lassign $d - model w l
        format "%s %.2f/%.2f" [string map {sky130_fd_pr__ ""} $model] $w $l
    }]]
    list [lsort [dict keys $rows]] $dev
} -result {{{N 0.42/0.18 (layout)} {P 1.0/0.25 (layout)}} {{nfet_01v8 0.42/0.18} {nfet_01v8 0.42/0.18} {pfet_01v8_hvt 1.00/0.25} {pfet_01v8_hvt 1.00/0.25}}}

dict for {row figs} $rows {
    dict for {c fig} $figs {
        test lab1-sizing.[incr n] "chosen row '$row', $c A=0 / A=1 ratios within rounding + 2 % of the grader's bench" -body {
            agrees $fig [ratios $c]
        } -result {1 1}
    }
}

dict for {c st} $fin {
    test lab1-sizing.[incr n] "final-layout table, $c gmin 1e-18: ours, inv_1 and ratio (A=0, A=1) within rounding + 2 % of the grader's bench" -body {
        concat [agrees [dict get $st a0] [dict get $bench $c a0]] [agrees [dict get $st a1] [dict get $bench $c a1]]
    } -result {1 1 1 1 1 1}
}

test lab1-sizing.[incr n] {every corner of the lab's leakage columns is checked: tt, ss and ff_100C} -body {
    list [lsort [dict keys [lindex $rows 1]]] [lsort [dict keys $fin]]
} -result {{ff_100C ss tt} {ff_100C ss tt}}

# gmin 1e-12 rows: the grader's bench deck with ngspice's default gmin, on a
# copy of the lab (the deck is the only change).
set lab12 [::t::run lab1-sizing-gmin12-lab]
foreach f [glob -directory $labdir *] {file copy $f $lab12}
set deck [file join $lab12 spice check.spice]
::arlune::spit $deck [regsub {gmin=1e-18} [::arlune::slurp $deck] {gmin=1e-12}]
lassign [::arlune::Setup [lindex [::arlune::Lab $lab12] 0] $cell [file join $labdir ref $cell.mag] [::t::run lab1-sizing-gmin12]] ctx12
foreach c {tt ss ff_100C} {
    set m [dict get [::arlune::check::sim $ctx12 $c] metrics]
    foreach st {a0 a1} {
        set d [dict get $m leak_${c}_${st}_A]
        set p [dict get $m leak_${c}_${st}_peer_A]
        dict set bench12 $c $st [list [expr {$d * 1e12}] [expr {$p * 1e12}] [expr {$d / $p}]]
    }
}
dict for {c st} [final $tabs 1e-12] {
    test lab1-sizing.[incr n] "final-layout table, $c gmin 1e-12 (the artefact): ours, inv_1 and ratio within rounding + 2 % of the grader's bench at that gmin" -body {
        concat [agrees [dict get $st a0] [dict get $bench12 $c a0]] [agrees [dict get $st a1] [dict get $bench12 $c a1]]
    } -result {1 1 1 1 1 1}
}

# The final-layout table's row for CORNER (as printed) at GMIN.
proc finalrow {tabs corner gmin} {
    foreach tab $tabs {
        if {[lrange [lindex $tab 0] 0 1] ne {corner gmin}} continue
        foreach r $tab {
            if {[lindex $r 0] eq $corner && [lindex $r 1] eq $gmin} {return $r}
        }
    }
    error "no final-layout row $corner $gmin"
}

# The channel / drain-body split of the gmin 1e-18 rows against the datasheet's
# split (pW, tt and ss), which tests/23-datasheet.test checks against the bench.
proc sheet {figure corner} {
    set t [::arlune::slurp [file join $::t::root views datasheets $::cell.md]]
    foreach l [split $t \n] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[string match "*`$figure`*" [lindex $c 1]] && [lindex $c 3] eq $corner} {return [lindex $c 4]}
    }
    error "no datasheet row $figure $corner"
}
foreach {c lib vdd} {tt tt_025C_1v80 1.8 ss ss_100C_1v60 1.6} {
    test lab1-sizing.[incr n] "final-layout table, $c: the channel / drain-body split (A=0, A=1) agrees with the datasheet" -body {
        set row [finalrow $tabs [dict get {tt {tt 25C 1.8V} ss {ss 100C 1.6V}} $c] 1e-18]
        set r {}
        foreach {col when} {2 !A 5 A} {
            regexp {\(([^ ]+) / ([^ ]+)\)} [lindex $row $col] -> chan db
            lappend r [agree $chan [expr {[sheet "leakage_channel($when)" $lib] / $vdd}]] \
                      [agree $db [expr {[sheet "leakage_body($when)" $lib] / $vdd}]]
        }
        set r
    } -result {1 1 1 1}
}

# Not blind.
set fig [lindex $rows 1]
test lab1-sizing.[incr n] {not blind: the A=0 and A=1 columns swapped fail in every corner} -body {
    lmap c {tt ss ff_100C} {expr {"1" in [agrees [lreverse [dict get $fig $c]] [ratios $c]]}}
} -result {0 0 0}

test lab1-sizing.[incr n] {not blind: the chosen figures doubled fail in every corner and state} -body {
    # doubled, printed to the same digits
    lmap c {tt ss ff_100C} {
        agrees [lmap x [dict get $fig $c] {format %.[string length [lindex [split $x .] 1]]f [expr {2 * $x}]}] [ratios $c]
    }
} -result {{0 0} {0 0} {0 0}}

test lab1-sizing.[incr n] {not blind: each corner's figures against another corner's bench fail} -body {
    lmap {c other} {tt ss ss ff_100C ff_100C tt} {expr {"1" in [agrees [dict get $fig $c] [ratios $other]]}}
} -result {0 0 0}

test lab1-sizing.[incr n] {the tolerance is the printed rounding plus 2 %, and just past it fails} -body {
    # 0.010 printed: 0.0005 + 0.0002
    list [agree 0.010 0.01069] [agree 0.010 0.01071] [agree 0.010 0.00931] [agree 0.010 0.00929] \
         [agree 39.8 40.64] [agree 39.8 40.65] [agree 191 195.31] [agree 191 195.33]
} -result {1 0 1 0 1 0 1 0}

cleanupTests
