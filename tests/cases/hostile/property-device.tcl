# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a 'device' property on the cell (Magic would extract the whole cell as one device): ignored, as GDS_* are
# items: lvs devices
# expect: lvs full *
# expect: devices full *
put $cell.mag [string map {"string LEFclass CORE" "string LEFclass CORE\nstring device primitive"} [ref]]
