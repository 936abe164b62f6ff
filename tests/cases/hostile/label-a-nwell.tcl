# A deliberate hostile hand-in, made by a test in a copy.
# breaks: pin A's label on nwell, outside the nwell
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage zero *judged only on a cell that works*
# expect: function.tt zero *func_tt_errors = *
put $cell.mag [relabel [ref] A nwell]
