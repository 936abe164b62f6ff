# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label whose text is bytes that are not UTF-8
# items: height
# expect: height zero *the label 'Y\\xff\\xfe' holds*
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel locali 289 221 323 255 0 Y\xff\xfe\n"] [ref]]
