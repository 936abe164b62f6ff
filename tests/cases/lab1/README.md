Damaged and just-past copies of lab 1's reference, made at test time by
tests/11-lab1-damaged.test: each `.tcl` is a few Magic commands run on a copy of
`labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag` (internal units, 5 nm), then saved.
Header lines: `# breaks:` what it breaks, `# lose:` items that must lose points,
`# keep:` items that must keep full marks (the other side of a limit).
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then its
`# breaks:` line: the edit is applied by the test to a copy of the reference, never to the
product.  `::t::casehead` (tests/testlib.tcl) refuses a case without that first line.
