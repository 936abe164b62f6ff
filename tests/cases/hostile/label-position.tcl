# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label position past Magic's nine (0 to 8)
# items: height
# expect: height zero *could not be read: line *label position 9 is not one of Magic's 0 to 8*
put $cell.mag [string map {"flabel locali 85 221 119 255 0 FreeSans" "flabel locali 85 221 119 255 9 FreeSans"} [ref]]
