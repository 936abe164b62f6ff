# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a cell three times as wide as the reference (12 sites)
# items: area
# expect: area zero *12 sites wide; the reference is 4*
put $cell.mag [string map [list "FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 1104 544"] [ref]]
