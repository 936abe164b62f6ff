# A deliberate test bug, planted by a test in a copy.
# breaks: the labels A and D swapped (the extraction is the same circuit, but f is not symmetric in a and d)
# cell: sky130_ar_sc_hd__prim5_1
# lose: lvs function.tt
# keep: paths pins
# says: lvs {*Final result:*}
# says: function.tt {func_tt_errors = *, needs == 0: tt: * of 32 patterns (ABCDE) wrong (Y at DC / in the transient*): * Y */* V, f = *}
box 85 221 119 255
erase labels
box 629 221 663 255
erase labels
box 85 221 119 255
label D FreeSans 25 0 0 0 c locali
port make 4
port class input
port use signal
box 629 221 663 255
label A FreeSans 25 0 0 0 c locali
port make 1
port class input
port use signal
