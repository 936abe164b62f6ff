# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing the limit refuses: a child's metal2 box placed to reach 50.000 um from the origin (each file alone within it)
# items: height
# expect: height full *
put kid.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal2 >>\nrect 0 0 100 100\n<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use kid kid_0\ntimestamp 0\ntransform 1 0 9900 0 1 0\nbox 0 0 100 100\n<< nwell >>"] [ref]]
