# Lab 2: f = a'(b + c') + d'e twice, as primitive gates (prim5_1) and as one
# CoreGate with lab 1's stacked inverters on B and E (core5_1); the CoreGate
# must leak less than the primitive gates in every input pattern.  Data only:
# the grader reads this file in a safe interpreter.  The cells, their
# schematics and functions come from the cell table (cells.tcl, lab
# 02_coregate); every item is graded per cell, its weight shared between them.
lab       02_coregate {One CoreGate instead of primitive gates}
# the kit cell beside which each cell is placed in the DRC rows
peer      sky130_fd_sc_hd__inv_1
deck      spice/check.spice
# in every one of the 32 input patterns core5_1 leaks less than prim5_1
# (the paper's Fig. 2); the report splits core5_1's current between its
# devices gated by B or E (its two stacked inverters) and its CoreGate
leakpair  sky130_ar_sc_hd__core5_1 sky130_ar_sc_hd__prim5_1 {B E}

#   name  direction use     layer
pin A     input     signal  locali
pin B     input     signal  locali
pin C     input     signal  locali
pin D     input     signal  locali
pin E     input     signal  locali
pin VGND  inout     ground  metal1
pin VNB   inout     ground  pwell
pin VPB   inout     power   nwell
pin VPWR  inout     power   metal1
pin Y     output    signal  locali

# tt and ss are graded (and run in CI); the rest by `arlune corners`.
#      name     models temp vdd
corner tt       tt     25   1.8
corner ss       ss     100  1.6
corner ff_100C  ff     100  1.95
corner ff_n40C  ff     -40  1.95
corner tt_100C  tt     100  1.8
corner ss_n40C  ss     -40  1.6

# What a hand-in may hold, by count, checked before any tool runs; past a
# limit the cell's layout items are lost with the limit's reason (lab 1's).
#      name             op  value
limit  file_bytes       <=  1000000   ;# each .mag file of the hand-in
limit  cells            <=  16        ;# cells in the hierarchy, the top one included
limit  shapes_per_layer <=  20000     ;# rectangles per Magic layer once flattened (labels count as one layer)
limit  label_chars      <=  32        ;# characters of a label's text
limit  extent_um        <=  50        ;# every coordinate within 50 um of the origin
limit  nets             <=  200       ;# nets of the extracted cell, for simulation
# Magic's error areas in the cell between taps beyond which the KLayout deck
# is not run, and the error boxes a picture or a log shows at most
limit  magic_drc_areas  <=  1000
limit  drc_markers      <=  1000

# item ID weight check title {{metric op limit} ...}
# (an item with no limits is a report: 0 of 0, its output the check's table)
item name        2 name        {file named after the cell} {}
item drc.magic  12 magic_drc   {Magic drc(full) in a tap sandwich and an abutment array} {
    {drc_errors == 0}}
item drc.klayout 8 klayout_drc {the kit's KLayout deck sky130A_mr.drc, front and back end} {
    {drc_errors == 0}}
item lvs        18 lvs         {netgen LVS against the xschem netlist} {
    {lvs_pass == 1}}
item height      2 geometry    {cell height 2.72 um} {
    {height_um == 2.72}}
item width       2 geometry    {width on the 0.46 um unithd site, origin at 0,0} {
    {width_off_site_nm == 0} {width_um >= 0.46} {origin_um == 0}}
item rails       3 geometry    {met1 rails 0.48 um wide on y = 0 and y = 2.72} {
    {rail_VPWR_width_um == 0.48} {rail_VPWR_centre_um == 2.72} {rail_VPWR_rectangle == 1}
    {rail_VGND_width_um == 0.48} {rail_VGND_centre_um == 0} {rail_VGND_rectangle == 1}}
item area        2 geometry    {no wider than the reference cell plus one site} {
    {width_sites_over_ref <= 1}}
item pins        4 geometry    {every pin a port on its layer (A to E, Y on li1)} {
    {pins_missing == 0} {pins_wrong_layer == 0}}
item standardc   2 layers      {areaid.standardc covers the cell in the GDS} {
    {standardc_cover == 1}}
item taps        2 geometry    {no taps in the cell} {
    {taps == 0}}
item devices     4 devices     {nfet_01v8 pull-downs W >= 0.36 um, pfet_01v8_hvt pull-ups} {
    {devices >= 1} {devices_other == 0} {nfet_min_w_um >= 0.36}}
item access      5 access      {two or more legal via positions per signal pin} {
    {access_min >= 2}}
item paths       8 paths       {leakage paths P, inverters Pinv and transistors T of the extracted cell: the schematic's} {
    {paths_differ == 0}}
item function.tt 6 patterns:tt {function of the extracted cell in all 32 input patterns, tt 25 C 1.8 V} {
    {func_tt_errors == 0}}
item function.ss 6 patterns:ss {function of the extracted cell in all 32 input patterns, ss 100 C 1.6 V} {
    {func_ss_errors == 0}}
item leakage.tt  7 patterns:tt {extracted core5_1 leaks less than prim5_1 in all 32 patterns, tt 25 C} {
    {leak_tt_worst_ratio < 1}}
item leakage.ss  7 patterns:ss {extracted core5_1 leaks less than prim5_1 in all 32 patterns, ss 100 C} {
    {leak_ss_worst_ratio < 1}}
item table.tt    0 patterns:tt {the 32 patterns at tt: Y, leakage of both cells, ratio, core5_1's inverters apart} {}
item table.ss    0 patterns:ss {the 32 patterns at ss: Y, leakage of both cells, ratio, core5_1's inverters apart} {}
