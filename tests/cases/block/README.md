Damaged copies of the block's inputs and reports, read by tests/30-block-spec.test,
31-block-route.test and 32-block-signoff.test (helpers in block/testlib.tcl): edit recipes
applied to a copy of a real report or of the source (`::blk::t::damaged`,
`::blk::t::damaged_source`), SDC copies, report copies that block/check.tcl reads as they
are (it skips lines starting with `#`), KLayout scripts that damage a copy of the GDS, and
recipes for the LVS source and the SPEF.
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.` (an
XML case: `<!-- A deliberate test bug, planted by a test in a copy. -->` after its
`<?xml ...?>` line), then its `# breaks:` line: the test plants the fault in a copy, never in
the product.  `::blk::t::breaks` refuses a case without that first line (`::t::casefirst`,
tests/testlib.tcl).
