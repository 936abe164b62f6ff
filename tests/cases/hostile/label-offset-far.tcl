# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label's text offset 2e9 internal units away (a length Magic reads as the grid's)
# items: height
# expect: height zero *reaches 1e+07 um*a label's text offset, line*
put $cell.mag [string map {"FreeSans 200 0 0 0 A" "FreeSans 200 0 2000000000 0 A"} [ref]]
