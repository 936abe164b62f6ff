# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a MASKHINTS_HVTP rectangle reaching x = 2e9 internal units (Magic crashes on it)
# items: height lvs
# expect: height zero *reaches 1e+07 um*the MASKHINTS_HVTP property, line*
# expect: lvs zero *reaches 1e+07 um*
put $cell.mag [string map {"MASKHINTS_HVTP 0 250 368 544" "MASKHINTS_HVTP 0 250 2000000000 544"} [ref]]
