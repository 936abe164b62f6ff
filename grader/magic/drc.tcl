# Magic full DRC of a cell in the places a library cell lives, in two stages:
#   sandwich: the cell between two taps (a lone cell shows nwell/latch-up tap
#     errors); a cell with errors here is reported from this stage alone, so
#     that a broken cell is not checked sixteen times over;
#   rows: the sandwich and an abutment array of rows (every other one
#     flipped) with the cell beside itself and beside each neighbour, above
#     and below both.
# Counted on a flattened copy, because the hierarchical count hides errors
# inside children.
# env: ARLUNE_CELL (CELL.mag in the current folder), ARLUNE_STAGE (sandwich|rows),
#      ARLUNE_NEIGHBOURS (.mag paths: the kit peers, the lab's other references),
#      ARLUNE_MAXBOX (error boxes printed at most), ARLUNE_WINDOW (um, 0: one listing)
# prints: BBOX w h (internal units), PLACED <cell> <orient> <box> <x> <y> per
# instance (its bounding box, and the origin, MX mirrored about y + h/2),
# then DRC <count> {<why>} per rule, DRCBOX x1 y1 x2 y2 {<why>} per error box
# (um, at most ARLUNE_MAXBOX), DRCTOTAL <n>;
# writes arlune_drc_STAGE.gds (the unflattened placements) for the KLayout deck
set cell $env(ARLUNE_CELL)
set stage $env(ARLUNE_STAGE)
set maxbox $env(ARLUNE_MAXBOX)
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set nbs {}
foreach p $env(ARLUNE_NEIGHBOURS) {
    addpath [file dirname $p]
    lappend nbs [file rootname [file tail $p]]
}
snap internal
load $cell
set bb [property FIXED_BBOX]
if {[llength $bb] != 4} {
    puts "NOBBOX"
    quit -noprompt
}
lassign $bb x0 y0 x1 y1
set w [expr {$x1 - $x0}]
set h [expr {$y1 - $y0}]
puts "BBOX $w $h"
foreach c [concat [list $tap] $nbs] {
    load $c -silent
    lassign [property FIXED_BBOX] a b c2 d
    set wid($c) [expr {$c2 - $a}]
}
set wid($cell) $w

load arlune_drc -silent
snap internal
# place CELLS left to right in the row from y to y + h; a flipped row is
# mirrored so that it shares its VPWR rail with the row below and its VGND
# rail with the row above, as placed rows do.  A tap goes in before any cell
# that would end more than 25 um past the last tap, as a placer keeps every
# diffusion within 15 um of a tap (the latch-up rules LU.2 and LU.3): lab 1's
# rows never reach that; lab 2's wider cells do.
proc row {cells y flip} {
    global h wid tap
    set x 0
    set run 0
    foreach c $cells {
        if {$c ne $tap && $run + $wid($c) > 5000} {
            box $x $y $x $y
            if {$flip} {getcell $tap v} else {getcell $tap}
            puts "PLACED $tap [expr {$flip ? "MX" : "R0"}] [box values] $x $y"
            incr x $wid($tap)
            set run 0
        }
        # getcell puts the (mirrored) cell's lower left at the box
        box $x $y $x $y
        if {$flip} {getcell $c v} else {getcell $c}
        puts "PLACED $c [expr {$flip ? "MX" : "R0"}] [box values] $x $y"
        incr x $wid($c)
        set run [expr {$c eq $tap ? 0 : $run + $wid($c)}]
    }
}
# row 0: the tap sandwich; rows 1-3: the cell beside itself and on both sides
# of every neighbour, across shared VPWR (0|1, 2|3) and VGND (1|2)
set pairs {}
foreach n $nbs {lappend pairs $n $cell}
row [list $tap $cell $tap] 0 0
if {$stage eq "rows"} {
row [concat [list $tap $cell $cell] $pairs [list $tap]] $h 1
row [concat [list $tap] $pairs [list $cell $cell $tap]] [expr {2 * $h}] 0
row [concat [list $tap $cell] [lreverse $pairs] [list $cell $tap]] [expr {3 * $h}] 1
}
select top cell
# the same placements for the KLayout deck (kit cells stream their own GDS)
gds write arlune_drc_$stage.gds
flatten arlune_drc_flat
load arlune_drc_flat
select top cell
drc style drc(full)
drc check
drc catchup
# rule distances in the reasons in microns, as the rule deck states them
units microns
# Magic lists every error box at once, about 450 bytes a box: a dense cell
# of tiny shapes has millions.  With ARLUNE_WINDOW (um) set, the listing goes
# window by window (Magic clips each box to the window, so a box across a
# window's edge counts once per window), and memory stays that of a window.
set win $env(ARLUNE_WINDOW)
set count [dict create]
set shown 0
if {$win > 0} {
    puts "DRCWINDOW $win"
    lassign [box values] bx1 by1 bx2 by2
    set wins {}
    for {set x $bx1} {$x < $bx2} {set x [expr {$x + $win}]} {
        for {set y $by1} {$y < $by2} {set y [expr {$y + $win}]} {
            lappend wins [list $x $y [expr {$x + $win}] [expr {$y + $win}]]
        }
    }
} else {
    set wins [list [box values]]
}
foreach w $wins {
    box values {*}$w
    foreach {why boxes} [drc listall why] {
        dict incr count $why [llength $boxes]
        foreach b $boxes {
            if {[incr shown] > $maxbox} break
            puts "DRCBOX $b [list $why]"
        }
    }
}
set total 0
dict for {why n} $count {
    incr total $n
    puts "DRC $n [list $why]"
}
puts "DRCTOTAL $total"
quit -noprompt
