# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a child of 1,000 li1 boxes placed as a 5 x 5 array: 25,000 boxes once flattened
# items: height
# expect: height zero *holds 25* shapes on locali once flattened, more than the 20000*
put tiny.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< locali >>\n[rectlines [rects 1000 0 0 4 4 8 40]]<< end >>\n"
put $cell.mag [string map [list "<< nwell >>" "use tiny tiny_0\narray 0 4 400 0 4 400\ntimestamp 0\ntransform 1 0 1000 0 1 0\nbox 0 0 1 1\n<< nwell >>"] [ref]]
