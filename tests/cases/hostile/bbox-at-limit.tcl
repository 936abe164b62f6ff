# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing the limit refuses: a FIXED_BBOX reaching 50.000 um from the origin (the limit); its height is wrong, which the height item says
# items: height lvs
# expect: height lost *height_um = 50*
# expect: lvs full *
put $cell.mag [string map {"FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 368 10000"} [ref]]
