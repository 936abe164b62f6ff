# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a child cell whose use gives a box reaching x = 2e9 internal units (Magic crashes on it)
# items: height
# expect: height zero *reaches 1e+07 um*a child cell's box, line 8*
put kid.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal2 >>\nrect 0 0 100 100\n<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use kid kid_0\ntimestamp 0\ntransform 1 0 100 0 1 100\nbox 0 0 2000000000 100\n<< nwell >>"] [ref]]
