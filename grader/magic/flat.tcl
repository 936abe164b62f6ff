# Read a student's cell and its child cells (copies beside it), write the
# hierarchy as arlune_tree.gds (for the kit-copy XOR), flatten every child
# into the cell in place (so every later step sees one cell, with the cell's
# own properties), save it, and save a flattened copy as arlune_flat.mag,
# which the grader reads as one leaf cell of plain rectangles.
# env: ARLUNE_CELL (CELL.mag in the current folder)
# prints: TREE <file>, INPLACE <instances>, FLAT <file>; or NOCELL when
# Magic could not read the cell
set cell $env(ARLUNE_CELL)
if {[catch {load $cell} err] || [cellname list top] eq ""} {
    puts "NOCELL [list $err]"
    quit -noprompt
}
select top cell
gds write arlune_tree.gds
puts "TREE arlune_tree.gds"
# flatten -doinplace takes an instance with all its levels; Magic keeps
# listing a flattened instance (and crashes on it twice), so the list is
# taken once and the children are checked after
set n 0
foreach i [cellname list childinst $cell] {
    flatten -doinplace $i
    incr n
}
if {[llength [cellname list children $cell]]} {
    puts "NOCELL [list "children left after flattening: [cellname list children $cell]"]"
    quit -noprompt
}
if {$n} {save $cell}
puts "INPLACE $n"
select top cell
flatten arlune_flat
load arlune_flat
save arlune_flat
puts "FLAT arlune_flat.mag"
quit -noprompt
