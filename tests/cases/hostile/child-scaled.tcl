# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a child placed with a transform that scales it 1000 times (Magic reads no such use: the rest of the file is lost)
# items: height
# expect: height zero *could not be read: line 7: a transform that scales or skews*
put kid.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal2 >>\nrect 0 0 100 100\n<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use kid kid_0\ntimestamp 0\ntransform 1000 0 100 0 1000 100\nbox 0 0 100 100\n<< nwell >>"] [ref]]
