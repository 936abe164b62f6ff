Damaged copies of the committed Liberty files and datasheets, made at test time from each
`.case` by damage.tcl (its header gives the format), for tests/21-liberty.test (`libcmp-*`),
23-datasheet.test (`ds-*`), 24-independent.test (`bench-*`) and 26-history.test (`hist-*`).
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then
its `# breaks:` line: the test damages a copy, never the product.  `::damage::load` refuses a
case without that first line (`::t::casefirst`, tests/testlib.tcl).  damage.tcl is the cases'
reader, not a case.
