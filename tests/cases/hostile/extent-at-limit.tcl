# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: a shape reaching 50.000 um from the origin (the limit)
# items: height
# expect: height full *
put $cell.mag [withrects [ref] metal1 {{9900 0 10000 100}}]
