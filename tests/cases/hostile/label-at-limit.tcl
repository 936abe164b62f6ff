# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: a label of 32 characters (the limit)
# items: height
# expect: height full *
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel locali 17 214 51 248 0 [string repeat n 32]\n"] [ref]]
