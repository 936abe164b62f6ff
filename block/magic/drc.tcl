# Magic full DRC of the merged block GDS, counted on the flattened design (Magic batch).
# env: ARLUNE_GDS, ARLUNE_TOP
# prints: DRC_CELL <flat cell> <bbox>, DRC <count> {<why>} per rule with errors, DRC_TOTAL <count>
drc off
crashbackups stop
locking off
gds read $env(ARLUNE_GDS)
load $env(ARLUNE_TOP)
select top cell
flatten arlune_drc_flat
load arlune_drc_flat
select top cell
# what was checked: the flattened cell and its size (an empty layout must not pass)
puts "DRC_CELL arlune_drc_flat [box values]"
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    puts "DRC $n {$why}"
    incr total $n
}
puts "DRC_TOTAL $total"
quit -noprompt
