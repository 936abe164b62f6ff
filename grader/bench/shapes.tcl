#!/usr/bin/env tclsh
# Benchmark, not a test: rails and pin access (klayout/geometry.py) on
# hostile hand-ins, lab 1's stkinv_1 reference plus N tiny li1 boxes.  The
# Tcl geometry it replaced was quadratic: 8,000 boxes ran past 15 minutes.
#
# make bench-shapes (build/bench/shapes/); the figures go to grader/bench/shapes.md.
#
# usage: tclsh grader/bench/shapes.tcl DIR [N ...]   (default N: 1000 10000 100000)
# Variants, boxes 0.03 x 0.03 um:
#   apart  a grid on a 0.06 um pitch from the cell's origin, off the cell's own
#          li1 (each box is a shape of its own), growing past the boundary in
#          rows and columns once the cell is full
#   touch  zigzag chains left of the cell, each box sharing a 0.015 um edge with
#          the next (Magic cannot merge them into a few tiles), all joined to
#          pin A's li1: one pin shape of about 2N vertices
# Every run is bounded by the lab's limits: past them a hand-in is refused in
# milliseconds, which is what the 100,000-box rows show for the grader.
# Lines:
#   BENCH <variant> <n> gds|geometry|grade|full <wall_s> <user_s> <sys_s> <maxrss_kb> <status>
#   (grade: the access and rails items; full: every item of the cell)
#   RESULT <variant> <n> <a line of geometry.py's or the grader's output>
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] grader]
package require arlune

set cell sky130_ar_sc_hd__stkinv_1
set root $::arlune::root

# The reference's li1 rects (internal units): the apart grid keeps off them.
proc li1rects {m} {
    ::arlune::mag::rects $m {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont}
}

proc apart {n li} {
    # 0.03 um boxes on a 0.06 um pitch (6 and 12 units of 5 nm)
    set cols [expr {max(31, int(ceil(sqrt($n))))}]
    set r {}
    for {set k 0} {[llength $r] < $n} {incr k} {
        set x [expr {($k % $cols) * 12}]; set y [expr {($k / $cols) * 12}]
        set ok 1
        foreach q $li {
            lassign $q a b c d
            # touching would make the box part of the cell's own shape
            if {$x <= $c && $x + 6 >= $a && $y <= $d && $y + 6 >= $b} {set ok 0; break}
        }
        if {$ok} {lappend r [list $x $y [expr {$x + 6}] [expr {$y + 6}]]}
    }
    return $r
}

proc touch {n} {
    # rows of K boxes going left from a spine at x = -12..-3 (clear of the
    # rails' li1 at x = 0), 2R boxes of spine, an arm into A's li1 (x >= 17,
    # y 214..262) on the middle row at y = 226
    set rows [expr {max(1, int(round(sqrt($n / 2.0))))}]
    set k [expr {max(1, ($n - 2 * $rows) / $rows)}]
    set y0 [expr {226 - 12 * ($rows / 2)}]
    set r {}
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$y0 + 12 * $i}]
        for {set j 0} {$j < $k} {incr j} {
            set x [expr {-12 - 6 * ($j + 1)}]
            set yy [expr {$y + 3 * ($j % 2)}]
            lappend r [list $x $yy [expr {$x + 6}] [expr {$yy + 6}]]
        }
    }
    for {set j 0} {$j < 2 * $rows} {incr j} {
        set x [expr {-12 + 3 * ($j % 2)}]; set y [expr {$y0 + 6 * $j}]
        lappend r [list $x $y [expr {$x + 6}] [expr {$y + 6}]]
    }
    for {set j 0} {-6 + 6 * $j < 23} {incr j} {
        set x [expr {-6 + 6 * $j}]; set y [expr {226 + 3 * ($j % 2)}]
        lappend r [list $x $y [expr {$x + 6}] [expr {$y + 6}]]
    }
    return $r
}

# The reference with BOXES added to its locali.
proc handin {dir boxes} {
    file mkdir $dir
    set t [::arlune::slurp [file join $::root labs 01_stkinv ref $::cell.mag]]
    set add [join [lmap b $boxes {string cat "rect " $b}] \n]
    set i [string first "<< locali >>\n" $t]
    set t [string replace $t $i [expr {$i + 12}] "<< locali >>\n$add\n"]
    ::arlune::spit [file join $dir $::cell.mag] $t
}

# Run ARGS in DIR under /usr/bin/time; prints a BENCH line.
proc timed {variant n what dir args} {
    set tf [file join $dir $what.time]
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec /usr/bin/time -o $tf -f {%e %U %S %M} \
            {*}$args >[file join $dir $what.out] 2>[file join $dir $what.err]} err opts]
    } finally {
        cd $here
    }
    set st [expr {$rc ? "failed" : "ok"}]
    set tl [lindex [split [string trim [::arlune::slurp $tf]] \n] end]
    puts "BENCH $variant $n $what $tl $st"
    flush stdout
    return [::arlune::slurp [file join $dir $what.out]]
}

# The spec the grader writes (check::Shapes), from the hand-in's labels.
proc spec {m lab} {
    set u [dict get $m unit]
    set um {{r u} {lmap v $r {format %.6f [expr {$v * $u}]}}}
    set s [list "CELL [apply $um [::arlune::mag::bbox $m] $u]"]
    foreach rail {VPWR VGND} {
        foreach l [::arlune::mag::ports $m $rail] {
            if {[dict get $l layer] ni {metal1 m1 met1}} continue
            lappend s "RAIL $rail [apply $um [dict get $l rect] $u]"
            break
        }
    }
    dict for {pin p} [dict get $lab pins] {
        if {[dict get $p use] ne "signal"} continue
        set line "PIN $pin"
        foreach l [::arlune::mag::ports $m $pin] {append line " " [apply $um [dict get $l rect] $u]}
        lappend s $line
    }
    join $s \n
}

lassign $argv dir
if {$dir eq ""} {puts stderr "usage: tclsh grader/bench/shapes.tcl DIR \[N ...\]"; exit 2}
set ns [lrange $argv 1 end]
if {![llength $ns]} {set ns {1000 10000 100000}}
set dir [file normalize $dir]
lassign [::arlune::Lab [file join $root labs 01_stkinv]] lab
set ref [::arlune::mag::parse [file join $root labs 01_stkinv ref $cell.mag]]
set kit [::arlune::kit]
puts "MACHINE nproc [exec nproc] [clock format [clock seconds] -format %Y-%m-%d] [exec klayout -v]"
foreach n $ns {
    foreach variant {apart touch} {
        set boxes [expr {$variant eq "apart" ? [apart $n [li1rects $ref]] : [touch $n]}]
        set d [file join $dir $variant-$n]
        file delete -force $d
        handin [file join $d handin] $boxes
        set g [file join $d geometry]
        file mkdir $g
        file copy [file join $d handin $cell.mag] $g
        ::arlune::spit [file join $g shapes.spec] [spec [::arlune::mag::parse [file join $g $cell.mag]] $lab]\n
        timed $variant [llength $boxes] gds $g env ARLUNE_CELL=$cell magic -dnull -noconsole \
            -rcfile [dict get $kit magicrc] [file join $root grader magic cellgds.tcl]
        set out [timed $variant [llength $boxes] geometry $g [::arlune::python] \
            [file join $root grader klayout geometry.py] input=[file join $g $cell.gds] \
            topcell=$cell spec=[file join $g shapes.spec]]
        foreach l [split [string trim $out] \n] {puts "RESULT $variant [llength $boxes] $l"}
        set out [timed $variant [llength $boxes] grade $d tclsh [file join $root arlune] grade \
            [file join $root labs 01_stkinv] [file join $d handin] --run [file join $d run] \
            --items stkinv_1.access,stkinv_1.rails]
        foreach l [split [string trim $out] \n] {puts "RESULT $variant [llength $boxes] $l"}
        set out [timed $variant [llength $boxes] full $d tclsh [file join $root arlune] grade \
            [file join $root labs 01_stkinv] [file join $d handin] --run [file join $d run] --items stkinv_1]
        puts "RESULT $variant [llength $boxes] [lindex [split [string trim $out] \n] end]"
    }
}
