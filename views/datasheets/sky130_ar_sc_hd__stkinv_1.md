# sky130_ar_sc_hd__stkinv_1

Y = !A (lab 01_stkinv); pins A, Y, VGND, VNB, VPB, VPWR; footprint `sky130_ar_sc_hd__stkinv`.
Beside it, the kit peer `sky130_fd_sc_hd__inv_1` **characterised the same way here** (its own
layout extracted with R and C, the same ngspice decks); no figure is taken from the kit's Liberty.

Conditions: extracted layout (grader/magic/extract.tcl, ARLUNE_MODE=sim), ngspice with the
sky130 models; corners tt_025C_1v80 (tt, 25 C, 1.80 V) and ss_100C_1v60 (ss, 100 C, 1.60 V).
Timing and energy at input slew 122.5 ps (20-80 %) and load 9.521 fF
(the grid's 4th slew and load); delay 50 % to 50 %, transition 20-80 %, each edge from the DC state
(char/README.md). Figures are generated (make datasheet) and checked
against the hand-written bench char/bench/ by tests/23-datasheet.test.

| figure | unit | corner | sky130_ar_sc_hd__stkinv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---:|---:|---:|
| Area `area` | um2 | - | 5.005 | 3.754 | 1.33 |
| Input capacitance A `capacitance` | fF | tt_025C_1v80 | 4.747 | 2.423 | 1.96 |
| Input capacitance A `capacitance` | fF | ss_100C_1v60 | 4.595 | 2.372 | 1.94 |
| Delay A fall to Y rise `cell_rise` | ps | tt_025C_1v80 | 398.2 | 149.9 | 2.66 |
| Delay A fall to Y rise `cell_rise` | ps | ss_100C_1v60 | 579.9 | 190.1 | 3.05 |
| Delay A rise to Y fall `cell_fall` | ps | tt_025C_1v80 | 189.0 | 87.89 | 2.15 |
| Delay A rise to Y fall `cell_fall` | ps | ss_100C_1v60 | 294.1 | 116.0 | 2.54 |
| Y rise transition `rise_transition` | ps | tt_025C_1v80 | 378.4 | 123.7 | 3.06 |
| Y rise transition `rise_transition` | ps | ss_100C_1v60 | 576.2 | 167.6 | 3.44 |
| Y fall transition `fall_transition` | ps | tt_025C_1v80 | 150.3 | 62.47 | 2.41 |
| Y fall transition `fall_transition` | ps | ss_100C_1v60 | 262.6 | 80.86 | 3.25 |
| Switching energy per cycle (both edges, load included) `cycle_energy` | fJ | tt_025C_1v80 | 38.74 | 36.87 | 1.05 |
| Switching energy per cycle (both edges, load included) `cycle_energy` | fJ | ss_100C_1v60 | 30.84 | 29.55 | 1.04 |
| Leakage A=0 total `leakage_total(!A)` | pW | tt_025C_1v80 | 0.001906 | 0.2049 | 0.0093 |
| Leakage A=0 total `leakage_total(!A)` | pW | ss_100C_1v60 | 1.616 | 6.552 | 0.247 |
| ... channel `leakage_channel(!A)` | pW | tt_025C_1v80 | 0.0005115 | 0.2036 | 0.00251 |
| ... channel `leakage_channel(!A)` | pW | ss_100C_1v60 | 0.001200 | 4.505 | 0.000266 |
| ... drain-body `leakage_body(!A)` | pW | tt_025C_1v80 | 0.001394 | 0.001281 | 1.09 |
| ... drain-body `leakage_body(!A)` | pW | ss_100C_1v60 | 1.615 | 2.047 | 0.789 |
| Leakage A=1 total `leakage_total(A)` | pW | tt_025C_1v80 | 0.03902 | 2.708 | 0.0144 |
| Leakage A=1 total `leakage_total(A)` | pW | ss_100C_1v60 | 2.756 | 3.788 | 0.728 |
| ... channel `leakage_channel(A)` | pW | tt_025C_1v80 | 0.00001365 | 0.008228 | 0.00166 |
| ... channel `leakage_channel(A)` | pW | ss_100C_1v60 | 0.0008927 | 0.6937 | 0.00129 |
| ... drain-body `leakage_body(A)` | pW | tt_025C_1v80 | 0.03900 | 2.700 | 0.0144 |
| ... drain-body `leakage_body(A)` | pW | ss_100C_1v60 | 2.755 | 3.095 | 0.89 |
| Leakage, mean of states `cell_leakage` | pW | tt_025C_1v80 | 0.02046 | 1.456 | 0.0141 |
| Leakage, mean of states `cell_leakage` | pW | ss_100C_1v60 | 2.186 | 5.170 | 0.423 |

Leakage split: channel = through the off transistors' channels; drain-body = reverse
junction (and GIDL) current of the drains into the wells, i.e. current into VPB plus current out
of VNB, times VDD (gmin 1e-18 S so the simulator adds no junction current of its own).
Switching energy per cycle: energy drawn from VPWR and VPB over one rising and one falling
output edge into the stated load (the Liberty's internal_power rise + fall + C_load*VDD^2).
