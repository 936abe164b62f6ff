# A deliberate hostile hand-in, made by a test in a copy.
# breaks: 1,000 Magic error areas between taps (the limit): the KLayout deck still runs
# items: drc.klayout
# expect: drc.klayout zero *KLayout sky130A_mr.drc on the cell between two taps*
put $cell.mag [withrects [ref] metal1 [rects 1000 600 100 28 60 100 32]]
