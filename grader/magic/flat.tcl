# Flatten a cell and save it as arlune_flat.mag, so the grader reads one
# leaf cell of plain rectangles whatever hierarchy the student drew.
# Properties (FIXED_BBOX) are read from the student's own file instead:
# setting them here would rescale them.
# env: ARLUNE_CELL (CELL.mag in the current folder)
# prints: FLAT <file>, or NOCELL when Magic could not read the cell
set cell $env(ARLUNE_CELL)
if {[catch {load $cell} err] || [cellname list top] eq ""} {
    puts "NOCELL [list $err]"
    quit -noprompt
}
select top cell
flatten arlune_flat
load arlune_flat
save arlune_flat
puts "FLAT arlune_flat.mag"
quit -noprompt
