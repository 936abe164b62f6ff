# A deliberate test bug, planted by a test in a copy.
# breaks: B's and E's stacked inverters swapped: each drives the other's devices in the CoreGate (the same devices and nets; only the pins B and E trade places)
# cell: sky130_ar_sc_hd__core5_1
# lose: lvs function.tt
# keep: paths
# says: lvs {*Final result:*}
# says: function.tt {func_tt_errors = *, needs == 0: tt: * of 32 patterns (ABCDE) wrong (Y at DC / in the transient*): * Y */* V, f = *}
box 233 359 287 393
erase locali
box 817 215 871 249
erase locali
box 191 215 225 249
paint viali
box 771 215 805 249
paint viali
box 179 209 817 255
paint metal1
box 421 289 455 323
paint viali
box 879 289 913 323
paint viali
box 409 283 925 329
paint metal1
