# A deliberate hostile hand-in, made by a test in a copy.
# breaks: one pfet's channel redrawn as poly (extresist puts a negative capacitance on a node of the gate's poly)
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage zero *judged only on a cell that works*
# expect: function.tt zero *func_tt_errors = *
put $cell.mag [move [ref] scpmoshvt {136 297 186 497} poly]
