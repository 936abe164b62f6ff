# A deliberate test bug, planted by a test in a copy.
# breaks: areaid.standardc: the devices drawn as plain nmos/pmoshvt, so Magic writes no 81/4
# lose: standardc
# keep: devices lvs
tech unlock scnmos
tech unlock scpmoshvt
select top cell
box 0 0 368 544
select area scnmos
box 136 47 172 131
erase scnmos
paint nmos
box 242 47 278 131
erase scnmos
paint nmos
box 136 297 186 497
erase scpmoshvt
paint pmoshvt
box 228 297 278 497
erase scpmoshvt
paint pmoshvt
