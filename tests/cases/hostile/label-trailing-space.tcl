# A deliberate hostile hand-in, made by a test in a copy.
# breaks: one trailing space after the text of label A (Magic keeps it in the name)
# items: height lvs
# expect: height zero *line 120 of *: the label 'A ' holds a space*
# expect: lvs zero *the label 'A ' holds a space*
put $cell.mag [string map [list " 0 0 0 A\n" " 0 0 0 A \n"] [ref]]
