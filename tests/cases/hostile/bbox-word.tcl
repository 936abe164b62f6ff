# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a word in FIXED_BBOX
# items: width drc.klayout
# expect: width zero *FIXED_BBOX '0 0 wide 544' is not four integers*
# expect: drc.klayout zero *FIXED_BBOX '0 0 wide 544'*
put $cell.mag [string map [list "FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 wide 544"] [ref]]
