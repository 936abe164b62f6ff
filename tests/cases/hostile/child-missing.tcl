# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a use of a cell that is not in the hand-in
# items: height lvs name
# expect: height zero *line 5 of *uses core, which is not in the hand-in*
# expect: lvs zero *uses core, which is not in the hand-in*
# expect: name full *
put $cell.mag [string map [list "<< nwell >>" "use core core_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n<< nwell >>"] [ref]]
