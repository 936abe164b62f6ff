Damaged and just-past copies of `labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_2.mag`, in the format of
`tests/cases/lab1/` (a few Magic commands in internal units, 5 nm; `# breaks:`, `# lose:`, `# keep:`).
Each names its cell on a `# cell:` line (tests/11-lab1-damaged.test reads it).
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then its
`# breaks:` line: the edit is applied by the test to a copy of the reference, never to the
product.  `::t::casehead` (tests/testlib.tcl) refuses a case without that first line.
