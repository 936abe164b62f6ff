# A deliberate test bug, planted by a test in a copy.
# breaks: n1 cut between the OAI21 and the output NAND2 (its met1 opened at x = 3.0 um): the NAND2's n1 gate floats
# cell: sky130_ar_sc_hd__prim5_1
# lose: lvs function.tt
# says: lvs {*Final result:*}
# says: function.tt {func_tt_errors = *, needs == 0: tt: * of 32 patterns (ABCDE) wrong (Y at DC / in the transient*): * Y */* V, f = *}
box 590 358 610 404
erase metal1
