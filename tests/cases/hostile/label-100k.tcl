# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label of 100,000 characters (Magic loses the lines after it)
# items: height drc.magic
# expect: height zero *a label of 100000 characters, more than the 32*
# expect: drc.magic zero *a label of 100000 characters*
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel locali 17 214 51 248 0 [string repeat x 100000]\n"] [ref]]
