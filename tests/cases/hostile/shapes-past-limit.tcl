# A deliberate hostile hand-in, made by a test in a copy.
# breaks: 20,001 rectangles on locali, one past the limit
# items: height
# expect: height zero *holds 20001 shapes on locali once flattened, more than the 20000*
set t [ref]
put $cell.mag [withrects $t locali [rects [expr {20001 - [count $t locali]}] 600 0 6 6 12 200]]
