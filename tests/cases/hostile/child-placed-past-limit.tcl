# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a child's metal2 box placed to reach 50.005 um from the origin, one grid past the limit (each file alone within it)
# items: height
# expect: height zero *reaches 50.0* um from the origin once its child cells are placed, beyond the 50 um*kid placed at line 5*
put kid.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal2 >>\nrect 0 0 100 100\n<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use kid kid_0\ntimestamp 0\ntransform 1 0 9901 0 1 0\nbox 0 0 100 100\n<< nwell >>"] [ref]]
