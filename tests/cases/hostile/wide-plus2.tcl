# A deliberate hostile hand-in, made by a test in a copy.
# breaks: two sites wider than the reference (6 sites), one past the area limit
# items: area
# expect: area zero *6 sites wide; the reference is 4*
put $cell.mag [string map [list "FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 552 544"] [ref]]
