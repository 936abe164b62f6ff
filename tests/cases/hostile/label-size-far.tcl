# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label's text 2e9 internal units high
# items: height
# expect: height zero *reaches 1e+07 um*a label's text size, line*
put $cell.mag [string map {"FreeSans 200 0 0 0 A" "FreeSans 2000000000 0 0 0 A"} [ref]]
