# sky130_ar_sc_hd__stkinv_1

Stacked (two-high) inverter, Y = !A; pins A, Y, VPWR, VGND, VPB, VNB.
Beside it, the kit peer `sky130_fd_sc_hd__inv_1` **characterised the same way here** (its own
layout extracted with R and C, the same ngspice decks); no figure is taken from the kit's Liberty.

Conditions: extracted layout (grader/magic/extract.tcl, ARLUNE_MODE=sim), ngspice with the
sky130 models; corners tt_025C_1v80 (tt, 25 C, 1.80 V) and ss_100C_1v60 (ss, 100 C, 1.60 V).
Timing and energy at input slew 122.5 ps (20-80 %) and load 9.521 fF;
delay 50 % to 50 %, transition 20-80 %. Figures are generated (make datasheet) and checked
against the hand-written bench char/bench/ by tests/23-datasheet.test.

| figure | unit | corner | sky130_ar_sc_hd__stkinv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---:|---:|---:|
| Area `area` | um2 | - | 5.005 | 3.754 | 1.33 |
| Input capacitance A `capacitance` | fF | tt_025C_1v80 | 5.065 | 2.610 | 1.94 |
| Input capacitance A `capacitance` | fF | ss_100C_1v60 | 4.913 | 2.558 | 1.92 |
| Delay A fall to Y rise `cell_rise` | ps | tt_025C_1v80 | 402.3 | 152.2 | 2.64 |
| Delay A fall to Y rise `cell_rise` | ps | ss_100C_1v60 | 586.2 | 193.2 | 3.03 |
| Delay A rise to Y fall `cell_fall` | ps | tt_025C_1v80 | 190.5 | 89.02 | 2.14 |
| Delay A rise to Y fall `cell_fall` | ps | ss_100C_1v60 | 296.8 | 117.5 | 2.53 |
| Y rise transition `rise_transition` | ps | tt_025C_1v80 | 383.9 | 126.8 | 3.03 |
| Y rise transition `rise_transition` | ps | ss_100C_1v60 | 584.6 | 172.0 | 3.4 |
| Y fall transition `fall_transition` | ps | tt_025C_1v80 | 152.4 | 63.44 | 2.4 |
| Y fall transition `fall_transition` | ps | ss_100C_1v60 | 266.3 | 82.53 | 3.23 |
| Switching energy per cycle (both edges, load included) `cycle_energy` | fJ | tt_025C_1v80 | 39.30 | 37.83 | 1.04 |
| Switching energy per cycle (both edges, load included) `cycle_energy` | fJ | ss_100C_1v60 | 31.26 | 30.31 | 1.03 |
| Leakage A=0 total `leakage_total(!A)` | pW | tt_025C_1v80 | 0.001987 | 0.2048 | 0.00971 |
| Leakage A=0 total `leakage_total(!A)` | pW | ss_100C_1v60 | 1.616 | 6.552 | 0.247 |
| ... channel `leakage_channel(!A)` | pW | tt_025C_1v80 | 0.0004994 | 0.2034 | 0.00246 |
| ... channel `leakage_channel(!A)` | pW | ss_100C_1v60 | 0.001200 | 4.504 | 0.000266 |
| ... drain-body `leakage_body(!A)` | pW | tt_025C_1v80 | 0.001488 | 0.001368 | 1.09 |
| ... drain-body `leakage_body(!A)` | pW | ss_100C_1v60 | 1.615 | 2.047 | 0.789 |
| Leakage A=1 total `leakage_total(A)` | pW | tt_025C_1v80 | 0.03916 | 2.708 | 0.0145 |
| Leakage A=1 total `leakage_total(A)` | pW | ss_100C_1v60 | 2.756 | 3.788 | 0.728 |
| ... channel `leakage_channel(A)` | pW | tt_025C_1v80 | 0.00001093 | 0.008229 | 0.00133 |
| ... channel `leakage_channel(A)` | pW | ss_100C_1v60 | 0.0008901 | 0.6937 | 0.00128 |
| ... drain-body `leakage_body(A)` | pW | tt_025C_1v80 | 0.03915 | 2.700 | 0.0145 |
| ... drain-body `leakage_body(A)` | pW | ss_100C_1v60 | 2.755 | 3.095 | 0.89 |
| Leakage, mean of states `cell_leakage` | pW | tt_025C_1v80 | 0.02057 | 1.456 | 0.0141 |
| Leakage, mean of states `cell_leakage` | pW | ss_100C_1v60 | 2.186 | 5.170 | 0.423 |

Leakage split: channel = through the off transistors' channels; drain-body = reverse
junction (and GIDL) current of the drains into the wells, i.e. current into VPB plus current out
of VNB, times VDD (gmin 1e-18 S so the simulator adds no junction current of its own).
Switching energy per cycle: energy drawn from VPWR and VPB over one rising and one falling
output edge into the stated load (the Liberty's internal_power rise + fall + C_load*VDD^2).
