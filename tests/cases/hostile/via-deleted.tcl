# A deliberate hostile hand-in, made by a test in a copy.
# breaks: every mcon (viali) deleted: the rails touch nothing
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage zero *judged only on a cell that works*
# expect: function.tt zero *func_tt_errors = *
put $cell.mag [without [ref] viali]
