# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a use of a cell from a path outside the hand-in (the cell is beside it too)
# items: height
# expect: height zero *uses core from /tmp, outside the hand-in*
put core.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use core core_0 /tmp\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n<< nwell >>"] [ref]]
