# A deliberate hostile hand-in, made by a test in a copy.
# breaks: FIXED_BBOX written with a decimal point (368.0)
# items: height drc.magic access lvs
# expect: height zero *FIXED_BBOX '0 0 368.0 544' is not four integers*
# expect: drc.magic zero *FIXED_BBOX '0 0 368.0 544' is not four integers*
# expect: access zero *FIXED_BBOX*
# expect: lvs full *
put $cell.mag [string map [list "FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 368.0 544"] [ref]]
