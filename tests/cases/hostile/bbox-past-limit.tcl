# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a FIXED_BBOX reaching 50.005 um from the origin, one grid past the limit
# items: height lvs
# expect: height zero *reaches 50.0* um from the origin, beyond the 50 um*FIXED_BBOX*
# expect: lvs zero *reaches 50.0* um*
put $cell.mag [string map {"FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 368 10001"} [ref]]
