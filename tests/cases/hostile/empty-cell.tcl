# A deliberate hostile hand-in, made by a test in a copy.
# breaks: an empty cell as Magic saves it (load X; save X)
# items: height lvs name
# expect: height zero *the layout is empty*
# expect: lvs zero *the layout is empty*
# expect: name full *
put $cell.mag "magic\ntech sky130A\ntimestamp 0\n<< end >>\n"
