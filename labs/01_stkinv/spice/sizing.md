# sky130_ar_sc_hd__stkinv_1: sizing for leakage

**Chosen sizes:** 2x `nfet_01v8` W=0.42 L=0.18 and 2x `pfet_01v8_hvt` W=1.0 L=0.25.
The cell is 1.84 um wide (4 unithd sites).

Reproduce the tables (about 30 s, one ngspice thread):

    tclsh labs/01_stkinv/spice/sweep.tcl build/cell/sweep \
        build/.../ext_sky130_fd_sc_hd__inv_1.spice build/.../ext_sky130_ar_sc_hd__stkinv_1.spice

The two extra netlists come from Magic (`extract all; ext2spice cthresh 0 rthresh 0;
ext2spice subcircuit top on; ext2spice`), run on the kit's `inv_1.mag` and on `ref/`.
The sweep's own candidates use the junction areas of `ref/draw.tcl`: each contacted end
is 0.265 um long, and each device gets half of the shared middle node, as in Magic's
extraction. At the chosen size these numbers match the extracted layout exactly.

## How the leakage is measured

- DC operating point with A = 0 and A = VDD.
- Each cell has its own VPWR, VPB, VGND and VNB sources.
- supply = I(VPWR) + I(VPB).
- In the off stack, the current at the rail side is the channel part:
  - A=0: I(VGND) is the channel part, I(VNB) the drain-to-body part.
  - A=1: I(VPWR) is the channel part, I(VPB) the drain-to-body part.

**GMIN sets a floor.** The measured "~1.8 pA drain-to-body current, whatever the size"
does not come from the devices. ngspice puts GMIN (1e-12 S by default) across every
BSIM4 junction. The drain-to-body part therefore has a floor of 1e-12 x VDD:

| corner | VDD | floor |
|---|---|---|
| tt | 1.8 V | 1.80 pA |
| ss | 1.6 V | 1.60 pA |
| ff | 1.95 V | 1.95 pA |

The difference between the gmin=1e-12 and gmin=1e-18 runs below equals this floor
exactly. Both inv_1 and the stack have exactly one junction reverse-biased to the full
VDD (the NMOS drain on Y at A=0). So under the default GMIN, the best possible A=0 ratio
at tt is 1.80/1.914 = 0.940.

The lab bench `check.spice` uses `gmin=1e-18`, which shows the real device currents.
Both settings are reported below.

## Sweep: ratio to extracted inv_1 (A=0 / A=1)

The NMOS rows keep the PMOS at 2x 1.0/0.25. The PMOS rows keep the NMOS at 2x 0.42/0.18.

| cand (W/L um) | tt gmin 1e-12 | tt gmin 1e-18 | ss 100C 1e-18 | ff 100C 1e-18 |
|---|---|---|---|---|
| N 0.42/0.15 | 0.952 / 0.551 | 0.027 / 0.014 | 0.255 / 0.724 | 0.095 / 0.008 |
| N 0.42/0.17 | 0.944 / 0.551 | 0.012 / 0.014 | 0.236 / 0.724 | 0.080 / 0.008 |
| **N 0.42/0.18** | **0.942 / 0.551** | **0.009 / 0.014** | **0.235 / 0.724** | **0.072 / 0.008** |
| N 0.42/0.19 | 0.945 / 0.551 | 0.017 / 0.014 | 0.270 / 0.724 | 0.063 / 0.008 |
| N 0.42/0.20 | 0.949 / 0.551 | 0.034 / 0.014 | 0.305 / 0.724 | 0.081 / 0.008 |
| N 0.42/0.25 | 0.986 / 0.551 | 0.413 / 0.014 | 0.741 / 0.724 | 0.208 / 0.008 |
| N 0.42/0.50 | 0.972 / 0.551 | 0.411 / 0.014 | 0.604 / 0.724 | 0.129 / 0.008 |
| N 0.50/0.18 | 0.958 / 0.551 | 0.063 / 0.014 | 0.310 / 0.724 | 0.139 / 0.008 |
| N 0.55/0.15 | 0.962 / 0.551 | 0.058 / 0.014 | 0.455 / 0.724 | 0.078 / 0.008 |
| N 0.55/0.18 | 0.982 / 0.551 | 0.184 / 0.014 | 0.442 / 0.724 | 0.197 / 0.008 |
| N 0.65/0.15 | 0.968 / 0.551 | 0.087 / 0.014 | 0.569 / 0.724 | 0.135 / 0.008 |
| N 0.65/0.25 | 0.968 / 0.551 | 0.214 / 0.014 | 0.651 / 0.724 | 0.124 / 0.008 |
| P 0.42/0.15 | 0.942 / 1.226 | 0.008 / 1.495 | 0.235 / 0.715 | 0.064 / 0.057 |
| P 0.42/0.25 | 0.942 / 1.089 | 0.009 / 1.196 | 0.235 / 0.660 | 0.072 / 0.021 |
| P 0.55/0.25 | 0.942 / 0.973 | 0.009 / 0.940 | 0.235 / 0.675 | 0.072 / 0.018 |
| P 0.84/0.15 | 0.942 / 0.990 | 0.008 / 0.975 | 0.235 / 0.860 | 0.064 / 0.059 |
| P 0.84/0.25 | 0.942 / 0.585 | 0.009 / 0.088 | 0.235 / 0.660 | 0.072 / 0.008 |
| P 1.0/0.15 | 0.942 / 1.000 | 0.008 / 0.997 | 0.235 / 0.921 | 0.064 / 0.058 |
| P 1.0/0.18 | 0.942 / 0.645 | 0.008 / 0.219 | 0.235 / 0.784 | 0.067 / 0.019 |
| P 1.0/0.22 | 0.942 / 0.563 | 0.009 / 0.041 | 0.235 / 0.734 | 0.070 / 0.009 |
| **P 1.0/0.25** | **0.942 / 0.551** | **0.009 / 0.014** | **0.235 / 0.724** | **0.072 / 0.008** |
| P 1.0/0.30 | 0.942 / 0.560 | 0.010 / 0.034 | 0.235 / 0.723 | 0.076 / 0.007 |
| P 1.0/0.35 | 0.942 / 0.574 | 0.010 / 0.063 | 0.235 / 0.727 | 0.080 / 0.008 |

## Why these sizes

- **NMOS 0.42/0.18.** The nfet's subthreshold leakage depends on its model bin and does
  not fall steadily with L. In the 0.18-0.25 bin at W=0.42, the channel part at tt is
  0.0003 pA. For the suggested 0.42/0.15 it is 0.002 pA, and it is 0.046 pA at L=0.25.
  L=0.18 is also the best NMOS choice at ss, and close to the best at ff.
  - L=0.17 and L=0.19 give similar results, so 0.18 is not a bin-edge spike.
  - A wider NMOS only leaks more. Do not use W < 0.42: the model has no bin there.
- **PMOS 1.0/0.25.** The pfet_hvt bins with L < 0.25 and with W < 1.0 carry GIDL at the
  drain on Y (1.5 pA for inv_1's 1.0/0.15, 2.25 pA for 0.42/0.15). The W=1.0, L=0.25 bin
  has almost none, and it gives the lowest A=1 leakage at tt. L=0.30 is marginally better
  only at ff.
- **Drain junctions.** At 25 C the real junction leakage is only ~0.001 pA, so the drain
  area hardly matters there. At 100 C it dominates:
  - The NMOS drain on Y is 0.42 x 0.265 um (AD 0.111 um^2, against inv_1's 0.169), which
    gives A=0 drain-to-body 0.96 pA against 1.28 pA at ss.
  - The PMOS drain on Y already has the minimum length: licon plus the 0.25 um
    diffusion extension that poly.7 requires.

## Final layout, extracted, against extracted inv_1 (pA, supply = VPWR+VPB)

| corner | gmin | A=0 stkinv (chan / d-b) | A=0 inv_1 | ratio | A=1 stkinv (chan / d-b) | A=1 inv_1 | ratio |
|---|---|---|---|---|---|---|---|
| tt 25C 1.8V | 1e-18 | 0.00103 (0.0003 / 0.0008) | 0.114 | 0.009 | 0.0216 (0.00001 / 0.0216) | 1.50 | 0.014 |
| tt 25C 1.8V | 1e-12 | 1.80 (0.00002 / 1.80) | 1.91 | 0.942 | 1.82 (0 / 1.82) | 3.30 | 0.551 |
| ss 100C 1.6V | 1e-18 | 0.962 (0.000001 / 0.962) | 4.09 | 0.235 | 1.73 (0.0006 / 1.73) | 2.39 | 0.724 |
| ss 100C 1.6V | 1e-12 | 2.56 | 5.69 | 0.450 | 3.33 | 3.99 | 0.835 |
| ff 100C 1.95V | 1e-18 | 2.88 (1.25 / 1.63) | 39.8 | 0.072 | 1.92 (0.048 / 1.87) | 246 | 0.008 |
| ff 100C 1.95V | 1e-12 | 4.91 | 41.8 | 0.118 | 3.88 | 247 | 0.016 |

VGND carries the same total: the input draws no current, because the models have no
gate leakage.

**Margin at tt 25 C**

- Physical (gmin 1e-18): A=0 leaks 110x less than inv_1 and A=1 69x less.
- Default GMIN: 5.8 % lower at A=0 (the floor allows at most 6.0 %) and 45 % lower at A=1.

**Cost:** the stack is slower than inv_1. Driving 5 fF at tt:

| cell | tpHL | tpLH | VM |
|---|---|---|---|
| stkinv | 88 ps | 205 ps | 0.76 V |
| inv_1 | 29 ps | 60 ps | 0.79 V |
