# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: 20,000 rectangles on locali (the limit), the extra ones tiny and apart, right of the cell
# items: height
# expect: height full *
set t [ref]
put $cell.mag [withrects $t locali [rects [expr {20000 - [count $t locali]}] 600 0 6 6 12 200]]
