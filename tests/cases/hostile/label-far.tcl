# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a label at x = 2e9 internal units, on no shape
# items: height lvs
# expect: height zero *reaches 1e+07 um from the origin*a label, line*
# expect: lvs zero *reaches 1e+07 um*
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel metal2 2000000000 0 2000000000 0 0 far\n"] [ref]]
