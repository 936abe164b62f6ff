# Write one cell to GDS for the KLayout deck and the layer checks.
# env: ARLUNE_CELL (CELL.mag in the current folder); prints GDS <file>
set cell $env(ARLUNE_CELL)
load $cell
select top cell
gds write $cell.gds
puts "GDS $cell.gds"
quit -noprompt
