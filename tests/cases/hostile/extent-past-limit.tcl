# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a shape reaching 50.005 um from the origin, one grid past the limit
# items: height
# expect: height zero *reaches 50.0* um from the origin, beyond the 50 um*
put $cell.mag [withrects [ref] metal1 {{9900 0 10001 100}}]
