# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a FIXED_BBOX reaching x = 2e9 internal units (Magic crashes on it; the rectangles are all in place)
# items: height lvs
# expect: height zero *reaches 1e+07 um from the origin, beyond the 50 um*the FIXED_BBOX property, line*
# expect: lvs zero *reaches 1e+07 um*
put $cell.mag [string map {"FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 2000000000 544"} [ref]]
