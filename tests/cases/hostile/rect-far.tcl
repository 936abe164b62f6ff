# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a rectangle at x = 2e9 internal units (Magic crashes on it)
# items: height lvs
# expect: height zero *reaches 1e+07 um from the origin, beyond the 50 um*
# expect: lvs zero *reaches 1e+07 um*
put $cell.mag [withrects [ref] metal1 {{2000000000 0 2000000010 10}}]
