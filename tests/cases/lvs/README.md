Damaged and just-inside copies of each cell's schematic and layout for the LVS item:
tests/18-lvs-ports.test applies each file to a copy of one cell's xschem schematic
(`labs/*/xschem/CELL.sch`) or reference layout (`labs/*/ref/CELL.mag`) and gives the result
to the grader's LVS item. Every cell of the cell table has each kind: `CELL-ports-swapped`
(two pin symbols trade places in the .sch, so xschem's `.subckt` line lists them swapped),
`CELL-labels-swapped` (two port labels' indices swapped in the layout, Magic's `port index`),
and `CELL-{w,l}[-below]-{past,inside}` (one device's W or L in the schematic on a 0.1 nm grid,
the first value past netgen's tolerance and the last inside it, above and below the layout's).

Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then its
header lines: `# breaks:` what it breaks (`nothing:` for a just-inside
twin), `# cell:` the cell, `# on:` schematic or layout, `# lvs:` fail or pass, `# says: {GLOB}`
(each must match the LVS item's reason, Tcl `string match`), `# not: {GLOB}` (none may).
The edit follows the header. On a schematic: `swap PIN PIN` (the two pin symbols' lines trade
places in the file; each keeps its position and wire) and `prop DEVICE KEY VALUE` (the
device's attribute line `KEY=...` set to VALUE). On a layout: Magic commands, internal units
(5 nm), run as tests/cases/lab1's are (`::t::damage`).
