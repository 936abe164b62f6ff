# sky130_ar_sc_hd__stkinv_2

Y = !A (lab 01_stkinv); pins A, Y, VGND, VNB, VPB, VPWR; footprint `sky130_ar_sc_hd__stkinv`.
Beside it, the kit peer `sky130_fd_sc_hd__inv_2` **characterised the same way here** (its own
layout extracted with R and C, the same ngspice decks); no figure is taken from the kit's Liberty.

Conditions: extracted layout (grader/magic/extract.tcl, ARLUNE_MODE=sim), ngspice with the
sky130 models; corners tt_025C_1v80 (tt, 25 C, 1.80 V) and ss_100C_1v60 (ss, 100 C, 1.60 V).
Timing and energy at input slew 122.5 ps (20-80 %) and load 12.87 fF
(the grid's 4th slew and load); delay 50 % to 50 %, transition 20-80 %, each edge from the DC state
(char/README.md). Figures are generated (make datasheet) and checked
against the hand-written bench char/bench/ by tests/23-datasheet.test.

| figure | unit | corner | sky130_ar_sc_hd__stkinv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---:|---:|---:|
| Area `area` | um2 | - | 7.507 | 3.754 | 2.0 |
| Input capacitance A `capacitance` | fF | tt_025C_1v80 | 9.336 | 4.701 | 1.99 |
| Input capacitance A `capacitance` | fF | ss_100C_1v60 | 9.032 | 4.598 | 1.96 |
| Delay A fall to Y rise `cell_rise` | ps | tt_025C_1v80 | 307.7 | 122.9 | 2.5 |
| Delay A fall to Y rise `cell_rise` | ps | ss_100C_1v60 | 440.1 | 152.1 | 2.89 |
| Delay A rise to Y fall `cell_fall` | ps | tt_025C_1v80 | 153.5 | 72.55 | 2.12 |
| Delay A rise to Y fall `cell_fall` | ps | ss_100C_1v60 | 231.4 | 97.71 | 2.37 |
| Y rise transition `rise_transition` | ps | tt_025C_1v80 | 262.0 | 88.26 | 2.97 |
| Y rise transition `rise_transition` | ps | ss_100C_1v60 | 397.2 | 115.1 | 3.45 |
| Y fall transition `fall_transition` | ps | tt_025C_1v80 | 103.9 | 51.45 | 2.02 |
| Y fall transition `fall_transition` | ps | ss_100C_1v60 | 180.5 | 60.89 | 2.96 |
| Switching energy per cycle (both edges, load included) `cycle_energy` | fJ | tt_025C_1v80 | 54.62 | 50.55 | 1.08 |
| Switching energy per cycle (both edges, load included) `cycle_energy` | fJ | ss_100C_1v60 | 43.62 | 40.57 | 1.08 |
| Leakage A=0 total `leakage_total(!A)` | pW | tt_025C_1v80 | 0.002758 | 0.4083 | 0.00676 |
| Leakage A=0 total `leakage_total(!A)` | pW | ss_100C_1v60 | 1.317 | 10.43 | 0.126 |
| ... channel `leakage_channel(!A)` | pW | tt_025C_1v80 | 0.001028 | 0.4072 | 0.00252 |
| ... channel `leakage_channel(!A)` | pW | ss_100C_1v60 | 0.002411 | 9.009 | 0.000268 |
| ... drain-body `leakage_body(!A)` | pW | tt_025C_1v80 | 0.001730 | 0.001082 | 1.6 |
| ... drain-body `leakage_body(!A)` | pW | ss_100C_1v60 | 1.315 | 1.418 | 0.927 |
| Leakage A=1 total `leakage_total(A)` | pW | tt_025C_1v80 | 0.07608 | 5.414 | 0.0141 |
| Leakage A=1 total `leakage_total(A)` | pW | ss_100C_1v60 | 1.080 | 3.145 | 0.344 |
| ... channel `leakage_channel(A)` | pW | tt_025C_1v80 | 0.00002731 | 0.01646 | 0.00166 |
| ... channel `leakage_channel(A)` | pW | ss_100C_1v60 | 0.001787 | 1.387 | 0.00129 |
| ... drain-body `leakage_body(A)` | pW | tt_025C_1v80 | 0.07605 | 5.397 | 0.0141 |
| ... drain-body `leakage_body(A)` | pW | ss_100C_1v60 | 1.079 | 1.757 | 0.614 |
| Leakage, mean of states `cell_leakage` | pW | tt_025C_1v80 | 0.03942 | 2.911 | 0.0135 |
| Leakage, mean of states `cell_leakage` | pW | ss_100C_1v60 | 1.199 | 6.786 | 0.177 |

Leakage split: channel = through the off transistors' channels; drain-body = reverse
junction (and GIDL) current of the drains into the wells, i.e. current into VPB plus current out
of VNB, times VDD (gmin 1e-18 S so the simulator adds no junction current of its own).
Switching energy per cycle: energy drawn from VPWR and VPB over one rising and one falling
output edge into the stated load (the Liberty's internal_power rise + fall + C_load*VDD^2).
