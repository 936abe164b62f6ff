# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: one site wider than the reference (5 sites)
# items: area
# expect: area full *
put $cell.mag [string map [list "FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 460 544"] [ref]]
