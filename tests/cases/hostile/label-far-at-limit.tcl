# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: a label reaching 50.000 um from the origin (the limit), on no shape
# items: height
# expect: height full *
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel metal2 9900 0 10000 0 0 far\n"] [ref]]
