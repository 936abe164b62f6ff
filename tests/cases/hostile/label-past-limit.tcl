# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label of 33 characters, one past the limit
# items: height
# expect: height zero *a label of 33 characters, more than the 32*
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel locali 17 214 51 248 0 [string repeat n 33]\n"] [ref]]
