# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a 900,000-byte line Magic cannot read (under the file limit): the reason quotes a little of it
# items: height lvs
# expect: height zero *could not be read: line 5: unexpected 'zzzzzzzzzz*... (900000 characters)*
# expect: lvs zero *could not be read*
put $cell.mag [string map [list "<< nwell >>\n" "[string repeat z 900000]\n<< nwell >>\n"] [ref]]
