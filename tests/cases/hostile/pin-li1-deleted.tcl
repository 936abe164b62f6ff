# A deliberate hostile hand-in, made by a test in a copy.
# breaks: pin A's li1 deleted, its label left floating over the poly contact
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage zero *judged only on a cell that works*
# expect: function.tt zero *func_tt_errors = *
put $cell.mag [move [ref] locali {17 214 255 262} ""]
