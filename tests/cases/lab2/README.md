Damaged and just-past copies of lab 2's references, made at test time by
tests/18-lab2-grade.test: each `.tcl` is a few Magic commands run on a copy of
`labs/02_coregate/ref/CELL.mag` (internal units, 5 nm; the coordinates are those of
`ref/draw_prim5.tcl` and `ref/draw_core5.tcl`, as tests/18-lab2-prim5.test and
18-lab2-core5.test use them), then saved and handed in alone.
Header lines: `# breaks:` what it breaks, `# cell:` the cell, `# lose:` items that must lose
points with a reason, `# keep:` items that must keep full marks (the other side of a limit),
`# says: ID {GLOB}` the reason of item ID must match GLOB (Tcl `string match`).
A cell handed in alone is compared for its leakage with the lab's reference of the other cell.
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then its
`# breaks:` line: the edit is applied by the test to a copy of the reference, never to the
product.  `::t::casehead` (tests/testlib.tcl) refuses a case without that first line.
