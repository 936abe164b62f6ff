# A deliberate hostile hand-in, made by a test in a copy.
# breaks: two child cells that use each other
# items: height
# expect: height zero *uses itself*
set u "use %s %s_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n"
put a.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[format $u b b]<< end >>\n"
put b.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[format $u a a]<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "[format $u a a]<< nwell >>"] [ref]]
