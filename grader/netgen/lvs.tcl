# netgen LVS of the extracted cell against the schematic netlist.
# env: ARLUNE_CELL, ARLUNE_LAYOUT, ARLUNE_SCHEM, ARLUNE_SETUP; report in lvs.out.
# netgen exits 0 whatever the result: the grader reads lvs.out.
set c $env(ARLUNE_CELL)
lvs "$env(ARLUNE_LAYOUT) $c" "$env(ARLUNE_SCHEM) $c" $env(ARLUNE_SETUP) lvs.out
quit
