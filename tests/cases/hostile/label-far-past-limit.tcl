# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label reaching 50.005 um from the origin, one grid past the limit
# items: height
# expect: height zero *reaches 50.0* um from the origin, beyond the 50 um*a label, line*
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel metal2 9900 0 10001 0 0 far\n"] [ref]]
