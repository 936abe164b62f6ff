# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a child's timestamp that is a word (Magic reads no such use: the rest of the file is lost)
# items: height
# expect: height zero *could not be read: line 6: bad timestamp*
put kid.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal2 >>\nrect 0 0 100 100\n<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use kid kid_0\ntimestamp soon\ntransform 1 0 100 0 1 100\nbox 0 0 100 100\n<< nwell >>"] [ref]]
