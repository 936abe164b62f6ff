# Figures not yet met

The one list of figures Arlune does not meet yet. CI prints it; no release is cut while it
holds a row. Nothing else may be skipped.

| figure | target | measured | where |
|---|---|---|---|
| Lab 2: core5_1 / prim5_1 leakage in the worst input pattern, tt 25 C (the margin a correct student layout has before `leakage.tt` fails) | <= 0.90 in every pattern | 0.984 (pattern 11011; ss 0.871) | `labs/02_coregate/spice/leakage.md`; redraw core5_1's B and E inverters at lab 1's sizes (the report's sweep: about 0.5) and regenerate its views |
