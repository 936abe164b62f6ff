Damaged copies of the views: `lef_*.tcl`, `verilog_*.tcl` and `mag_gds_file.tcl` define
`damage IN OUT`, which tests/20-lef.test, 22-verilog.test and 25-xor.test run on a copy;
`lib_footprint_*.tcl` are an edit of a copy of the tt Liberty's text (tests/27-footprint.test);
`gds_*.py` are KLayout scripts that write a damaged copy of a GDS (tests/25-xor.test).
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then
its `# breaks:` line: the test damages a copy, never the product.  `::t::casehead` reads the
footprint cases and refuses one without that first line; tests/01-runner.test checks it on
every case (`::t::casefirst`, tests/testlib.tcl).
