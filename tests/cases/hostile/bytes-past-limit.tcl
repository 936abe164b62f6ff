# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a file of 1,000,001 bytes, one past the limit
# items: height
# expect: height zero *is 1000001 bytes, more than the 1000000 the lab allows*
set t [ref]
put $cell.mag "$t[string repeat \n [expr {1000001 - [string length $t]}]]"
