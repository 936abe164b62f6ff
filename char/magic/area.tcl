# Placement area of a cell, for the Liberty `area`.
# env: ARLUNE_CELL (cell name, .mag in the current folder)
# prints one line: AREA <um2> <width_um> <height_um> <source>
# source is FIXED_BBOX (the placement box the LEF uses) or BBOX (the cell's
# bounding box, only when the layout has no FIXED_BBOX property).
set cell $env(ARLUNE_CELL)
load $cell
select top cell
snap internal
set um [cif scale out]
set src FIXED_BBOX
set b {}
catch {set b [property FIXED_BBOX]}
if {[llength $b] != 4} {
    set src BBOX
    set b [box values]
}
lassign $b x1 y1 x2 y2
set w [expr {($x2 - $x1) * $um}]
set h [expr {($y2 - $y1) * $um}]
puts [format "AREA %.6f %.4f %.4f %s" [expr {$w * $h}] $w $h $src]
quit -noprompt
