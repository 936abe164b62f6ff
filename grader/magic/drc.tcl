# Magic full DRC of a cell in the places a library cell lives:
#   a tap sandwich (a lone cell shows nwell/latch-up tap errors), and an
#   abutment array of two rows (second flipped) with the cell beside itself
#   and beside the kit's inv_1.  Counted on a flattened copy, because the
#   hierarchical count hides errors inside children.
# env: ARLUNE_CELL (CELL.mag in the current folder), ARLUNE_KITMAG (kit mag dir)
# prints: BBOX w h (internal units), then DRC <count> {<why>} per rule, DRCTOTAL <n>
set cell $env(ARLUNE_CELL)
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set peer sky130_fd_sc_hd__inv_1
addpath $env(ARLUNE_KITMAG)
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
foreach c [list $tap $peer] {
    load $c -silent
    lassign [property FIXED_BBOX] a b c2 d
    set wid($c) [expr {$c2 - $a}]
}
set wid($cell) $w

load arlune_drc -silent
snap internal
# place CELLS left to right in a row at y; flipped rows are mirrored about the
# row's top edge so that two rows share the VPWR rail, as placed rows do.
proc row {cells y flip} {
    global h
    global wid
    set x 0
    foreach c $cells {
        if {$flip} {
            box $x [expr {$y + $h}] $x [expr {$y + $h}]
            getcell $c v
        } else {
            box $x $y $x $y
            getcell $c
        }
        incr x $wid($c)
    }
}
set sandwich [list $tap $cell $tap]
set array [list $tap $cell $cell $peer $cell $tap]
row $sandwich 0 0
row $array [expr {2 * $h}] 0
row $array [expr {2 * $h}] 1
select top cell
flatten arlune_drc_flat
load arlune_drc_flat
select top cell
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts "DRC $n [list $why]"
}
puts "DRCTOTAL $total"
quit -noprompt
