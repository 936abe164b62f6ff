Damaged copies of a cell's simulation netlist (sky130_ar_sc_hd__stkinv_1's unless the case names
another), made at test time by
tests/16-parasitics.test from the cell's sim extraction (grader/magic/extract.tcl) and checked
against its C-only extraction by `::arlune::rc::check` (grader/rcmerge.tcl). A `.case`:

    # breaks: <what the damage breaks>
    cell   CELL                   the cell (default sky130_ar_sc_hd__stkinv_1)
    from   new | old | reduced    CELL.spice (the merged netlist), CELL.rx.spice (extresist's), or the
                                  characteriser's reduction of CELL.spice (::arlune::rc::reduce)
    edit   pair NETA NETB F       multiply every C line between a node of NETA and one of NETB
    edit   largest NETA NETB F    multiply only the largest of them
    edit   net NET F              multiply every C line on a node of NET
    edit   add NODEA NODEB FF     add a capacitor of FF fF
    expect pass | caught WORD ARGS   caught: the check's line `WORD ARGS ...` must say FAIL

Nodes map to nets as the check maps them (NET, NET.tK, NET.nK). `+1.1 %`/`+0.9 %` pairs sit
either side of the check's 1 % limit.

Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, before its
`# breaks:` line: the test damages a copy of the netlist, never the product.  `::rct::load`
refuses a case without that first line (`::t::casefirst`, tests/testlib.tcl).
