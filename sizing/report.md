<!-- made by: tclsh sizing/size.tcl -merge hlm4 hyb (commit 7195750 (dirty)), from build/sizing/ADDER/ -->
# Sizing study (architecture section 8)

Studies: hlm4, hyb. Each part below names the command that made it.

## Answers (copied from each study's part below)

### sulk_fa_hlm4_1

Ratios inside each module (step 1):

| module | kind | optimum of 1.0 .. 1.5 | edge/inside | pick (pickable) | figure at the pick | balance point of 0.5 .. 4.0 | figure there |
|---|---|---|---|---|---|---|---|
| m1 | xor | 1.5 | edge | 1.4 | 69.5 ps | 4.0 | 38.0 ps |
| m2 | static | 1.5 | edge | 1.4 | 0.4643 | 4.0 | 0.0731 |
| m3 | tg | 1.5 | edge | 1.4 | 0.1845 | 2.2 | 0.0042 |
| m4 | tg | 1.5 | edge | 1.4 | 0.1085 | 1.8 | 0.0059 |

Least-PDP module scaling (step 2):

Pick m1 x1.0, m3 x1.0: PDP 18.97 fJ against 18.97 fJ before: not lowered; the iteration stops here.

XOR/XNOR transition criterion (step 3):

Worst: 273.1 ps (XO edge 8 (4->0)); margin 88 ps - worst = -185.1 ps: NOT met.

Beside the paper's ratios (step 4):

| module | paper Wp:Wn | paper Wp/Wn | step-1 pick | final Wp/Wn |
|---|---|---|---|---|
| m1 | 4:3 | 1.33 | 1.4 | 1.40 |
| m2 | 5:4 | 1.25 | 1.4 | 1.40 |
| m3 | 4:3 | 1.33 | 1.4 | 1.40 |
| m4 | - | - | 1.4 | 1.40 |

At the final sizes, beside the kit's fa_1 (step 5):

sky130_fd_sc_hd__fa_1: build/extracted/sky130_fd_sc_hd__fa_1.spice (`signoff extract signoff/sulk.toml sky130_fd_sc_hd__fa_1`, extracted, with wiring capacitance); sulk_fa_hlm4_1: the schematic netlist (no wiring capacitance). Same bench, same session. Leakage: DC operating point in each of the 8 input states, abstol 1e-16, current of the supply feeding VPWR and VPB, mean of the 8 (in pA, as the leakage benches print it; the kit's fa_1 mean here is the architecture's 4.85 pA anchor, section 6).

| cell | output errors | worst delay (ps) | at | power (uW) | PDP (fJ) | mean leakage (pA) |
|---|---|---|---|---|---|---|
| sulk_fa_hlm4_1 | 0 | 879.0 | SUM edge 22 (5->1) | 21.578 | 18.97 | 9.81 |
| sky130_fd_sc_hd__fa_1 | 0 | 1303.5 | SUM edge 22 (5->1) | 20.555 | 26.79 | 4.83 |

Least PDP of the whole matrix, the layout's limits aside: m1 x1.6, m2 x1.0, 18.73 fJ.
Least PDP of the whole matrix, the layout's limits aside: m1 x1.0, m3 x1.2, 18.03 fJ.

### sulk_fa_hyb_1

Ratios inside each module (step 1):

| module | kind | optimum of 1.0 .. 1.5 | edge/inside | pick (pickable) | figure at the pick | balance point of 0.5 .. 4.0 | figure there |
|---|---|---|---|---|---|---|---|
| m1 | xor | 1.5 | edge | 1.4 | 52.8 ps | 2.7 | 21.8 ps |
| m2 | tg | 1.5 | edge | 1.4 | 0.2132 | 2.8 | 0.0021 |
| m3 | static | 1.5 | edge | 1.4 | 0.1683 | 2.6 | 0.0016 |

Least-PDP module scaling (step 2):

Pick m1 x1.0, m2 x1.0: PDP 19.99 fJ against 19.99 fJ before: not lowered; the iteration stops here.

XOR/XNOR transition criterion (step 3):

Worst: 240.7 ps (XO edge 8 (4->0)); margin 88 ps - worst = -152.7 ps: NOT met.

Beside the paper's ratios (step 4):

| module | paper Wp:Wn | paper Wp/Wn | step-1 pick | final Wp/Wn |
|---|---|---|---|---|
| m1 | 4:3 | 1.33 | 1.4 | 1.40 |
| m2 | 5:4 | 1.25 | 1.4 | 1.40 |
| m3 | 4:3 | 1.33 | 1.4 | 1.40 |

At the final sizes, beside the kit's fa_1 (step 5):

sky130_fd_sc_hd__fa_1: build/extracted/sky130_fd_sc_hd__fa_1.spice (`signoff extract signoff/sulk.toml sky130_fd_sc_hd__fa_1`, extracted, with wiring capacitance); sulk_fa_hyb_1: the schematic netlist (no wiring capacitance). Same bench, same session. Leakage: DC operating point in each of the 8 input states, abstol 1e-16, current of the supply feeding VPWR and VPB, mean of the 8 (in pA, as the leakage benches print it; the kit's fa_1 mean here is the architecture's 4.85 pA anchor, section 6).

| cell | output errors | worst delay (ps) | at | power (uW) | PDP (fJ) | mean leakage (pA) |
|---|---|---|---|---|---|---|
| sulk_fa_hyb_1 | 0 | 920.0 | SUM edge 22 (5->1) | 21.727 | 19.99 | 7.51 |
| sky130_fd_sc_hd__fa_1 | 0 | 1302.1 | SUM edge 22 (5->1) | 20.562 | 26.77 | 4.83 |

Least PDP of the whole matrix, the layout's limits aside: m1 x2.0, m3 x1.0, 19.54 fJ.
Least PDP of the whole matrix, the layout's limits aside: m1 x2.0, m2 x1.2, 18.85 fJ.

## Answers of step 5 (copied from each cell's part below)

### sulk_xxn2_1

Point p061, by the rule over every working point inside its bins (8 within one step of the least supply: p058, p059, p060, p061, p071, p075, p078, p079). The coordinate search ended there.

| figure | chosen p061 | start p001 | xor2_1 + xnor2_1 (areas) | xor2_1 + xnor2_1 (CDL bare) | start, nf 1 p081 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 6.89 | 7.96 | 3.36 | 3.45 | 4.27 |
| mean power of every source, tt 25 C (pW) | 12.7 | 14.5 | 6.05 | 6.2 | 8.14 |
| mean supply leakage, tt 100 C (pA) | 30.2 | 42.7 | 131 | 116 | 44.5 |
| mean power of every source, tt 100 C (pW) | 93.4 | 116 | 235 | 209 | 128 |
| worst delay at 100 fF (ps) | 1182.7 | 863.0 | 1398.0 | 1373.7 | 860.4 |
| mean supply power (uW) | 23 | 22.9 | 23.4 | 22.8 | 23 |
| PDP (fJ) | 27.23 | 19.75 | 32.66 | 31.38 | 19.82 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.54 (0.23 / 0.54 / 0.54) | 0.97 (0.94 / 0.97 / 0.97) | xor2_1 0.48 (0.15 / 0.48 / 0.48); xnor2_1 0.46 (0.14 / 0.46 / 0.46) | - | 0.60 (0.19 / 0.60 / 0.60) |
| lowest supply, ss 100 C (V) | 0.39 (0.18 / 0.39 / 0.39) | 1.05 (1.05 / 1.05 / 1.05) | xor2_1 0.39 (0.27 / 0.39 / 0.39); xnor2_1 0.37 (0.26 / 0.37 / 0.37) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.50 (0.19 / 0.50 / 0.50) | - | xor2_1 0.42 (0.12 / 0.42 / 0.42); xnor2_1 0.43 (0.13 / 0.43 / 0.43) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.36 (0.17 / 0.36 / 0.36) | - | xor2_1 0.34 (0.24 / 0.34 / 0.34); xnor2_1 0.34 (0.24 / 0.34 / 0.34) | - | - |

Misses:

- Lowest supply at tt: 0.54 V against 0.48 V for xor2_1 + xnor2_1 (+60 mV).
- Lowest supply at tt, inputs at the rails: 0.50 V against 0.43 V for xor2_1 + xnor2_1 (+70 mV).
- Lowest supply at ss 100 C, inputs at the rails: 0.36 V against 0.34 V for xor2_1 + xnor2_1 (+20 mV).
- Mean supply leakage at tt 25 C: 6.89 pA against 3.36 pA for xor2_1 + xnor2_1 (2.05x).
- Mean power of every source at tt 25 C: 12.7 pW against 6.05 pW for xor2_1 + xnor2_1 (2.10x).
- XOR/XNOR transition criterion not met: worst 236.9 ps, 148.9 ps past the limit.

### sulk_ha_1

Point p025, by the rule over every working point inside its bins (1 within one step of the least supply: p025). The coordinate search ended there.

| figure | chosen p025 | start p001 | ha_1 (areas) | ha_1 (CDL bare) | start, nf 1 p036 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 9.59 | 9.76 | 4.86 | 4.92 | 4.2 |
| mean power of every source, tt 25 C (pW) | 17.6 | 17.9 | 8.75 | 8.86 | 7.71 |
| mean supply leakage, tt 100 C (pA) | 44.5 | 54.7 | 78.3 | 70.3 | 48.4 |
| mean power of every source, tt 100 C (pW) | 119 | 138 | 141 | 126 | 112 |
| worst delay at 100 fF (ps) | 809.4 | 774.2 | 844.8 | 817.1 | 764.2 |
| mean supply power (uW) | 20.7 | 20.6 | 20.1 | 19.9 | 20.8 |
| PDP (fJ) | 16.74 | 15.99 | 17.01 | 16.26 | 15.91 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.49 (0.16 / 0.49 / 0.49) | 0.50 (0.16 / 0.49 / 0.50) | 0.49 (0.14 / 0.49 / 0.49) | - | 0.54 (0.19 / 0.53 / 0.54) |
| lowest supply, ss 100 C (V) | 0.36 (0.15 / 0.36 / 0.36) | 0.36 (0.15 / 0.36 / 0.36) | 0.47 (0.28 / 0.47 / 0.47) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.48 (0.15 / 0.48 / 0.48) | - | 0.45 (0.11 / 0.45 / 0.45) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.34 (0.15 / 0.34 / 0.34) | - | 0.42 (0.27 / 0.42 / 0.42) | - | - |

Misses:

- Lowest supply at tt, inputs at the rails: 0.48 V against 0.45 V for ha_1 (+30 mV).
- Mean supply leakage at tt 25 C: 9.59 pA against 4.86 pA for ha_1 (1.97x).
- Mean power of every source at tt 25 C: 17.6 pW against 8.75 pW for ha_1 (2.01x).
- XOR/XNOR transition criterion not met: worst 220.5 ps, 132.5 ps past the limit.

### sulk_inv_st_1

Point p030, by the rule over every working point inside its bins (4 within one step of the least supply: p030, p031, p032, p039). The coordinate search ended there.

| figure | chosen p030 | start p001 | inv_1 (areas) | inv_1 (CDL bare) | start, nf 1 p041 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 2.58 | 3.03 | 0.8 | 0.81 | 1.66 |
| mean power of every source, tt 25 C (pW) | 4.65 | 5.45 | 1.44 | 1.46 | 2.99 |
| mean supply leakage, tt 100 C (pA) | 19.4 | 24.6 | 24.3 | 22.7 | 27.7 |
| mean power of every source, tt 100 C (pW) | 35 | 44.3 | 43.7 | 40.9 | 49.9 |
| worst delay at 100 fF (ps) | 1749.8 | 1758.7 | 682.2 | 679.0 | 1718.0 |
| mean supply power (uW) | 21.6 | 22.6 | 16.5 | 16.4 | 22.8 |
| PDP (fJ) | 37.86 | 39.78 | 11.25 | 11.14 | 39.19 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.50 (0.09 / 0.50 / 0.50) | 0.48 (0.08 / 0.48 / 0.48) | 0.42 (0.10 / 0.42 / 0.42) | - | 0.54 (0.12 / 0.54 / 0.54) |
| lowest supply, ss 100 C (V) | 0.35 (0.14 / 0.35 / 0.35) | 0.40 (0.17 / 0.40 / 0.40) | 0.31 (0.19 / 0.31 / 0.31) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.44 (0.08 / 0.44 / 0.44) | - | 0.37 (0.09 / 0.37 / 0.37) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.31 (0.13 / 0.31 / 0.31) | - | 0.28 (0.17 / 0.28 / 0.28) | - | - |
| hysteresis (VT+ - VT-)/VDD, tt 25 C | 0.308 | 0.326 | - | - | 0.334 |

Misses:

- No point inside its bins meets the kit's PDP (11.25 fJ) and worst delay (682.2 ps); the chosen point has 37.86 fJ and 1749.8 ps, and the rest of the rule was applied to every point.
- Lowest supply at tt: 0.50 V against 0.42 V for inv_1 (+80 mV).
- Lowest supply at ss 100 C: 0.35 V against 0.31 V for inv_1 (+40 mV).
- Lowest supply at tt, inputs at the rails: 0.44 V against 0.37 V for inv_1 (+70 mV).
- Lowest supply at ss 100 C, inputs at the rails: 0.31 V against 0.28 V for inv_1 (+30 mV).
- Mean supply leakage at tt 25 C: 2.58 pA against 0.8 pA for inv_1 (3.23x).
- Mean power of every source at tt 25 C: 4.65 pW against 1.44 pW for inv_1 (3.23x).

### sulk_fa_hlm4_1

Point p038, by the rule over every working point inside its bins (1 within one step of the least supply: p038). The coordinate search ended there.

| figure | chosen p038 | start p001 | fa_1 (areas) | fa_1 (CDL bare) | start, nf 1 p056 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 16.6 | 17.9 | 4.86 | 4.95 | 8.66 |
| mean power of every source, tt 25 C (pW) | 30.3 | 32.6 | 8.74 | 8.92 | 15.9 |
| mean supply leakage, tt 100 C (pA) | 87.6 | 114 | 77.2 | 65.1 | 111 |
| mean power of every source, tt 100 C (pW) | 207 | 264 | 139 | 117 | 245 |
| worst delay at 100 fF (ps) | 943.5 | 900.3 | 1020.1 | 952.3 | 898.8 |
| mean supply power (uW) | 21.5 | 21.4 | 20 | 19.7 | 21.8 |
| PDP (fJ) | 20.29 | 19.28 | 20.39 | 18.74 | 19.55 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.59 (0.17 / 0.59 / 0.59) | 0.57 (0.17 / 0.57 / 0.57) | 0.51 (0.17 / 0.51 / 0.51) | - | 0.62 (0.20 / 0.62 / 0.62) |
| lowest supply, ss 100 C (V) | 0.43 (0.19 / 0.43 / 0.43) | 0.42 (0.19 / 0.42 / 0.42) | 0.49 (0.34 / 0.49 / 0.49) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.52 (0.16 / 0.52 / 0.52) | - | 0.46 (0.14 / 0.46 / 0.46) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.38 (0.17 / 0.38 / 0.38) | - | 0.44 (0.30 / 0.44 / 0.44) | - | - |

Misses:

- Lowest supply at tt: 0.59 V against 0.51 V for fa_1 (+80 mV).
- Lowest supply at tt, inputs at the rails: 0.52 V against 0.46 V for fa_1 (+60 mV).
- Mean supply leakage at tt 25 C: 16.6 pA against 4.86 pA for fa_1 (3.42x).
- Mean supply leakage at tt 100 C: 87.6 pA against 77.2 pA for fa_1 (1.13x).
- Mean power of every source at tt 25 C: 30.3 pW against 8.74 pW for fa_1 (3.47x).
- Mean power of every source at tt 100 C: 207 pW against 139 pW for fa_1 (1.49x).
- XOR/XNOR transition criterion not met: worst 294.7 ps, 206.7 ps past the limit.

### sulk_fa_hyb_1

Point p030, by the rule over every working point inside its bins (2 within one step of the least supply: p028, p030). The coordinate search ended there.

| figure | chosen p030 | start p001 | fa_1 (areas) | fa_1 (CDL bare) | start, nf 1 p042 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 12.4 | 13.5 | 4.86 | 4.95 | 6.34 |
| mean power of every source, tt 25 C (pW) | 22.7 | 24.8 | 8.74 | 8.92 | 11.7 |
| mean supply leakage, tt 100 C (pA) | 63.2 | 89.8 | 77.2 | 65.1 | 86.8 |
| mean power of every source, tt 100 C (pW) | 167 | 220 | 139 | 117 | 202 |
| worst delay at 100 fF (ps) | 1156.2 | 946.9 | 1020.7 | 951.8 | 942.0 |
| mean supply power (uW) | 21.8 | 21.8 | 20 | 19.7 | 22.1 |
| PDP (fJ) | 25.25 | 20.61 | 20.42 | 18.74 | 20.82 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.58 (0.22 / 0.58 / 0.58) | 0.57 (0.15 / 0.57 / 0.57) | 0.51 (0.17 / 0.51 / 0.51) | - | 0.61 (0.20 / 0.61 / 0.61) |
| lowest supply, ss 100 C (V) | 0.43 (0.20 / 0.43 / 0.43) | 0.41 (0.18 / 0.41 / 0.41) | 0.49 (0.34 / 0.49 / 0.49) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.52 (0.17 / 0.52 / 0.52) | - | 0.46 (0.14 / 0.46 / 0.46) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.39 (0.18 / 0.39 / 0.39) | - | 0.44 (0.30 / 0.44 / 0.44) | - | - |

Misses:

- No point inside its bins meets the kit's PDP (20.42 fJ) and worst delay (1020.7 ps); the chosen point has 25.25 fJ and 1156.2 ps, and the rest of the rule was applied to every point.
- Lowest supply at tt: 0.58 V against 0.51 V for fa_1 (+70 mV).
- Lowest supply at tt, inputs at the rails: 0.52 V against 0.46 V for fa_1 (+60 mV).
- Mean supply leakage at tt 25 C: 12.4 pA against 4.86 pA for fa_1 (2.55x).
- Mean power of every source at tt 25 C: 22.7 pW against 8.74 pW for fa_1 (2.60x).
- Mean power of every source at tt 100 C: 167 pW against 139 pW for fa_1 (1.20x).
- XOR/XNOR transition criterion not met: worst 265.4 ps, 177.4 ps past the limit.

### The kit's cells extracted

| kit cell | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) | worst delay (ps) | power (uW) | PDP (fJ) | lowest supply tt (V) | ss 100 C | tt, rails | ss 100 C, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | 1.34 | 2.41 | 24.4 | 43.9 | 1650.9 | 11.8 | 19.48 | 0.51 (0.20 / 0.51 / 0.51) | 0.37 (0.21 / 0.37 / 0.37) | 0.47 (0.18 / 0.47 / 0.47) | 0.34 (0.20 / 0.34 / 0.34) |
| sky130_fd_sc_hd__xnor2_1 | 2.02 | 3.64 | 22.6 | 40.7 | 1641.9 | 11.8 | 19.3 | 0.52 (0.22 / 0.52 / 0.52) | 0.37 (0.23 / 0.37 / 0.37) | 0.46 (0.18 / 0.46 / 0.46) | 0.33 (0.21 / 0.33 / 0.33) |
| sky130_fd_sc_hd__ha_1 | 4.83 | 8.7 | 29.4 | 52.9 | 1005.6 | 20.4 | 20.54 | 0.51 (0.14 / 0.51 / 0.51) | 0.46 (0.20 / 0.46 / 0.46) | 0.47 (0.14 / 0.47 / 0.47) | 0.42 (0.20 / 0.42 / 0.42) |
| sky130_fd_sc_hd__inv_1 | 0.809 | 1.46 | 9.29 | 16.7 | 794.2 | 16.6 | 13.15 | 0.47 (0.17 / 0.47 / 0.47) | 0.31 (0.16 / 0.31 / 0.31) | 0.42 (0.14 / 0.42 / 0.42) | 0.28 (0.14 / 0.28 / 0.28) |
| sky130_fd_sc_hd__fa_1 | 4.83 | 8.7 | 33.1 | 59.6 | 1302.5 | 20.6 | 26.78 | 0.55 (0.15 / 0.55 / 0.55) | 0.49 (0.25 / 0.49 / 0.49) | 0.50 (0.14 / 0.50 / 0.50) | 0.44 (0.22 / 0.44 / 0.44) |

### PDP at 100 fF: HLM4 over Hybrid

| netlist | corner | sulk_fa_hlm4_1 (fJ) | sulk_fa_hyb_1 (fJ) | HLM4 over Hybrid |
|---|---|---|---|---|
| schematic, the study's final sizes (L 0.15 um, one finger a device) | tt | 18.97 | 19.99 | 0.949 |
| schematic, step 5's chosen points (two fingers a device) | tt | 20.29 | 25.25 | 0.804 |
| extracted (signoff's function rows; pdp_compare's ratio) | ss_100C_1v60 | 29.65 | 35.70 | 0.830 |
| extracted (signoff's function rows; pdp_compare's ratio) | tt_025C_1v80 | 24.39 | 30.25 | 0.805 |

Extracted rows: build/signoff/sulk/spec/values.csv of the last `signoff run signoff/sulk.toml` before the merge. The paper claims at most 0.7 (the locked stretch row of pdp_compare).

## Sizing study: sulk_fa_hlm4_1 (hlm4)

Every table below: `tclsh sizing/size.tcl hlm4`, commit 6f48912 (dirty); one ngspice -p process, 207 transient runs, 506.618 s. Bench: the schematic netlist sulk_fa_hlm4_1.cdl (W as parameters), tt, 25 C, VDD 1.80 V, 100 fF on SUM and COUT, the walk of sizing/measure.tcl (all 56 transitions, 10 ns a vector, 100 ps ramps), `tran 10p 575n 0 1n`, `.option chgtol=1e-15 trtol=3`, gmin 1e-17 (tech/spice_options.spice, checked in ngspice's option listing). Delays: input 50 % to node 50 %. PDP = worst SUM/COUT delay x mean supply power (supply VPWR and VPB; input charge excluded). W in um; pfet W <= 1.20 and nfet W <= 1.30 to be pickable.

### Step 1: each module alone (the others at nfet 0.84, pfet 0.84)

Figure: xor module: worst |t(xo) - t(xn)| at 0.9 V over the edges where they toggle (ps); static and tg modules: |rise - fall| / (rise + fall) of the worst rise and fall delays of the module's output node(s). Each W drawn: nfet 0.84, pfet r x 0.84; below r = 1.0 the pfet stays at 0.84 and the nfet is 0.84 / r (0.01 um grid).

#### m1 (xor: xo, xn; 10 devices)

| r | nfet W | pfet W | skew xo/xn (ps) | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 146.5 | 25.76 | no | ok |
| 0.6 | 1.40 | 0.84 | 131.1 | 25.37 | no | ok |
| 0.7 | 1.20 | 0.84 | 121.2 | 25.12 | yes | ok |
| 0.8 | 1.05 | 0.84 | 112.0 | 24.95 | yes | ok |
| 0.9 | 0.93 | 0.84 | 106.1 | 24.82 | yes | ok |
| 1.0 | 0.84 | 0.84 | 100.4 | 24.74 | yes | ok |
| 1.1 | 0.84 | 0.92 | 90.7 | 24.63 | yes | ok |
| 1.2 | 0.84 | 1.01 | 82.0 | 24.53 | yes | ok |
| 1.3 | 0.84 | 1.09 | 75.5 | 24.43 | yes | ok |
| 1.4 | 0.84 | 1.18 | 69.5 | 24.35 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 64.2 | 24.29 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 59.8 | 24.23 | no | ok |
| 1.7 | 0.84 | 1.43 | 56.2 | 24.19 | no | ok |
| 1.8 | 0.84 | 1.51 | 54.9 | 24.17 | no | ok |
| 1.9 | 0.84 | 1.60 | 53.6 | 24.14 | no | ok |
| 2.0 | 0.84 | 1.68 | 49.4 | 24.13 | no | ok |
| 2.1 | 0.84 | 1.76 | 49.9 | 24.1 | no | ok |
| 2.2 | 0.84 | 1.85 | 48.7 | 24.07 | no | ok |
| 2.3 | 0.84 | 1.93 | 45.8 | 24.05 | no | ok |
| 2.4 | 0.84 | 2.02 | 47.3 | 24.05 | no | ok |
| 2.5 | 0.84 | 2.10 | 46.8 | 24.05 | no | ok |
| 2.6 | 0.84 | 2.18 | 47.0 | 24.05 | no | ok |
| 2.7 | 0.84 | 2.27 | 46.3 | 24.05 | no | ok |
| 2.8 | 0.84 | 2.35 | 45.6 | 24.05 | no | ok |
| 2.9 | 0.84 | 2.44 | 44.9 | 24.06 | no | ok |
| 3.0 | 0.84 | 2.52 | 44.2 | 24.07 | no | ok |
| 3.1 | 0.84 | 2.60 | 43.8 | 24.07 | no | ok |
| 3.2 | 0.84 | 2.69 | 42.9 | 24.09 | no | ok |
| 3.3 | 0.84 | 2.77 | 40.7 | 24.09 | no | ok |
| 3.4 | 0.84 | 2.86 | 40.8 | 24.11 | no | ok |
| 3.5 | 0.84 | 2.94 | 40.8 | 24.12 | no | ok |
| 3.6 | 0.84 | 3.02 | 39.7 | 24.14 | no | ok |
| 3.7 | 0.84 | 3.11 | 40.1 | 24.16 | no | ok |
| 3.8 | 0.84 | 3.19 | 39.0 | 24.16 | no | ok |
| 3.9 | 0.84 | 3.28 | 38.6 | 24.15 | no | ok |
| 4.0 | 0.84 | 3.36 | 38.0 | 24.18 | no | ok; balance point 0.5..4.0 |

m1: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 4.0.

#### m2 (static: nd, nr; 8 devices)

| r | nfet W | pfet W | worst rise (ps) | worst fall (ps) | imbalance | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 233.2 | 40.6 | 0.7034 | 24.99 | no | ok |
| 0.6 | 1.40 | 0.84 | 223.7 | 43.4 | 0.6750 | 24.89 | no | ok |
| 0.7 | 1.20 | 0.84 | 213.9 | 46.3 | 0.6441 | 24.82 | yes | ok |
| 0.8 | 1.05 | 0.84 | 208.0 | 49.0 | 0.6187 | 24.77 | yes | ok |
| 0.9 | 0.93 | 0.84 | 203.3 | 51.5 | 0.5958 | 24.78 | yes | ok |
| 1.0 | 0.84 | 0.84 | 199.9 | 54.0 | 0.5746 | 24.74 | yes | ok |
| 1.1 | 0.84 | 0.92 | 186.7 | 54.6 | 0.5475 | 24.79 | yes | ok |
| 1.2 | 0.84 | 1.01 | 174.4 | 55.3 | 0.5185 | 24.8 | yes | ok |
| 1.3 | 0.84 | 1.09 | 164.2 | 55.9 | 0.4920 | 24.79 | yes | ok |
| 1.4 | 0.84 | 1.18 | 154.7 | 56.6 | 0.4643 | 24.85 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 147.7 | 57.1 | 0.4424 | 24.83 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 141.5 | 58.0 | 0.4185 | 24.89 | no | ok |
| 1.7 | 0.84 | 1.43 | 135.8 | 58.8 | 0.3957 | 24.91 | no | ok |
| 1.8 | 0.84 | 1.51 | 131.5 | 59.4 | 0.3777 | 24.92 | no | ok |
| 1.9 | 0.84 | 1.60 | 127.2 | 60.2 | 0.3575 | 24.91 | no | ok |
| 2.0 | 0.84 | 1.68 | 123.6 | 60.8 | 0.3406 | 24.94 | no | ok |
| 2.1 | 0.84 | 1.76 | 120.3 | 61.4 | 0.3242 | 24.96 | no | ok |
| 2.2 | 0.84 | 1.85 | 115.7 | 62.2 | 0.3007 | 24.99 | no | ok |
| 2.3 | 0.84 | 1.93 | 114.4 | 62.6 | 0.2927 | 25.0 | no | ok |
| 2.4 | 0.84 | 2.02 | 110.5 | 63.3 | 0.2716 | 25.04 | no | ok |
| 2.5 | 0.84 | 2.10 | 107.9 | 63.9 | 0.2561 | 25.03 | no | ok |
| 2.6 | 0.84 | 2.18 | 105.7 | 64.8 | 0.2399 | 25.07 | no | ok |
| 2.7 | 0.84 | 2.27 | 104.2 | 65.5 | 0.2280 | 25.1 | no | ok |
| 2.8 | 0.84 | 2.35 | 101.9 | 66.0 | 0.2138 | 25.11 | no | ok |
| 2.9 | 0.84 | 2.44 | 100.2 | 66.8 | 0.2000 | 25.13 | no | ok |
| 3.0 | 0.84 | 2.52 | 98.5 | 67.7 | 0.1853 | 25.16 | no | ok |
| 3.1 | 0.84 | 2.60 | 96.8 | 68.0 | 0.1748 | 25.16 | no | ok |
| 3.2 | 0.84 | 2.69 | 95.5 | 69.0 | 0.1611 | 25.2 | no | ok |
| 3.3 | 0.84 | 2.77 | 94.2 | 69.5 | 0.1509 | 25.23 | no | ok |
| 3.4 | 0.84 | 2.86 | 92.7 | 70.0 | 0.1395 | 25.25 | no | ok |
| 3.5 | 0.84 | 2.94 | 91.6 | 70.6 | 0.1295 | 25.27 | no | ok |
| 3.6 | 0.84 | 3.02 | 90.5 | 71.2 | 0.1194 | 25.28 | no | ok |
| 3.7 | 0.84 | 3.11 | 89.3 | 72.0 | 0.1073 | 25.31 | no | ok |
| 3.8 | 0.84 | 3.19 | 88.5 | 72.6 | 0.0987 | 25.33 | no | ok |
| 3.9 | 0.84 | 3.28 | 87.5 | 73.3 | 0.0883 | 25.36 | no | ok |
| 4.0 | 0.84 | 3.36 | 86.6 | 74.8 | 0.0731 | 25.38 | no | ok; balance point 0.5..4.0 |

m2: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 4.0.

#### m3 (tg: sum; 6 devices)

| r | nfet W | pfet W | worst rise (ps) | worst fall (ps) | imbalance | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 1213.1 | 559.0 | 0.3691 | 26.07 | no | ok |
| 0.6 | 1.40 | 0.84 | 1198.3 | 558.1 | 0.3645 | 25.61 | no | ok |
| 0.7 | 1.20 | 0.84 | 1187.7 | 563.6 | 0.3563 | 25.32 | yes | ok |
| 0.8 | 1.05 | 0.84 | 1179.5 | 572.3 | 0.3466 | 25.06 | yes | ok |
| 0.9 | 0.93 | 0.84 | 1173.4 | 587.7 | 0.3325 | 24.86 | yes | ok |
| 1.0 | 0.84 | 0.84 | 1168.7 | 605.9 | 0.3171 | 24.74 | yes | ok |
| 1.1 | 0.84 | 0.92 | 1090.2 | 608.7 | 0.2834 | 23.15 | yes | ok |
| 1.2 | 0.84 | 1.01 | 1016.1 | 616.0 | 0.2452 | 23.19 | yes | ok |
| 1.3 | 0.84 | 1.09 | 958.8 | 618.2 | 0.2160 | 23.23 | yes | ok |
| 1.4 | 0.84 | 1.18 | 903.8 | 622.2 | 0.1845 | 23.24 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 861.9 | 627.0 | 0.1578 | 23.28 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 825.5 | 631.8 | 0.1329 | 23.32 | no | ok |
| 1.7 | 0.84 | 1.43 | 790.5 | 638.6 | 0.1063 | 23.37 | no | ok |
| 1.8 | 0.84 | 1.51 | 762.8 | 642.7 | 0.0854 | 23.41 | no | ok |
| 1.9 | 0.84 | 1.60 | 736.4 | 652.4 | 0.0605 | 23.45 | no | ok |
| 2.0 | 0.84 | 1.68 | 714.9 | 658.1 | 0.0414 | 23.48 | no | ok |
| 2.1 | 0.84 | 1.76 | 695.2 | 663.5 | 0.0233 | 23.52 | no | ok |
| 2.2 | 0.84 | 1.85 | 674.8 | 669.1 | 0.0042 | 23.56 | no | ok; balance point 0.5..4.0 |
| 2.3 | 0.84 | 1.93 | 659.0 | 674.6 | 0.0117 | 23.56 | no | ok |
| 2.4 | 0.84 | 2.02 | 644.8 | 680.1 | 0.0267 | 23.61 | no | ok |
| 2.5 | 0.84 | 2.10 | 632.3 | 685.1 | 0.0401 | 23.64 | no | ok |
| 2.6 | 0.84 | 2.18 | 619.8 | 690.0 | 0.0536 | 23.72 | no | ok |
| 2.7 | 0.84 | 2.27 | 606.9 | 695.5 | 0.0681 | 23.76 | no | ok |
| 2.8 | 0.84 | 2.35 | 597.7 | 699.3 | 0.0783 | 23.8 | no | ok |
| 2.9 | 0.84 | 2.44 | 588.4 | 705.4 | 0.0904 | 23.8 | no | ok |
| 3.0 | 0.84 | 2.52 | 580.3 | 710.8 | 0.1011 | 23.84 | no | ok |
| 3.1 | 0.84 | 2.60 | 572.4 | 714.4 | 0.1104 | 23.89 | no | ok |
| 3.2 | 0.84 | 2.69 | 564.5 | 720.2 | 0.1212 | 23.94 | no | ok |
| 3.3 | 0.84 | 2.77 | 558.6 | 725.9 | 0.1303 | 23.98 | no | ok |
| 3.4 | 0.84 | 2.86 | 552.5 | 732.9 | 0.1403 | 24.02 | no | ok |
| 3.5 | 0.84 | 2.94 | 547.5 | 739.2 | 0.1490 | 24.04 | no | ok |
| 3.6 | 0.84 | 3.02 | 542.9 | 745.4 | 0.1572 | 24.08 | no | ok |
| 3.7 | 0.84 | 3.11 | 537.8 | 751.9 | 0.1660 | 24.12 | no | ok |
| 3.8 | 0.84 | 3.19 | 533.6 | 757.8 | 0.1736 | 24.17 | no | ok |
| 3.9 | 0.84 | 3.28 | 528.8 | 763.2 | 0.1814 | 24.22 | no | ok |
| 4.0 | 0.84 | 3.36 | 524.3 | 768.3 | 0.1888 | 24.21 | no | ok |

m3: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 2.2.

#### m4 (tg: cout; 6 devices)

| r | nfet W | pfet W | worst rise (ps) | worst fall (ps) | imbalance | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 1131.5 | 591.8 | 0.3132 | 25.34 | no | ok |
| 0.6 | 1.40 | 0.84 | 1117.8 | 588.8 | 0.3100 | 25.12 | no | ok |
| 0.7 | 1.20 | 0.84 | 1108.1 | 595.3 | 0.3010 | 24.96 | yes | ok |
| 0.8 | 1.05 | 0.84 | 1101.3 | 606.0 | 0.2901 | 24.88 | yes | ok |
| 0.9 | 0.93 | 0.84 | 1095.9 | 620.1 | 0.2773 | 24.78 | yes | ok |
| 1.0 | 0.84 | 0.84 | 1091.9 | 635.6 | 0.2641 | 24.74 | yes | ok |
| 1.1 | 0.84 | 0.92 | 1012.6 | 642.1 | 0.2239 | 24.78 | yes | ok |
| 1.2 | 0.84 | 1.01 | 939.2 | 649.5 | 0.1824 | 24.83 | yes | ok |
| 1.3 | 0.84 | 1.09 | 881.1 | 656.4 | 0.1461 | 24.88 | yes | ok |
| 1.4 | 0.84 | 1.18 | 826.8 | 665.0 | 0.1085 | 24.94 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 785.6 | 672.2 | 0.0778 | 24.98 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 748.7 | 680.1 | 0.0480 | 24.99 | no | ok |
| 1.7 | 0.84 | 1.43 | 713.7 | 687.4 | 0.0188 | 25.03 | no | ok |
| 1.8 | 0.84 | 1.51 | 686.5 | 694.6 | 0.0059 | 25.08 | no | ok; balance point 0.5..4.0 |
| 1.9 | 0.84 | 1.60 | 658.7 | 702.9 | 0.0325 | 25.12 | no | ok |
| 2.0 | 0.84 | 1.68 | 637.1 | 710.5 | 0.0545 | 25.19 | no | ok |
| 2.1 | 0.84 | 1.76 | 618.6 | 717.9 | 0.0743 | 25.24 | no | ok |
| 2.2 | 0.84 | 1.85 | 599.5 | 726.5 | 0.0958 | 25.29 | no | ok |
| 2.3 | 0.84 | 1.93 | 584.1 | 734.3 | 0.1139 | 25.31 | no | ok |
| 2.4 | 0.84 | 2.02 | 568.9 | 743.8 | 0.1332 | 25.35 | no | ok |
| 2.5 | 0.84 | 2.10 | 556.9 | 750.9 | 0.1483 | 25.4 | no | ok |
| 2.6 | 0.84 | 2.18 | 544.4 | 757.8 | 0.1639 | 25.46 | no | ok |
| 2.7 | 0.84 | 2.27 | 532.7 | 765.6 | 0.1794 | 25.51 | no | ok |
| 2.8 | 0.84 | 2.35 | 523.9 | 772.8 | 0.1919 | 25.53 | no | ok |
| 2.9 | 0.84 | 2.44 | 514.3 | 781.3 | 0.2061 | 25.61 | no | ok |
| 3.0 | 0.84 | 2.52 | 506.1 | 788.6 | 0.2182 | 25.65 | no | ok |
| 3.1 | 0.84 | 2.60 | 498.3 | 795.8 | 0.2299 | 25.66 | no | ok |
| 3.2 | 0.84 | 2.69 | 489.2 | 804.8 | 0.2439 | 25.72 | no | ok |
| 3.3 | 0.84 | 2.77 | 483.4 | 812.6 | 0.2540 | 25.77 | no | ok |
| 3.4 | 0.84 | 2.86 | 477.1 | 820.5 | 0.2646 | 25.83 | no | ok |
| 3.5 | 0.84 | 2.94 | 472.4 | 827.4 | 0.2731 | 25.88 | no | ok |
| 3.6 | 0.84 | 3.02 | 467.9 | 834.4 | 0.2814 | 25.93 | no | ok |
| 3.7 | 0.84 | 3.11 | 462.5 | 842.4 | 0.2911 | 25.98 | no | ok |
| 3.8 | 0.84 | 3.19 | 458.6 | 851.3 | 0.2998 | 26.0 | no | ok |
| 3.9 | 0.84 | 3.28 | 454.3 | 857.6 | 0.3074 | 26.05 | no | ok |
| 4.0 | 0.84 | 3.36 | 450.9 | 865.2 | 0.3148 | 26.08 | no | ok |

m4: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 1.8.

#### Step 1 summary

| module | kind | optimum of 1.0 .. 1.5 | edge/inside | pick (pickable) | figure at the pick | balance point of 0.5 .. 4.0 | figure there |
|---|---|---|---|---|---|---|---|
| m1 | xor | 1.5 | edge | 1.4 | 69.5 ps | 4.0 | 38.0 ps |
| m2 | static | 1.5 | edge | 1.4 | 0.4643 | 4.0 | 0.0731 |
| m3 | tg | 1.5 | edge | 1.4 | 0.1845 | 2.2 | 0.0042 |
| m4 | tg | 1.5 | edge | 1.4 | 0.1085 | 1.8 | 0.0059 |

### Step 2: module1 against m2, then m3, least PDP

Start: every studied module at its step-1 pick (m1 nfet 0.84 pfet 1.18; m2 nfet 0.84 pfet 1.18; m3 nfet 0.84 pfet 1.18; m4 nfet 0.84 pfet 1.18; ci at 0.84 / 0.84): PDP 18.97 fJ. Scales multiply a module's step-1 widths (0.01 um grid). Cells: PDP in fJ; * = not pickable (a W past the layout's limits), x = does not work; **bold** = the matrix's pick (least PDP among pickable cells).

#### Matrix 1: m1 (rows) x m2 (columns); m3 x1.0, m4 x1.0

| m1 \ m2 | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 |
|---|---|---|---|---|---|---|
| 1.0 | **18.97** | 19.03* | 19.12* | 19.19* | 19.28* | 19.35* |
| 1.2 | 18.83* | 18.90* | 19.00* | 19.11* | 19.13* | 19.21* |
| 1.4 | 18.77* | 18.86* | 18.96* | 19.03* | 19.08* | 19.17* |
| 1.6 | 18.73* | 18.81* | 18.90* | 18.99* | 19.08* | 19.13* |
| 1.8 | 18.76* | 18.83* | 18.90* | 18.99* | 19.06* | 19.14* |
| 2.0 | 18.78* | 18.86* | 18.92* | 18.99* | 19.07* | 19.16* |

Least PDP of the whole matrix, the layout's limits aside: m1 x1.6, m2 x1.0, 18.73 fJ.
Pick m1 x1.0, m2 x1.0: PDP 18.97 fJ against 18.97 fJ before: not lowered.

#### Matrix 2: m1 (rows) x m3 (columns); m2 x1.0, m4 x1.0

| m1 \ m3 | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 |
|---|---|---|---|---|---|---|
| 1.0 | **18.97** | 18.03* | 18.20* | 18.40* | 18.55* | 18.76* |
| 1.2 | 18.83* | 18.12* | 18.30* | 18.48* | 18.63* | 18.81* |
| 1.4 | 18.77* | 18.21* | 18.38* | 18.55* | 18.74* | 18.91* |
| 1.6 | 18.73* | 18.30* | 18.46* | 18.66* | 18.81* | 18.99* |
| 1.8 | 18.76* | 18.40* | 18.58* | 18.76* | 18.91* | 19.10* |
| 2.0 | 18.78* | 18.50* | 18.68* | 18.84* | 18.99* | 19.17* |

Least PDP of the whole matrix, the layout's limits aside: m1 x1.0, m3 x1.2, 18.03 fJ.
Pick m1 x1.0, m3 x1.0: PDP 18.97 fJ against 18.97 fJ before: not lowered; the iteration stops here.

### Final sizes

| module | kind | nfet W | pfet W | Wp/Wn | pickable |
|---|---|---|---|---|---|
| m1 | xor | 0.84 | 1.18 | 1.40 | yes |
| m2 | static | 0.84 | 1.18 | 1.40 | yes |
| m3 | tg | 0.84 | 1.18 | 1.40 | yes |
| m4 | tg | 0.84 | 1.18 | 1.40 | yes |
| ci | static | 0.84 | 0.84 | 1.00 | yes |

### Step 3: XOR/XNOR transition criterion at the final sizes

Reading: each 10-90 % transition of xo and xn is at most 10 % longer than the 10-90 % time of the A/B ramp that caused it (80 ps of the 100 ps linear ramp): limit 88 ps, on every edge where A or B moves.

Worst: 273.1 ps (XO edge 8 (4->0)); margin 88 ps - worst = -185.1 ps: NOT met.

### Step 4: the paper's ratios beside the study's (never used as targets)

| module | paper Wp:Wn | paper Wp/Wn | step-1 pick | final Wp/Wn |
|---|---|---|---|---|
| m1 | 4:3 | 1.33 | 1.4 | 1.40 |
| m2 | 5:4 | 1.25 | 1.4 | 1.40 |
| m3 | 4:3 | 1.33 | 1.4 | 1.40 |
| m4 | - | - | 1.4 | 1.40 |

### Step 5: the final sizes beside the kit's sky130_fd_sc_hd__fa_1

sky130_fd_sc_hd__fa_1: build/extracted/sky130_fd_sc_hd__fa_1.spice (`signoff extract signoff/sulk.toml sky130_fd_sc_hd__fa_1`, extracted, with wiring capacitance); sulk_fa_hlm4_1: the schematic netlist (no wiring capacitance). Same bench, same session. Leakage: DC operating point in each of the 8 input states, abstol 1e-16, current of the supply feeding VPWR and VPB, mean of the 8 (in pA, as the leakage benches print it; the kit's fa_1 mean here is the architecture's 4.85 pA anchor, section 6).

| cell | output errors | worst delay (ps) | at | power (uW) | PDP (fJ) | mean leakage (pA) |
|---|---|---|---|---|---|---|
| sulk_fa_hlm4_1 | 0 | 879.0 | SUM edge 22 (5->1) | 21.578 | 18.97 | 9.81 |
| sky130_fd_sc_hd__fa_1 | 0 | 1303.5 | SUM edge 22 (5->1) | 20.555 | 26.79 | 4.83 |

The final sizes simulated again on this second deck (abstol 1e-16, the kit's cell beside): PDP 18.96 fJ against 18.97 fJ in the study (-0.03 %).

| state (A B CIN) | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| sulk_fa_hlm4_1 (pA) | 5.42 | 5.43 | 10.87 | 12.17 | 8.05 | 9.35 | 13.60 | 13.61 |
| sky130_fd_sc_hd__fa_1 (pA) | 3.08 | 6.17 | 4.01 | 6.17 | 4.00 | 4.01 | 4.07 | 7.17 |

## Sizing study: sulk_fa_hyb_1 (hyb)

Every table below: `tclsh sizing/size.tcl hyb`, commit 6f48912 (dirty); one ngspice -p process, 172 transient runs, 376.606 s. Bench: the schematic netlist sulk_fa_hyb_1.cdl (W as parameters), tt, 25 C, VDD 1.80 V, 100 fF on SUM and COUT, the walk of sizing/measure.tcl (all 56 transitions, 10 ns a vector, 100 ps ramps), `tran 10p 575n 0 1n`, `.option chgtol=1e-15 trtol=3`, gmin 1e-17 (tech/spice_options.spice, checked in ngspice's option listing). Delays: input 50 % to node 50 %. PDP = worst SUM/COUT delay x mean supply power (supply VPWR and VPB; input charge excluded). W in um; pfet W <= 1.20 and nfet W <= 1.30 to be pickable.

### Step 1: each module alone (the others at nfet 0.84, pfet 0.84)

Figure: xor module: worst |t(xo) - t(xn)| at 0.9 V over the edges where they toggle (ps); static and tg modules: |rise - fall| / (rise + fall) of the worst rise and fall delays of the module's output node(s). Each W drawn: nfet 0.84, pfet r x 0.84; below r = 1.0 the pfet stays at 0.84 and the nfet is 0.84 / r (0.01 um grid).

#### m1 (xor: xo, xn; 10 devices)

| r | nfet W | pfet W | skew xo/xn (ps) | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 117.9 | 27.75 | no | ok |
| 0.6 | 1.40 | 0.84 | 104.8 | 27.16 | no | ok |
| 0.7 | 1.20 | 0.84 | 95.2 | 26.78 | yes | ok |
| 0.8 | 1.05 | 0.84 | 87.6 | 26.5 | yes | ok |
| 0.9 | 0.93 | 0.84 | 81.3 | 26.24 | yes | ok |
| 1.0 | 0.84 | 0.84 | 76.2 | 26.11 | yes | ok |
| 1.1 | 0.84 | 0.92 | 69.5 | 25.8 | yes | ok |
| 1.2 | 0.84 | 1.01 | 63.1 | 25.52 | yes | ok |
| 1.3 | 0.84 | 1.09 | 57.9 | 25.31 | yes | ok |
| 1.4 | 0.84 | 1.18 | 52.8 | 25.12 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 48.9 | 24.95 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 45.2 | 24.85 | no | ok |
| 1.7 | 0.84 | 1.43 | 41.4 | 24.74 | no | ok |
| 1.8 | 0.84 | 1.51 | 38.6 | 24.64 | no | ok |
| 1.9 | 0.84 | 1.60 | 35.8 | 24.56 | no | ok |
| 2.0 | 0.84 | 1.68 | 33.5 | 24.5 | no | ok |
| 2.1 | 0.84 | 1.76 | 31.4 | 24.44 | no | ok |
| 2.2 | 0.84 | 1.85 | 29.3 | 24.38 | no | ok |
| 2.3 | 0.84 | 1.93 | 27.5 | 24.34 | no | ok |
| 2.4 | 0.84 | 2.02 | 25.6 | 24.3 | no | ok |
| 2.5 | 0.84 | 2.10 | 23.9 | 24.26 | no | ok |
| 2.6 | 0.84 | 2.18 | 22.4 | 24.23 | no | ok |
| 2.7 | 0.84 | 2.27 | 21.8 | 24.19 | no | ok; balance point 0.5..4.0 |
| 2.8 | 0.84 | 2.35 | 22.3 | 24.17 | no | ok |
| 2.9 | 0.84 | 2.44 | 22.7 | 24.16 | no | ok |
| 3.0 | 0.84 | 2.52 | 22.8 | 24.14 | no | ok |
| 3.1 | 0.84 | 2.60 | 23.1 | 24.12 | no | ok |
| 3.2 | 0.84 | 2.69 | 23.3 | 24.11 | no | ok |
| 3.3 | 0.84 | 2.77 | 23.5 | 24.1 | no | ok |
| 3.4 | 0.84 | 2.86 | 23.4 | 24.11 | no | ok |
| 3.5 | 0.84 | 2.94 | 23.5 | 24.09 | no | ok |
| 3.6 | 0.84 | 3.02 | 23.6 | 24.07 | no | ok |
| 3.7 | 0.84 | 3.11 | 23.5 | 24.16 | no | ok |
| 3.8 | 0.84 | 3.19 | 24.1 | 24.27 | no | ok |
| 3.9 | 0.84 | 3.28 | 24.4 | 24.25 | no | ok |
| 4.0 | 0.84 | 3.36 | 24.6 | 24.31 | no | ok |

m1: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 2.7.

#### m2 (tg: sum; 6 devices)

| r | nfet W | pfet W | worst rise (ps) | worst fall (ps) | imbalance | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 1249.8 | 535.6 | 0.4000 | 27.81 | no | ok |
| 0.6 | 1.40 | 0.84 | 1237.6 | 543.1 | 0.3900 | 27.25 | no | ok |
| 0.7 | 1.20 | 0.84 | 1229.3 | 556.4 | 0.3768 | 26.82 | yes | ok |
| 0.8 | 1.05 | 0.84 | 1224.1 | 571.0 | 0.3638 | 26.51 | yes | ok |
| 0.9 | 0.93 | 0.84 | 1219.7 | 589.4 | 0.3484 | 26.25 | yes | ok |
| 1.0 | 0.84 | 0.84 | 1216.6 | 611.3 | 0.3311 | 26.11 | yes | ok |
| 1.1 | 0.84 | 0.92 | 1139.4 | 611.9 | 0.3012 | 24.9 | yes | ok |
| 1.2 | 0.84 | 1.01 | 1067.9 | 615.0 | 0.2691 | 24.97 | yes | ok |
| 1.3 | 0.84 | 1.09 | 1011.6 | 618.1 | 0.2415 | 25.07 | yes | ok |
| 1.4 | 0.84 | 1.18 | 958.0 | 621.3 | 0.2132 | 25.06 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 918.4 | 625.0 | 0.1901 | 25.21 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 883.7 | 628.5 | 0.1688 | 25.26 | no | ok |
| 1.7 | 0.84 | 1.43 | 849.1 | 632.5 | 0.1462 | 25.08 | no | ok |
| 1.8 | 0.84 | 1.51 | 822.4 | 636.3 | 0.1276 | 25.11 | no | ok |
| 1.9 | 0.84 | 1.60 | 796.6 | 640.6 | 0.1085 | 25.46 | no | ok |
| 2.0 | 0.84 | 1.68 | 779.7 | 644.5 | 0.0949 | 25.51 | no | ok |
| 2.1 | 0.84 | 1.76 | 760.0 | 648.4 | 0.0792 | 25.55 | no | ok |
| 2.2 | 0.84 | 1.85 | 742.7 | 652.9 | 0.0644 | 25.73 | no | ok |
| 2.3 | 0.84 | 1.93 | 729.5 | 657.1 | 0.0522 | 25.73 | no | ok |
| 2.4 | 0.84 | 2.02 | 716.4 | 661.5 | 0.0398 | 25.87 | no | ok |
| 2.5 | 0.84 | 2.10 | 705.1 | 665.6 | 0.0288 | 25.88 | no | ok |
| 2.6 | 0.84 | 2.18 | 694.9 | 669.7 | 0.0184 | 25.93 | no | ok |
| 2.7 | 0.84 | 2.27 | 683.7 | 674.4 | 0.0069 | 26.04 | no | ok |
| 2.8 | 0.84 | 2.35 | 675.7 | 678.5 | 0.0021 | 26.2 | no | ok; balance point 0.5..4.0 |
| 2.9 | 0.84 | 2.44 | 667.0 | 683.2 | 0.0120 | 26.21 | no | ok |
| 3.0 | 0.84 | 2.52 | 660.8 | 687.8 | 0.0200 | 26.28 | no | ok |
| 3.1 | 0.84 | 2.60 | 655.2 | 691.8 | 0.0271 | 26.43 | no | ok |
| 3.2 | 0.84 | 2.69 | 649.2 | 696.7 | 0.0353 | 26.52 | no | ok |
| 3.3 | 0.84 | 2.77 | 643.9 | 700.7 | 0.0422 | 26.56 | no | ok |
| 3.4 | 0.84 | 2.86 | 639.9 | 705.4 | 0.0487 | 26.56 | no | ok |
| 3.5 | 0.84 | 2.94 | 636.9 | 707.1 | 0.0522 | 26.7 | no | ok |
| 3.6 | 0.84 | 3.02 | 632.8 | 713.7 | 0.0601 | 26.63 | no | ok |
| 3.7 | 0.84 | 3.11 | 630.5 | 718.4 | 0.0652 | 26.72 | no | ok |
| 3.8 | 0.84 | 3.19 | 628.5 | 722.6 | 0.0696 | 26.78 | no | ok |
| 3.9 | 0.84 | 3.28 | 626.1 | 727.7 | 0.0750 | 27.03 | no | ok |
| 4.0 | 0.84 | 3.36 | 621.0 | 732.0 | 0.0820 | 27.04 | no | ok |

m2: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 2.8.

#### m3 (static: cout; 10 devices)

| r | nfet W | pfet W | worst rise (ps) | worst fall (ps) | imbalance | PDP (fJ) | pickable | status |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 1.68 | 0.84 | 1153.4 | 652.6 | 0.2773 | 27.54 | no | ok |
| 0.6 | 1.40 | 0.84 | 1157.8 | 638.1 | 0.2894 | 27.06 | no | ok |
| 0.7 | 1.20 | 0.84 | 1155.1 | 633.9 | 0.2913 | 26.64 | yes | ok |
| 0.8 | 1.05 | 0.84 | 1153.8 | 641.3 | 0.2855 | 26.45 | yes | ok |
| 0.9 | 0.93 | 0.84 | 1153.8 | 651.8 | 0.2780 | 26.22 | yes | ok |
| 1.0 | 0.84 | 0.84 | 1154.5 | 664.9 | 0.2691 | 26.11 | yes | ok |
| 1.1 | 0.84 | 0.92 | 1069.7 | 655.9 | 0.2398 | 26.14 | yes | ok |
| 1.2 | 0.84 | 1.01 | 997.2 | 647.3 | 0.2128 | 26.19 | yes | ok |
| 1.3 | 0.84 | 1.09 | 945.2 | 642.1 | 0.1910 | 26.31 | yes | ok |
| 1.4 | 0.84 | 1.18 | 893.6 | 636.1 | 0.1683 | 26.36 | yes | ok; **pick** |
| 1.5 | 0.84 | 1.26 | 850.3 | 631.2 | 0.1479 | 26.41 | no | ok; optimum of 1.0..1.5 |
| 1.6 | 0.84 | 1.34 | 808.7 | 628.8 | 0.1252 | 26.52 | no | ok |
| 1.7 | 0.84 | 1.43 | 775.2 | 627.1 | 0.1056 | 26.67 | no | ok |
| 1.8 | 0.84 | 1.51 | 752.9 | 625.3 | 0.0926 | 26.75 | no | ok |
| 1.9 | 0.84 | 1.60 | 726.4 | 623.6 | 0.0761 | 26.82 | no | ok |
| 2.0 | 0.84 | 1.68 | 705.1 | 623.1 | 0.0618 | 26.89 | no | ok |
| 2.1 | 0.84 | 1.76 | 685.4 | 621.9 | 0.0486 | 26.95 | no | ok |
| 2.2 | 0.84 | 1.85 | 666.9 | 617.8 | 0.0383 | 27.0 | no | ok |
| 2.3 | 0.84 | 1.93 | 653.9 | 619.4 | 0.0271 | 27.13 | no | ok |
| 2.4 | 0.84 | 2.02 | 640.6 | 619.5 | 0.0168 | 27.2 | no | ok |
| 2.5 | 0.84 | 2.10 | 628.6 | 619.5 | 0.0073 | 27.28 | no | ok |
| 2.6 | 0.84 | 2.18 | 616.3 | 618.3 | 0.0016 | 27.33 | no | ok; balance point 0.5..4.0 |
| 2.7 | 0.84 | 2.27 | 607.0 | 618.1 | 0.0091 | 27.42 | no | ok |
| 2.8 | 0.84 | 2.35 | 600.1 | 618.2 | 0.0148 | 27.5 | no | ok |
| 2.9 | 0.84 | 2.44 | 592.1 | 618.8 | 0.0220 | 27.6 | no | ok |
| 3.0 | 0.84 | 2.52 | 583.2 | 619.4 | 0.0301 | 27.69 | no | ok |
| 3.1 | 0.84 | 2.60 | 578.3 | 619.0 | 0.0339 | 27.75 | no | ok |
| 3.2 | 0.84 | 2.69 | 573.1 | 619.6 | 0.0390 | 27.83 | no | ok |
| 3.3 | 0.84 | 2.77 | 566.6 | 621.3 | 0.0460 | 27.93 | no | ok |
| 3.4 | 0.84 | 2.86 | 562.4 | 620.9 | 0.0494 | 28.0 | no | ok |
| 3.5 | 0.84 | 2.94 | 558.5 | 621.2 | 0.0531 | 28.08 | no | ok |
| 3.6 | 0.84 | 3.02 | 553.4 | 622.0 | 0.0584 | 28.16 | no | ok |
| 3.7 | 0.84 | 3.11 | 550.5 | 622.8 | 0.0616 | 28.25 | no | ok |
| 3.8 | 0.84 | 3.19 | 548.2 | 623.5 | 0.0642 | 28.32 | no | ok |
| 3.9 | 0.84 | 3.28 | 544.4 | 623.4 | 0.0676 | 28.41 | no | ok |
| 4.0 | 0.84 | 3.36 | 542.6 | 624.9 | 0.0705 | 28.51 | no | ok |

m3: optimum of 1.0 .. 1.5: r = 1.5 (edge); pick (pickable, works): r = 1.4 (W 0.84 / 1.18 / nfet 0.84, pfet r x 0.84); balance point of 0.5 .. 4.0: r = 2.6.

#### Step 1 summary

| module | kind | optimum of 1.0 .. 1.5 | edge/inside | pick (pickable) | figure at the pick | balance point of 0.5 .. 4.0 | figure there |
|---|---|---|---|---|---|---|---|
| m1 | xor | 1.5 | edge | 1.4 | 52.8 ps | 2.7 | 21.8 ps |
| m2 | tg | 1.5 | edge | 1.4 | 0.2132 | 2.8 | 0.0021 |
| m3 | static | 1.5 | edge | 1.4 | 0.1683 | 2.6 | 0.0016 |

### Step 2: module1 against m3, then m2, least PDP

Start: every studied module at its step-1 pick (m1 nfet 0.84 pfet 1.18; m2 nfet 0.84 pfet 1.18; m3 nfet 0.84 pfet 1.18; ci at 0.84 / 0.84): PDP 19.99 fJ. Scales multiply a module's step-1 widths (0.01 um grid). Cells: PDP in fJ; * = not pickable (a W past the layout's limits), x = does not work; **bold** = the matrix's pick (least PDP among pickable cells).

#### Matrix 1: m1 (rows) x m3 (columns); m2 x1.0

| m1 \ m3 | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 |
|---|---|---|---|---|---|---|
| 1.0 | **19.99** | 20.35* | 20.73* | 21.17* | 21.58* | 22.03* |
| 1.2 | 19.73* | 20.07* | 20.45* | 20.83* | 21.19* | 21.62* |
| 1.4 | 19.65* | 19.95* | 20.28* | 20.64* | 20.97* | 21.35* |
| 1.6 | 19.58* | 19.85* | 20.17* | 20.50* | 20.81* | 21.15* |
| 1.8 | 19.54* | 19.81* | 20.12* | 20.44* | 20.74* | 21.08* |
| 2.0 | 19.54* | 19.78* | 20.09* | 20.36* | 20.67* | 20.99* |

Least PDP of the whole matrix, the layout's limits aside: m1 x2.0, m3 x1.0, 19.54 fJ.
Pick m1 x1.0, m3 x1.0: PDP 19.99 fJ against 19.99 fJ before: not lowered.

#### Matrix 2: m1 (rows) x m2 (columns); m3 x1.0

| m1 \ m2 | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 |
|---|---|---|---|---|---|---|
| 1.0 | **19.99** | 19.19* | 19.54* | 19.86* | 20.20* | 20.52* |
| 1.2 | 19.73* | 19.07* | 19.22* | 19.62* | 19.96* | 20.28* |
| 1.4 | 19.65* | 18.91* | 19.25* | 19.54* | 19.77* | 20.16* |
| 1.6 | 19.58* | 19.02* | 19.18* | 19.51* | 19.70* | 20.05* |
| 1.8 | 19.54* | 18.97* | 19.15* | 19.28* | 19.65* | 19.98* |
| 2.0 | 19.54* | 18.85* | 19.30* | 19.46* | 19.55* | 20.02* |

Least PDP of the whole matrix, the layout's limits aside: m1 x2.0, m2 x1.2, 18.85 fJ.
Pick m1 x1.0, m2 x1.0: PDP 19.99 fJ against 19.99 fJ before: not lowered; the iteration stops here.

### Final sizes

| module | kind | nfet W | pfet W | Wp/Wn | pickable |
|---|---|---|---|---|---|
| m1 | xor | 0.84 | 1.18 | 1.40 | yes |
| m2 | tg | 0.84 | 1.18 | 1.40 | yes |
| m3 | static | 0.84 | 1.18 | 1.40 | yes |
| ci | static | 0.84 | 0.84 | 1.00 | yes |

### Step 3: XOR/XNOR transition criterion at the final sizes

Reading: each 10-90 % transition of xo and xn is at most 10 % longer than the 10-90 % time of the A/B ramp that caused it (80 ps of the 100 ps linear ramp): limit 88 ps, on every edge where A or B moves.

Worst: 240.7 ps (XO edge 8 (4->0)); margin 88 ps - worst = -152.7 ps: NOT met.

### Step 4: the paper's ratios beside the study's (never used as targets)

| module | paper Wp:Wn | paper Wp/Wn | step-1 pick | final Wp/Wn |
|---|---|---|---|---|
| m1 | 4:3 | 1.33 | 1.4 | 1.40 |
| m2 | 5:4 | 1.25 | 1.4 | 1.40 |
| m3 | 4:3 | 1.33 | 1.4 | 1.40 |

### Step 5: the final sizes beside the kit's sky130_fd_sc_hd__fa_1

sky130_fd_sc_hd__fa_1: build/extracted/sky130_fd_sc_hd__fa_1.spice (`signoff extract signoff/sulk.toml sky130_fd_sc_hd__fa_1`, extracted, with wiring capacitance); sulk_fa_hyb_1: the schematic netlist (no wiring capacitance). Same bench, same session. Leakage: DC operating point in each of the 8 input states, abstol 1e-16, current of the supply feeding VPWR and VPB, mean of the 8 (in pA, as the leakage benches print it; the kit's fa_1 mean here is the architecture's 4.85 pA anchor, section 6).

| cell | output errors | worst delay (ps) | at | power (uW) | PDP (fJ) | mean leakage (pA) |
|---|---|---|---|---|---|---|
| sulk_fa_hyb_1 | 0 | 920.0 | SUM edge 22 (5->1) | 21.727 | 19.99 | 7.51 |
| sky130_fd_sc_hd__fa_1 | 0 | 1302.1 | SUM edge 22 (5->1) | 20.562 | 26.77 | 4.83 |

The final sizes simulated again on this second deck (abstol 1e-16, the kit's cell beside): PDP 19.98 fJ against 19.99 fJ in the study (-0.03 %).

| state (A B CIN) | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| sulk_fa_hyb_1 (pA) | 5.20 | 5.20 | 7.94 | 10.44 | 6.70 | 9.05 | 7.85 | 7.69 |
| sky130_fd_sc_hd__fa_1 (pA) | 3.08 | 6.17 | 4.01 | 6.17 | 4.00 | 4.01 | 4.07 | 7.17 |

## Sizing step 5: lengths, leakage and lowest supply

### Sizing step 5: sulk_xxn2_1

#### Rule

Written by the driver before the first simulation, and applied in this order:

1. Only points whose PDP and worst delay at 100 fF (tt, 1.80 V, 25 C) are no worse than the kit's xor2_1 + xnor2_1 count. If no point meets both, that is a listed miss and the rest of the rule applies to every point.
2. Among them, the least lowest supply at tt with the recovery test (vmin_v of sizing/vmin.tcl, inputs at 0.1 and 0.9 VDD). Points within one 10 mV step of the least count as equal.
3. Among those, the least mean leakage at tt 100 C, 1.80 V, counted as the power drawn from every source including the inputs, because pass devices draw part of the leakage from the inputs (Design review of the architecture, DR-15). The supply current (VPWR and VPB) and 25 C are shown beside.

A point is chosen only if every finger lies at least 0.01 um inside every bound of the model bin that holds it, in W and in L. Points on a bound are measured and shown, never chosen. The coordinate search applies the same rule to the candidates of each coordinate, among those whose moved size lies inside its bin on that axis. At the chosen point the P/N ratio (range 1.0 to 1.5) is recorded, and the XOR/XNOR transition criterion of the core.

#### Bench

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty), 81 points, 2752 s on one core (28 s a point at tt, then the further corners and the kit's supplies). The cell is build/cdl/sulk_xxn2_1.cdl with every device in two fingers (nf 2, W twice the finger), as the layout draws it, so each finger falls in its own model bin. The committed schematics give each device as one finger of the whole W (nf 1), which ngspice bins as one wide device, and the run measures the start that way beside (p081). The kit's cells come from its CDL by vmin::kit_subckt, given the schematics' drain and source areas (0.29 um of diffusion beyond the gate); the same cells without areas, as the CDL reads, are shown beside. Both sit in the cell's ngspice -p session (one thread, models libs.tech/combined/sky130.lib.spice section tt, gmin 1e-17 from tech/spice_options.spice, abstol 1e-16, `.option chgtol=1e-15 trtol=3`, all checked in ngspice's option listing), each with its own supply, inputs and 100 fF on every output; sizes change by alterparam and reset.

| measure | how |
|---|---|
| leakage | DC operating point in every input state, inputs at the rails, tt 25 C and 100 C, 1.80 V; mean over the states of the supply current (VPWR and VPB) and of the power of every source including the inputs |
| PDP | walk of every ordered transition of the 4 vectors, 10 ns a vector, 100 ps ramps, `tran 10p 1.3e-07 0 1n`; worst 50 %-50 % delay of any output, mean supply power over the walk (input charge excluded), PDP their product (sizing/measure.tcl) |
| lowest supply | sizing/vmin.tcl (vmin::bench_of, vmin::search) on the point's netlist, its own session: DC, walk, recovery test, the largest; inputs at 0.1 and 0.9 VDD unless at the rails |

Candidates: nfet L 0.15, 0.16, 0.18, 0.20, 0.22, 0.25, 0.30, 0.35, 0.45, 0.50; pfet L 0.15, 0.16, 0.18, 0.20, 0.22, 0.25; nfet finger 0.42, 0.48, 0.50; pfet finger 0.59, 0.50 um. The first pass tries every candidate of each coordinate, later passes the 2 lengths next to the current one (the candidate sets are cut there to bound the run) and every width, for at most 3 passes and 85 points.

Estimate printed before the search: 59 points in the first pass, at most 20 in each later one, 23 s for the first point, so at most about 38 minutes before the ss, rails and kit runs.

#### Chosen point

Point p061, by the rule over every working point inside its bins (8 within one step of the least supply: p058, p059, p060, p061, p071, p075, p078, p079). The coordinate search ended there.

| role | nfets | nfet L (um) | bin | pfets | pfet L (um) | bin | start L n/p |
|---|---|---|---|---|---|---|---|
| pass | MN4 MN5 | 0.20 | 47 | MP1 MP2 | 0.16 | 40 | 0.15/0.15 |
| stack | MN1 MN2 | 0.16 | 48 | MP3 MP4 | 0.16 | 40 | 0.15/0.15 |
| feedback | MN3 | 0.16 | 48 | MP5 | 0.22 | 39 | 0.15/0.15 |
| inverters | MN6 MN7 | 0.16 | 48 | MP6 MP7 | 0.22 | 39 | 0.15/0.15 |

Finger widths: nfet 0.48 um, pfet 0.59 um (W = 2 x finger: 0.96 and 1.18 um); the start had 0.42 and 0.59 um. P/N ratio Wp/Wn = 1.23, inside the range 1.0 to 1.5.

XOR/XNOR transition criterion (read as in the Sizing study, step 3: each 10-90 % transition of xo and xn at most 10 % longer than the 80 ps 10-90 % time of the input ramp that caused it, limit 88 ps): worst 236.9 ps (XO edge 4 (4->0)), margin -148.9 ps: not met. At the start: worst 205.4 ps.

| figure | chosen p061 | start p001 | xor2_1 + xnor2_1 (areas) | xor2_1 + xnor2_1 (CDL bare) | start, nf 1 p081 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 6.89 | 7.96 | 3.36 | 3.45 | 4.27 |
| mean power of every source, tt 25 C (pW) | 12.7 | 14.5 | 6.05 | 6.2 | 8.14 |
| mean supply leakage, tt 100 C (pA) | 30.2 | 42.7 | 131 | 116 | 44.5 |
| mean power of every source, tt 100 C (pW) | 93.4 | 116 | 235 | 209 | 128 |
| worst delay at 100 fF (ps) | 1182.7 | 863.0 | 1398.0 | 1373.7 | 860.4 |
| mean supply power (uW) | 23 | 22.9 | 23.4 | 22.8 | 23 |
| PDP (fJ) | 27.23 | 19.75 | 32.66 | 31.38 | 19.82 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.54 (0.23 / 0.54 / 0.54) | 0.97 (0.94 / 0.97 / 0.97) | xor2_1 0.48 (0.15 / 0.48 / 0.48); xnor2_1 0.46 (0.14 / 0.46 / 0.46) | - | 0.60 (0.19 / 0.60 / 0.60) |
| lowest supply, ss 100 C (V) | 0.39 (0.18 / 0.39 / 0.39) | 1.05 (1.05 / 1.05 / 1.05) | xor2_1 0.39 (0.27 / 0.39 / 0.39); xnor2_1 0.37 (0.26 / 0.37 / 0.37) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.50 (0.19 / 0.50 / 0.50) | - | xor2_1 0.42 (0.12 / 0.42 / 0.42); xnor2_1 0.43 (0.13 / 0.43 / 0.43) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.36 (0.17 / 0.36 / 0.36) | - | xor2_1 0.34 (0.24 / 0.34 / 0.34); xnor2_1 0.34 (0.24 / 0.34 / 0.34) | - | - |

Lowest supplies as `largest (DC / walk / recovery)`. Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty).

| kit cell | delay (ps) | power (uW) | PDP (fJ) | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | 1396.8 | 11.7 | 16.3 | 1.33 | 2.39 | 59.4 | 107 |
| sky130_fd_sc_hd__xnor2_1 | 1398.0 | 11.7 | 16.3 | 2.03 | 3.66 | 71.4 | 128 |
| sky130_fd_sc_hd__xor2_1__bare | 1373.7 | 11.4 | 15.7 | 1.37 | 2.46 | 51.8 | 93.3 |
| sky130_fd_sc_hd__xnor2_1__bare | 1373.7 | 11.4 | 15.7 | 2.08 | 3.74 | 64.2 | 116 |

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty) (first point's session).

Leakage of each input state at the chosen point and at the start (supply current, pA; A, B at the rails):

| point | temperature | 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|
| p061 | 25 C | 2.57 | 9.93 | 7.28 | 7.77 |
| p061 | 100 C | 42.6 | 28.8 | 28.7 | 20.5 |
| p001 | 25 C | 3.04 | 11.5 | 8.75 | 8.59 |
| p001 | 100 C | 40.2 | 51.6 | 50.5 | 28.4 |

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty).

#### What each choice cost

Each move of the search, with the point it led to, against the start p001.

| pass | coordinate | from | to | point | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply tt (V) | PDP (fJ) | delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| - | start | - | - | p001 | 116 | 42.7 | 7.96 | 0.97 | 19.75 | 863.0 |
| 1 | pass nfet L | 0.15 | 0.22 | p005 | 123 (+6%) | 44.6 (+5%) | 8 (+0%) | 0.52 (-450 mV) | 19.8 (+0%) | 865.1 |
| 1 | pass pfet L | 0.15 | 0.16 | p011 | 114 (-2%) | 44.6 (+4%) | 7.92 (-0%) | 0.54 (-430 mV) | 19.86 (+1%) | 866.9 |
| 1 | stack nfet L | 0.15 | 0.16 | p016 | 112 (-4%) | 44.6 (+4%) | 7.92 (-0%) | 0.54 (-430 mV) | 19.86 (+1%) | 866.9 |
| 1 | stack pfet L | 0.15 | 0.16 | p025 | 108 (-7%) | 42.3 (-1%) | 7.89 (-1%) | 0.54 (-430 mV) | 20.04 (+1%) | 874.4 |
| 1 | feedback nfet L | 0.15 | 0.16 | p030 | 105 (-10%) | 42.3 (-1%) | 7.89 (-1%) | 0.54 (-430 mV) | 20.08 (+2%) | 876.2 |
| 1 | feedback pfet L | 0.15 | 0.22 | p042 | 96.4 (-17%) | 37.4 (-12%) | 7.54 (-5%) | 0.54 (-430 mV) | 20.13 (+2%) | 880.8 |
| 1 | inverters nfet L | 0.15 | 0.16 | p044 | 91 (-22%) | 34.4 (-19%) | 7.51 (-6%) | 0.54 (-430 mV) | 20.18 (+2%) | 882.5 |
| 1 | inverters pfet L | 0.15 | 0.22 | p056 | 73.2 (-37%) | 24.5 (-43%) | 6.81 (-14%) | 0.54 (-430 mV) | 27.0 (+37%) | 1177.7 |
| 1 | nfet finger W | 0.42 | 0.48 | p058 | 105 (-10%) | 33.3 (-22%) | 6.95 (-13%) | 0.54 (-430 mV) | 27.24 (+38%) | 1183.4 |
| 2 | pass nfet L | 0.22 | 0.20 | p061 | 93.4 (-20%) | 30.2 (-29%) | 6.89 (-13%) | 0.54 (-430 mV) | 27.23 (+38%) | 1182.7 |

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty).

#### Misses

- Lowest supply at tt: 0.54 V against 0.48 V for xor2_1 + xnor2_1 (+60 mV).
- Lowest supply at tt, inputs at the rails: 0.50 V against 0.43 V for xor2_1 + xnor2_1 (+70 mV).
- Lowest supply at ss 100 C, inputs at the rails: 0.36 V against 0.34 V for xor2_1 + xnor2_1 (+20 mV).
- Mean supply leakage at tt 25 C: 6.89 pA against 3.36 pA for xor2_1 + xnor2_1 (2.05x).
- Mean power of every source at tt 25 C: 12.7 pW against 6.05 pW for xor2_1 + xnor2_1 (2.10x).
- XOR/XNOR transition criterion not met: worst 236.9 ps, 148.9 ps past the limit.

#### Physical gains and model artefacts

From each coordinate's first-pass scan (the other sizes as they stood then): the model bins (cards nshort_model.N and phighvt_model.N) of the candidates inside their bins where the leakage at 100 C (the power of every source) fell more than 5 %, or the lowest supply more than one step, below the scan's starting value. A gain that shows in two bins or more, or in one bin while the figure moves one way over the whole scan, is taken as physical; one that shows in one bin only against the trend, or only at a bin bound, as a model artefact, as in the Device map (section Physical differences and bin artefacts). In that map the nfet's off-current has a smooth minimum near L 0.18 um for the 0.42 um finger and falls towards L 0.50 um for wider fingers, the hvt pfet's is a GIDL term at 25 C that falls smoothly with L, and drain junctions carry about 1 pA a finger at 100 C.

| coordinate | from | to | bin of the pick | leakage 100 C (every source) gain | lowest supply gain |
|---|---|---|---|---|---|
| pass nfet L | 0.15 | 0.22 | 47 | only at bin bounds: artefact | bins 46, 47, 48: physical |
| pass pfet L | 0.15 | 0.16 | 40 | bins 39, 40: physical | no gain |
| stack nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| stack pfet L | 0.15 | 0.16 | 40 | bin 39, and one way over the whole scan: physical | no gain |
| feedback nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| feedback pfet L | 0.15 | 0.22 | 39 | bin 39, and one way over the whole scan: physical | no gain |
| inverters nfet L | 0.15 | 0.16 | 48 | bin 48 only: artefact | no gain |
| inverters pfet L | 0.15 | 0.22 | 39 | bins 39, 40: physical | no gain |
| nfet finger W | 0.42 | 0.48 | 47 | no gain | no gain |
| pfet finger W | 0.59 | 0.59 | 40 | no gain | no gain |

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty).

#### Front: leakage at 100 C against the lowest supply

Every working point's (lowest supply at tt, mean leakage at 100 C as the rule counts it, the power of every source); the points no other point beats in both are listed (plot: build/sizing/step5/sulk_xxn2_1/front.svg). Lowest supply at ss for the first 8 of them.

| point | sizes | lowest supply tt (V) | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply ss (V) | PDP (fJ) | delay (ps) | meets kit | bins |
|---|---|---|---|---|---|---|---|---|---|---|
| p005 | W 0.42/0.59; pass 0.22/0.15; stack 0.15/0.15; feedback 0.15/0.15; inverters 0.15/0.15 | 0.52 | 123 | 44.6 | 8 | 0.39 | 19.8 | 865.1 | yes | edge |
| p008 | W 0.42/0.59; pass 0.35/0.15; stack 0.15/0.15; feedback 0.15/0.15; inverters 0.15/0.15 | 0.51 | 138 | 48.6 | 8.09 | 0.38 | 19.93 | 870.3 | yes | edge |
| p047 | W 0.42/0.59; pass 0.22/0.16; stack 0.16/0.16; feedback 0.16/0.22; inverters 0.22/0.15 | 0.53 | 103 | 41.3 | 7.62 | 0.40 | 20.43 | 891.1 | yes | edge |
| p077 | W 0.42/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; inverters 0.16/0.22 | 0.54 | 62.4 | 21.5 | 6.77 | 0.42 | 26.98 | 1177.1 | yes | edge |

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty).

#### Search

Every point the search evaluated, a table a pass (also results.csv). Kit: PDP 32.66 fJ, delay 1398.0 ps. `edge`: a finger on or within 0.01 um of a bound of its bin (measured, never chosen). **bold**: the value the rule kept for the coordinate.

##### Pass 1 (sizes changed)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p001 | pass nfet L | 0.15 | edge (l) | 7.96 | 42.7 | 116 | 0.97 | 19.75 | 863.0 | yes |
| p002 | pass nfet L | 0.16 | edge | 7.94 | 41.2 | 111 | 0.95 | 19.76 | 863.3 | yes |
| p003 | pass nfet L | 0.18 | edge (l) | 7.93 | 40.1 | 107 | 0.97 | 19.78 | 864.1 | yes |
| p004 | pass nfet L | 0.20 | edge | 7.95 | 41.6 | 112 | 0.62 | 19.78 | 864.6 | yes |
| p005 | pass nfet L | **0.22** | edge | 8 | 44.6 | 123 | 0.52 | 19.8 | 865.1 | yes |
| p006 | pass nfet L | 0.25 | edge (l) | 8.14 | 51.5 | 148 | 0.51 | 19.83 | 866.2 | yes |
| p007 | pass nfet L | 0.30 | edge | 8.13 | 50.3 | 144 | 0.51 | 19.88 | 868.3 | yes |
| p008 | pass nfet L | 0.35 | edge | 8.09 | 48.6 | 138 | 0.51 | 19.93 | 870.3 | yes |
| p009 | pass nfet L | 0.45 | edge | 8.04 | 45.8 | 128 | 0.52 | 20.04 | 874.6 | yes |
| p010 | pass nfet L | 0.50 | edge (l) | 8.02 | 44.9 | 124 | 1.09 | 20.09 | 876.9 | yes |
| p005 | pass pfet L | 0.15 | edge (l) | 8 | 44.6 | 123 | 0.52 | 19.8 | 865.1 | yes |
| p011 | pass pfet L | **0.16** | edge | 7.92 | 44.6 | 114 | 0.54 | 19.86 | 866.9 | yes |
| p012 | pass pfet L | 0.18 | edge (l) | 7.79 | 44.4 | 108 | 0.59 | 19.93 | 868.9 | yes |
| p013 | pass pfet L | 0.20 | edge | 7.52 | 44.2 | 106 | 0.62 | 19.99 | 870.4 | yes |
| p014 | pass pfet L | 0.22 | edge | 7.31 | 43.9 | 106 | 0.65 | 20.04 | 871.5 | yes |
| p015 | pass pfet L | 0.25 | edge (l) | 7.09 | 43.7 | 105 | 0.69 | 20.13 | 873.6 | yes |
| p011 | stack nfet L | 0.15 | edge (l) | 7.92 | 44.6 | 114 | 0.54 | 19.86 | 866.9 | yes |
| p016 | stack nfet L | **0.16** | edge | 7.92 | 44.6 | 112 | 0.54 | 19.86 | 866.9 | yes |
| p017 | stack nfet L | 0.18 | edge (l) | 7.92 | 44.6 | 110 | 0.54 | 19.86 | 866.9 | yes |
| p018 | stack nfet L | 0.20 | edge | 7.92 | 44.6 | 113 | 0.54 | 19.86 | 866.9 | yes |
| p019 | stack nfet L | 0.22 | edge | 7.92 | 44.6 | 118 | 0.55 | 19.86 | 866.9 | yes |
| p020 | stack nfet L | 0.25 | edge (l) | 7.92 | 44.6 | 129 | 0.55 | 19.86 | 866.8 | yes |
| p021 | stack nfet L | 0.30 | edge | 7.92 | 44.6 | 127 | 0.55 | 19.86 | 866.9 | yes |
| p022 | stack nfet L | 0.35 | edge | 7.92 | 44.6 | 125 | 0.55 | 19.85 | 866.9 | yes |
| p023 | stack nfet L | 0.45 | edge | 7.92 | 44.6 | 120 | 0.55 | 19.86 | 866.9 | yes |
| p024 | stack nfet L | 0.50 | edge (l) | 7.92 | 44.6 | 119 | 0.55 | 19.85 | 866.6 | yes |
| p016 | stack pfet L | 0.15 | edge (l) | 7.92 | 44.6 | 112 | 0.54 | 19.86 | 866.9 | yes |
| p025 | stack pfet L | **0.16** | edge | 7.89 | 42.3 | 108 | 0.54 | 20.04 | 874.4 | yes |
| p026 | stack pfet L | 0.18 | edge (l) | 7.85 | 40.8 | 105 | 0.54 | 20.37 | 889.0 | yes |
| p027 | stack pfet L | 0.20 | edge | 7.77 | 40.4 | 104 | 0.56 | 20.74 | 904.6 | yes |
| p028 | stack pfet L | 0.22 | edge | 7.72 | 40.2 | 104 | 0.59 | 21.06 | 918.8 | yes |
| p029 | stack pfet L | 0.25 | edge (l) | 7.66 | 40 | 104 | 0.61 | 21.6 | 942.2 | yes |
| p025 | feedback nfet L | 0.15 | edge (l) | 7.89 | 42.3 | 108 | 0.54 | 20.04 | 874.4 | yes |
| p030 | feedback nfet L | **0.16** | edge | 7.89 | 42.3 | 105 | 0.54 | 20.08 | 876.2 | yes |
| p031 | feedback nfet L | 0.18 | edge (l) | 7.89 | 42.3 | 103 | 0.54 | 20.19 | 880.5 | yes |
| p032 | feedback nfet L | 0.20 | edge | 7.89 | 42.3 | 106 | 0.55 | 20.2 | 880.5 | yes |
| p033 | feedback nfet L | 0.22 | edge | 7.89 | 42.3 | 111 | 0.56 | 20.24 | 881.7 | yes |
| p034 | feedback nfet L | 0.25 | edge (l) | 7.89 | 42.3 | 124 | 0.57 | 20.32 | 884.6 | yes |
| p035 | feedback nfet L | 0.30 | edge | 7.89 | 42.3 | 122 | 0.57 | 20.57 | 894.7 | yes |
| p036 | feedback nfet L | 0.35 | edge | 7.89 | 42.3 | 119 | 0.57 | 20.84 | 905.2 | yes |
| p037 | feedback nfet L | 0.45 | edge | 7.89 | 42.3 | 114 | 0.57 | 21.33 | 924.5 | yes |
| p038 | feedback nfet L | 0.50 | edge (l) | 7.89 | 42.3 | 112 | 0.57 | 21.61 | 935.5 | yes |
| p030 | feedback pfet L | 0.15 | edge (l) | 7.89 | 42.3 | 105 | 0.54 | 20.08 | 876.2 | yes |
| p039 | feedback pfet L | 0.16 | edge | 7.85 | 39.8 | 101 | 0.54 | 20.09 | 877.3 | yes |
| p040 | feedback pfet L | 0.18 | edge (l) | 7.78 | 38.2 | 97.8 | 0.54 | 20.11 | 879.0 | yes |
| p041 | feedback pfet L | 0.20 | edge | 7.64 | 37.6 | 96.8 | 0.54 | 20.11 | 879.6 | yes |
| p042 | feedback pfet L | **0.22** | edge | 7.54 | 37.4 | 96.4 | 0.54 | 20.13 | 880.8 | yes |
| p043 | feedback pfet L | 0.25 | edge (l) | 7.43 | 37.2 | 96 | 0.54 | 20.15 | 882.3 | yes |
| p042 | inverters nfet L | 0.15 | edge (l) | 7.54 | 37.4 | 96.4 | 0.54 | 20.13 | 880.8 | yes |
| p044 | inverters nfet L | **0.16** | edge | 7.51 | 34.4 | 91 | 0.54 | 20.18 | 882.5 | yes |
| p045 | inverters nfet L | 0.18 | edge (l) | 7.49 | 32.1 | 86.9 | 0.54 | 20.28 | 886.2 | yes |
| p046 | inverters nfet L | 0.20 | edge | 7.52 | 35.2 | 92.5 | 0.54 | 20.33 | 887.5 | yes |
| p047 | inverters nfet L | 0.22 | edge | 7.62 | 41.3 | 103 | 0.53 | 20.43 | 891.1 | yes |
| p048 | inverters nfet L | 0.25 | edge (l) | 7.91 | 54.9 | 128 | 0.53 | 20.52 | 894.1 | yes |
| p049 | inverters nfet L | 0.30 | edge | 7.88 | 52.6 | 124 | 0.53 | 20.74 | 901.3 | yes |
| p050 | inverters nfet L | 0.35 | edge | 7.81 | 49.1 | 118 | 0.53 | 20.88 | 905.7 | yes |
| p051 | inverters nfet L | 0.45 | edge | 7.71 | 43.7 | 108 | 0.54 | 21.22 | 916.6 | yes |
| p052 | inverters nfet L | 0.50 | edge (l) | 7.67 | 41.8 | 104 | 0.54 | 21.42 | 923.3 | yes |
| p044 | inverters pfet L | 0.15 | edge (l) | 7.51 | 34.4 | 91 | 0.54 | 20.18 | 882.5 | yes |
| p053 | inverters pfet L | 0.16 | edge | 7.42 | 29.4 | 82 | 0.54 | 21.08 | 921.6 | yes |
| p054 | inverters pfet L | 0.18 | edge (l) | 7.29 | 26.1 | 76.1 | 0.54 | 22.95 | 1002.6 | yes |
| p055 | inverters pfet L | 0.20 | edge | 7.02 | 25 | 74.2 | 0.54 | 24.97 | 1089.9 | yes |
| p056 | inverters pfet L | **0.22** | edge | 6.81 | 24.5 | 73.2 | 0.54 | 27.0 | 1177.7 | yes |
| p057 | inverters pfet L | 0.25 | edge (l) | 6.59 | 24.1 | 72.5 | 0.57 | 30.01 | 1307.5 | yes |
| p056 | nfet finger W | 0.42 | edge (w) | 6.81 | 24.5 | 73.2 | 0.54 | 27.0 | 1177.7 | yes |
| p058 | nfet finger W | **0.48** | inside | 6.95 | 33.3 | 105 | 0.54 | 27.24 | 1183.4 | yes |
| p059 | nfet finger W | 0.50 | inside | 7.02 | 37.3 | 119 | 0.54 | 27.32 | 1185.5 | yes |
| p058 | pfet finger W | **0.59** | inside | 6.95 | 33.3 | 105 | 0.54 | 27.24 | 1183.4 | yes |
| p060 | pfet finger W | 0.50 | inside | 9.12 | 34.7 | 105 | 0.54 | 30.09 | 1312.9 | yes |

##### Pass 2 (sizes changed)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p061 | pass nfet L | **0.20** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p058 | pass nfet L | 0.22 | inside | 6.95 | 33.3 | 105 | 0.54 | 27.24 | 1183.4 | yes |
| p062 | pass nfet L | 0.25 | edge (l) | 7.05 | 37.2 | 119 | 0.54 | 27.26 | 1184.6 | yes |
| p063 | pass pfet L | 0.15 | edge (l) | 6.97 | 30.2 | 102 | 0.54 | 27.18 | 1181.5 | yes |
| p061 | pass pfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p064 | pass pfet L | 0.18 | edge (l) | 6.76 | 30 | 87.5 | 0.59 | 27.29 | 1184.4 | yes |
| p065 | stack nfet L | 0.15 | edge (l) | 6.89 | 30.2 | 94.3 | 0.54 | 27.22 | 1182.7 | yes |
| p061 | stack nfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p066 | stack nfet L | 0.18 | edge (l) | 6.89 | 30.2 | 91.3 | 0.55 | 27.22 | 1182.6 | yes |
| p067 | stack pfet L | 0.15 | edge (l) | 6.92 | 32.4 | 97.4 | 0.54 | 27.01 | 1173.3 | yes |
| p061 | stack pfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p068 | stack pfet L | 0.18 | edge (l) | 6.85 | 28.7 | 90.7 | 0.55 | 27.61 | 1199.1 | yes |
| p069 | feedback nfet L | 0.15 | edge (l) | 6.89 | 30.2 | 94.4 | 0.54 | 27.18 | 1181.4 | yes |
| p061 | feedback nfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p070 | feedback nfet L | 0.18 | edge (l) | 6.89 | 30.2 | 91 | 0.54 | 27.32 | 1185.9 | yes |
| p071 | feedback pfet L | 0.20 | inside | 6.99 | 30.4 | 93.8 | 0.54 | 27.21 | 1181.3 | yes |
| p061 | feedback pfet L | **0.22** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p072 | feedback pfet L | 0.25 | edge (l) | 6.78 | 29.9 | 93 | 0.55 | 27.23 | 1184.1 | yes |
| p073 | inverters nfet L | 0.15 | edge (l) | 6.9 | 31.3 | 95.5 | 0.55 | 27.18 | 1181.3 | yes |
| p061 | inverters nfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p074 | inverters nfet L | 0.18 | edge (l) | 6.86 | 27.5 | 88.6 | 0.54 | 27.32 | 1185.7 | yes |
| p075 | inverters pfet L | 0.20 | inside | 7.09 | 30.7 | 94.3 | 0.54 | 25.18 | 1094.9 | yes |
| p061 | inverters pfet L | **0.22** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p076 | inverters pfet L | 0.25 | edge (l) | 6.66 | 29.7 | 92.6 | 0.57 | 30.23 | 1311.9 | yes |
| p077 | nfet finger W | 0.42 | edge (w) | 6.77 | 21.5 | 62.4 | 0.54 | 26.98 | 1177.1 | yes |
| p061 | nfet finger W | **0.48** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p078 | nfet finger W | 0.50 | inside | 6.96 | 34.5 | 109 | 0.55 | 27.3 | 1184.7 | yes |
| p061 | pfet finger W | **0.59** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p079 | pfet finger W | 0.50 | inside | 9.06 | 31.6 | 94.2 | 0.55 | 30.07 | 1311.7 | yes |

##### Pass 3 (no change)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p080 | pass nfet L | 0.18 | edge (l) | 6.84 | 27.3 | 83 | 0.55 | 27.21 | 1182.0 | yes |
| p061 | pass nfet L | **0.20** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p058 | pass nfet L | 0.22 | inside | 6.95 | 33.3 | 105 | 0.54 | 27.24 | 1183.4 | yes |
| p063 | pass pfet L | 0.15 | edge (l) | 6.97 | 30.2 | 102 | 0.54 | 27.18 | 1181.5 | yes |
| p061 | pass pfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p064 | pass pfet L | 0.18 | edge (l) | 6.76 | 30 | 87.5 | 0.59 | 27.29 | 1184.4 | yes |
| p065 | stack nfet L | 0.15 | edge (l) | 6.89 | 30.2 | 94.3 | 0.54 | 27.22 | 1182.7 | yes |
| p061 | stack nfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p066 | stack nfet L | 0.18 | edge (l) | 6.89 | 30.2 | 91.3 | 0.55 | 27.22 | 1182.6 | yes |
| p067 | stack pfet L | 0.15 | edge (l) | 6.92 | 32.4 | 97.4 | 0.54 | 27.01 | 1173.3 | yes |
| p061 | stack pfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p068 | stack pfet L | 0.18 | edge (l) | 6.85 | 28.7 | 90.7 | 0.55 | 27.61 | 1199.1 | yes |
| p069 | feedback nfet L | 0.15 | edge (l) | 6.89 | 30.2 | 94.4 | 0.54 | 27.18 | 1181.4 | yes |
| p061 | feedback nfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p070 | feedback nfet L | 0.18 | edge (l) | 6.89 | 30.2 | 91 | 0.54 | 27.32 | 1185.9 | yes |
| p071 | feedback pfet L | 0.20 | inside | 6.99 | 30.4 | 93.8 | 0.54 | 27.21 | 1181.3 | yes |
| p061 | feedback pfet L | **0.22** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p072 | feedback pfet L | 0.25 | edge (l) | 6.78 | 29.9 | 93 | 0.55 | 27.23 | 1184.1 | yes |
| p073 | inverters nfet L | 0.15 | edge (l) | 6.9 | 31.3 | 95.5 | 0.55 | 27.18 | 1181.3 | yes |
| p061 | inverters nfet L | **0.16** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p074 | inverters nfet L | 0.18 | edge (l) | 6.86 | 27.5 | 88.6 | 0.54 | 27.32 | 1185.7 | yes |
| p075 | inverters pfet L | 0.20 | inside | 7.09 | 30.7 | 94.3 | 0.54 | 25.18 | 1094.9 | yes |
| p061 | inverters pfet L | **0.22** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p076 | inverters pfet L | 0.25 | edge (l) | 6.66 | 29.7 | 92.6 | 0.57 | 30.23 | 1311.9 | yes |
| p077 | nfet finger W | 0.42 | edge (w) | 6.77 | 21.5 | 62.4 | 0.54 | 26.98 | 1177.1 | yes |
| p061 | nfet finger W | **0.48** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p078 | nfet finger W | 0.50 | inside | 6.96 | 34.5 | 109 | 0.55 | 27.3 | 1184.7 | yes |
| p061 | pfet finger W | **0.59** | inside | 6.89 | 30.2 | 93.4 | 0.54 | 27.23 | 1182.7 | yes |
| p079 | pfet finger W | 0.50 | inside | 9.06 | 31.6 | 94.2 | 0.55 | 30.07 | 1311.7 | yes |

Run: `tclsh sizing/size.tcl -step5 sulk_xxn2_1`, commit 6f48912 (dirty).

### Sizing step 5: sulk_ha_1

#### Rule

Written by the driver before the first simulation, and applied in this order:

1. Only points whose PDP and worst delay at 100 fF (tt, 1.80 V, 25 C) are no worse than the kit's ha_1 count. If no point meets both, that is a listed miss and the rest of the rule applies to every point.
2. Among them, the least lowest supply at tt with the recovery test (vmin_v of sizing/vmin.tcl, inputs at 0.1 and 0.9 VDD). Points within one 10 mV step of the least count as equal.
3. Among those, the least mean leakage at tt 100 C, 1.80 V, counted as the power drawn from every source including the inputs, because pass devices draw part of the leakage from the inputs (Design review of the architecture, DR-15). The supply current (VPWR and VPB) and 25 C are shown beside.

A point is chosen only if every finger lies at least 0.01 um inside every bound of the model bin that holds it, in W and in L. Points on a bound are measured and shown, never chosen. The coordinate search applies the same rule to the candidates of each coordinate, among those whose moved size lies inside its bin on that axis. At the chosen point the P/N ratio (range 1.0 to 1.5) is recorded, and the XOR/XNOR transition criterion of the core.

#### Bench

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty), 36 points, 1592 s on one core (33 s a point at tt, then the further corners and the kit's supplies). The cell is build/cdl/sulk_ha_1.cdl with every device in two fingers (nf 2, W twice the finger), as the layout draws it, so each finger falls in its own model bin. The committed schematics give each device as one finger of the whole W (nf 1), which ngspice bins as one wide device, and the run measures the start that way beside (p036). The kit's cells come from its CDL by vmin::kit_subckt, given the schematics' drain and source areas (0.29 um of diffusion beyond the gate); the same cells without areas, as the CDL reads, are shown beside. Both sit in the cell's ngspice -p session (one thread, models libs.tech/combined/sky130.lib.spice section tt, gmin 1e-17 from tech/spice_options.spice, abstol 1e-16, `.option chgtol=1e-15 trtol=3`, all checked in ngspice's option listing), each with its own supply, inputs and 100 fF on every output; sizes change by alterparam and reset.

| measure | how |
|---|---|
| leakage | DC operating point in every input state, inputs at the rails, tt 25 C and 100 C, 1.80 V; mean over the states of the supply current (VPWR and VPB) and of the power of every source including the inputs |
| PDP | walk of every ordered transition of the 4 vectors, 10 ns a vector, 100 ps ramps, `tran 10p 1.3e-07 0 1n`; worst 50 %-50 % delay of any output, mean supply power over the walk (input charge excluded), PDP their product (sizing/measure.tcl) |
| lowest supply | sizing/vmin.tcl (vmin::bench_of, vmin::search) on the point's netlist, its own session: DC, walk, recovery test, the largest; inputs at 0.1 and 0.9 VDD unless at the rails |

Candidates: nfet L 0.15, 0.16, 0.18, 0.20, 0.22, 0.25, 0.30, 0.35, 0.45, 0.50; pfet L 0.15, 0.16, 0.18, 0.20, 0.22, 0.25 um. The finger widths and the core's pass, stack and feedback lengths are sulk_xxn2_1's step-5 result (sizing/sizes.tcl), because the drawn row takes one finger width and the five schematics share one core. The first pass tries every candidate of each coordinate, later passes the 2 lengths next to the current one (the candidate sets are cut there to bound the run) and every width, for at most 3 passes and 85 points.

Estimate printed before the search: 28 points in the first pass, at most 8 in each later one, 35 s for the first point, so at most about 26 minutes before the ss, rails and kit runs.

#### Chosen point

Point p025, by the rule over every working point inside its bins (1 within one step of the least supply: p025). The coordinate search ended there.

| role | nfets | nfet L (um) | bin | pfets | pfet L (um) | bin | start L n/p |
|---|---|---|---|---|---|---|---|
| pass (sulk_xxn2_1) | MN4 MN5 | 0.20 | 47 | MP1 MP2 | 0.16 | 40 | 0.20/0.16 |
| stack (sulk_xxn2_1) | MN1 MN2 | 0.16 | 48 | MP3 MP4 | 0.16 | 40 | 0.16/0.16 |
| feedback (sulk_xxn2_1) | MN3 | 0.16 | 48 | MP5 | 0.22 | 39 | 0.16/0.22 |
| nand | MN8 MN9 | 0.16 | 48 | MP8 MP9 | 0.16 | 40 | 0.15/0.15 |
| inverters | MN6 MN10 | 0.16 | 48 | MP6 MP10 | 0.16 | 40 | 0.15/0.15 |

Finger widths: nfet 0.48 um, pfet 0.59 um (W = 2 x finger: 0.96 and 1.18 um); the start had 0.48 and 0.59 um. P/N ratio Wp/Wn = 1.23, inside the range 1.0 to 1.5.

XOR/XNOR transition criterion (read as in the Sizing study, step 3: each 10-90 % transition of xo and xn at most 10 % longer than the 80 ps 10-90 % time of the input ramp that caused it, limit 88 ps): worst 220.5 ps (XO edge 4 (4->0)), margin -132.5 ps: not met. At the start: worst 220.6 ps.

| figure | chosen p025 | start p001 | ha_1 (areas) | ha_1 (CDL bare) | start, nf 1 p036 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 9.59 | 9.76 | 4.86 | 4.92 | 4.2 |
| mean power of every source, tt 25 C (pW) | 17.6 | 17.9 | 8.75 | 8.86 | 7.71 |
| mean supply leakage, tt 100 C (pA) | 44.5 | 54.7 | 78.3 | 70.3 | 48.4 |
| mean power of every source, tt 100 C (pW) | 119 | 138 | 141 | 126 | 112 |
| worst delay at 100 fF (ps) | 809.4 | 774.2 | 844.8 | 817.1 | 764.2 |
| mean supply power (uW) | 20.7 | 20.6 | 20.1 | 19.9 | 20.8 |
| PDP (fJ) | 16.74 | 15.99 | 17.01 | 16.26 | 15.91 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.49 (0.16 / 0.49 / 0.49) | 0.50 (0.16 / 0.49 / 0.50) | 0.49 (0.14 / 0.49 / 0.49) | - | 0.54 (0.19 / 0.53 / 0.54) |
| lowest supply, ss 100 C (V) | 0.36 (0.15 / 0.36 / 0.36) | 0.36 (0.15 / 0.36 / 0.36) | 0.47 (0.28 / 0.47 / 0.47) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.48 (0.15 / 0.48 / 0.48) | - | 0.45 (0.11 / 0.45 / 0.45) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.34 (0.15 / 0.34 / 0.34) | - | 0.42 (0.27 / 0.42 / 0.42) | - | - |

Lowest supplies as `largest (DC / walk / recovery)`. Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty).

| kit cell | delay (ps) | power (uW) | PDP (fJ) | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ha_1 | 844.8 | 20.1 | 17 | 4.86 | 8.75 | 78.3 | 141 |
| sky130_fd_sc_hd__ha_1__bare | 817.1 | 19.9 | 16.3 | 4.92 | 8.86 | 70.3 | 126 |

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty) (first point's session).

Leakage of each input state at the chosen point and at the start (supply current, pA; A, B at the rails):

| point | temperature | 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|
| p025 | 25 C | 5.86 | 10.6 | 7.96 | 13.9 |
| p025 | 100 C | 50.1 | 42.5 | 43.6 | 41.6 |
| p001 | 25 C | 6.03 | 10.7 | 8.07 | 14.2 |
| p001 | 100 C | 60.3 | 49.9 | 50.8 | 57.8 |

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty).

#### What each choice cost

Each move of the search, with the point it led to, against the start p001.

| pass | coordinate | from | to | point | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply tt (V) | PDP (fJ) | delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| - | start | - | - | p001 | 138 | 54.7 | 9.76 | 0.50 | 15.99 | 774.2 |
| 1 | nand nfet L | 0.15 | 0.16 | p002 | 137 (-1%) | 54.1 (-1%) | 9.75 (-0%) | 0.50 (+0 mV) | 15.99 (+0%) | 774.2 |
| 1 | nand pfet L | 0.15 | 0.16 | p011 | 132 (-4%) | 51.6 (-6%) | 9.71 (-0%) | 0.50 (+0 mV) | 15.99 (+0%) | 774.2 |
| 1 | inverters nfet L | 0.15 | 0.16 | p016 | 130 (-5%) | 50.7 (-7%) | 9.7 (-1%) | 0.49 (-10 mV) | 15.97 (-0%) | 772.6 |
| 1 | inverters pfet L | 0.15 | 0.16 | p025 | 119 (-13%) | 44.5 (-19%) | 9.59 (-2%) | 0.49 (-10 mV) | 16.74 (+5%) | 809.4 |

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty).

#### Misses

- Lowest supply at tt, inputs at the rails: 0.48 V against 0.45 V for ha_1 (+30 mV).
- Mean supply leakage at tt 25 C: 9.59 pA against 4.86 pA for ha_1 (1.97x).
- Mean power of every source at tt 25 C: 17.6 pW against 8.75 pW for ha_1 (2.01x).
- XOR/XNOR transition criterion not met: worst 220.5 ps, 132.5 ps past the limit.

#### Physical gains and model artefacts

From each coordinate's first-pass scan (the other sizes as they stood then): the model bins (cards nshort_model.N and phighvt_model.N) of the candidates inside their bins where the leakage at 100 C (the power of every source) fell more than 5 %, or the lowest supply more than one step, below the scan's starting value. A gain that shows in two bins or more, or in one bin while the figure moves one way over the whole scan, is taken as physical; one that shows in one bin only against the trend, or only at a bin bound, as a model artefact, as in the Device map (section Physical differences and bin artefacts). In that map the nfet's off-current has a smooth minimum near L 0.18 um for the 0.42 um finger and falls towards L 0.50 um for wider fingers, the hvt pfet's is a GIDL term at 25 C that falls smoothly with L, and drain junctions carry about 1 pA a finger at 100 C.

| coordinate | from | to | bin of the pick | leakage 100 C (every source) gain | lowest supply gain |
|---|---|---|---|---|---|
| nand nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| nand pfet L | 0.15 | 0.16 | 40 | bin 39, and one way over the whole scan: physical | no gain |
| inverters nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| inverters pfet L | 0.15 | 0.16 | 40 | bins 39, 40: physical | no gain |

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty).

#### Front: leakage at 100 C against the lowest supply

Every working point's (lowest supply at tt, mean leakage at 100 C as the rule counts it, the power of every source); the points no other point beats in both are listed (plot: build/sizing/step5/sulk_ha_1/front.svg). Lowest supply at ss for the first 8 of them.

| point | sizes | lowest supply tt (V) | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply ss (V) | PDP (fJ) | delay (ps) | meets kit | bins |
|---|---|---|---|---|---|---|---|---|---|---|
| p026 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; nand 0.16/0.16; inverters 0.16/0.18 | 0.50 | 112 | 40.4 | 9.42 | 0.36 | 18.31 | 884.4 | no | edge |
| p027 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; nand 0.16/0.16; inverters 0.16/0.20 | 0.52 | 109 | 39 | 9.09 | 0.36 | 20.18 | 973.6 | no | inside |
| p028 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; nand 0.16/0.16; inverters 0.16/0.22 | 0.54 | 108 | 38.4 | 8.83 | 0.38 | 22.19 | 1069.2 | no | inside |
| p029 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; nand 0.16/0.16; inverters 0.16/0.25 | 0.57 | 107 | 37.8 | 8.55 | 0.40 | 24.86 | 1196.0 | no | edge |
| p035 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; nand 0.16/0.16; inverters 0.18/0.16 | 0.49 | 116 | 42.5 | 9.57 | 0.36 | 16.8 | 811.1 | yes | edge |

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty).

#### Search

Every point the search evaluated, a table a pass (also results.csv). Kit: PDP 17.01 fJ, delay 844.8 ps. `edge`: a finger on or within 0.01 um of a bound of its bin (measured, never chosen). **bold**: the value the rule kept for the coordinate.

##### Pass 1 (sizes changed)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p001 | nand nfet L | 0.15 | edge (l) | 9.76 | 54.7 | 138 | 0.50 | 15.99 | 774.2 | yes |
| p002 | nand nfet L | **0.16** | edge | 9.75 | 54.1 | 137 | 0.50 | 15.99 | 774.2 | yes |
| p003 | nand nfet L | 0.18 | edge (l) | 9.74 | 52.9 | 134 | 0.50 | 16.0 | 774.2 | yes |
| p004 | nand nfet L | 0.20 | edge | 9.78 | 55.8 | 140 | 0.50 | 16.01 | 774.2 | yes |
| p005 | nand nfet L | 0.22 | edge | 9.85 | 59.1 | 145 | 0.50 | 16.02 | 774.9 | yes |
| p006 | nand nfet L | 0.25 | edge (l) | 9.94 | 63.4 | 153 | 0.50 | 16.14 | 780.1 | yes |
| p007 | nand nfet L | 0.30 | edge | 9.91 | 61.3 | 149 | 0.50 | 16.39 | 791.4 | yes |
| p008 | nand nfet L | 0.35 | edge | 9.87 | 59.1 | 145 | 0.50 | 16.65 | 803.1 | yes |
| p009 | nand nfet L | 0.45 | edge | 9.81 | 56.1 | 140 | 0.50 | 17.21 | 828.5 | no |
| p010 | nand nfet L | 0.50 | edge (l) | 9.79 | 55.2 | 138 | 0.50 | 17.6 | 846.6 | no |
| p002 | nand pfet L | 0.15 | edge (l) | 9.75 | 54.1 | 137 | 0.50 | 15.99 | 774.2 | yes |
| p011 | nand pfet L | **0.16** | edge | 9.71 | 51.6 | 132 | 0.50 | 15.99 | 774.2 | yes |
| p012 | nand pfet L | 0.18 | edge (l) | 9.64 | 50 | 129 | 0.50 | 15.99 | 774.2 | yes |
| p013 | nand pfet L | 0.20 | edge | 9.51 | 49.5 | 128 | 0.53 | 16.0 | 774.2 | yes |
| p014 | nand pfet L | 0.22 | edge | 9.4 | 49.2 | 128 | 0.55 | 16.0 | 774.2 | yes |
| p015 | nand pfet L | 0.25 | edge (l) | 9.29 | 49 | 127 | 0.58 | 16.0 | 774.1 | yes |
| p011 | inverters nfet L | 0.15 | edge (l) | 9.71 | 51.6 | 132 | 0.50 | 15.99 | 774.2 | yes |
| p016 | inverters nfet L | **0.16** | edge | 9.7 | 50.7 | 130 | 0.49 | 15.97 | 772.6 | yes |
| p017 | inverters nfet L | 0.18 | edge (l) | 9.68 | 48.8 | 127 | 0.49 | 16.0 | 772.5 | yes |
| p018 | inverters nfet L | 0.20 | edge | 9.75 | 53.1 | 135 | 0.49 | 16.14 | 778.7 | yes |
| p019 | inverters nfet L | 0.22 | edge | 9.84 | 57.7 | 143 | 0.49 | 16.21 | 780.5 | yes |
| p020 | inverters nfet L | 0.25 | edge (l) | 9.99 | 63.7 | 154 | 0.49 | 16.16 | 776.3 | yes |
| p021 | inverters nfet L | 0.30 | edge | 9.91 | 60.1 | 147 | 0.49 | 16.28 | 779.6 | yes |
| p022 | inverters nfet L | 0.35 | edge | 9.85 | 56.6 | 141 | 0.49 | 16.55 | 789.5 | yes |
| p023 | inverters nfet L | 0.45 | edge | 9.76 | 52.3 | 133 | 0.49 | 16.73 | 792.0 | yes |
| p024 | inverters nfet L | 0.50 | edge (l) | 9.74 | 51 | 131 | 0.49 | 16.89 | 797.6 | yes |
| p016 | inverters pfet L | 0.15 | edge (l) | 9.7 | 50.7 | 130 | 0.49 | 15.97 | 772.6 | yes |
| p025 | inverters pfet L | **0.16** | inside | 9.59 | 44.5 | 119 | 0.49 | 16.74 | 809.4 | yes |
| p026 | inverters pfet L | 0.18 | edge (l) | 9.42 | 40.4 | 112 | 0.50 | 18.31 | 884.4 | no |
| p027 | inverters pfet L | 0.20 | inside | 9.09 | 39 | 109 | 0.52 | 20.18 | 973.6 | no |
| p028 | inverters pfet L | 0.22 | inside | 8.83 | 38.4 | 108 | 0.54 | 22.19 | 1069.2 | no |
| p029 | inverters pfet L | 0.25 | edge (l) | 8.55 | 37.8 | 107 | 0.57 | 24.86 | 1196.0 | no |

##### Pass 2 (no change)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p030 | nand nfet L | 0.15 | edge (l) | 9.6 | 45 | 120 | 0.49 | 16.74 | 809.4 | yes |
| p025 | nand nfet L | **0.16** | inside | 9.59 | 44.5 | 119 | 0.49 | 16.74 | 809.4 | yes |
| p031 | nand nfet L | 0.18 | edge (l) | 9.58 | 43.2 | 117 | 0.49 | 16.76 | 810.0 | yes |
| p032 | nand pfet L | 0.15 | edge (l) | 9.64 | 47 | 124 | 0.49 | 16.74 | 809.6 | yes |
| p025 | nand pfet L | **0.16** | inside | 9.59 | 44.5 | 119 | 0.49 | 16.74 | 809.4 | yes |
| p033 | nand pfet L | 0.18 | edge (l) | 9.53 | 42.8 | 116 | 0.49 | 16.79 | 811.7 | yes |
| p034 | inverters nfet L | 0.15 | edge (l) | 9.6 | 45.4 | 121 | 0.50 | 16.75 | 810.6 | yes |
| p025 | inverters nfet L | **0.16** | inside | 9.59 | 44.5 | 119 | 0.49 | 16.74 | 809.4 | yes |
| p035 | inverters nfet L | 0.18 | edge (l) | 9.57 | 42.5 | 116 | 0.49 | 16.8 | 811.1 | yes |
| p016 | inverters pfet L | 0.15 | edge (l) | 9.7 | 50.7 | 130 | 0.49 | 15.97 | 772.6 | yes |
| p025 | inverters pfet L | **0.16** | inside | 9.59 | 44.5 | 119 | 0.49 | 16.74 | 809.4 | yes |
| p026 | inverters pfet L | 0.18 | edge (l) | 9.42 | 40.4 | 112 | 0.50 | 18.31 | 884.4 | no |

Run: `tclsh sizing/size.tcl -step5 sulk_ha_1`, commit 6f48912 (dirty).

### Sizing step 5: sulk_inv_st_1

#### Rule

Written by the driver before the first simulation, and applied in this order:

1. Only points whose PDP and worst delay at 100 fF (tt, 1.80 V, 25 C) are no worse than the kit's inv_1 count. If no point meets both, that is a listed miss and the rest of the rule applies to every point.
2. Among them, the least lowest supply at tt with the recovery test (vmin_v of sizing/vmin.tcl, inputs at 0.1 and 0.9 VDD). Points within one 10 mV step of the least count as equal.
3. Among those, the least mean leakage at tt 100 C, 1.80 V, counted as the power drawn from every source including the inputs, because pass devices draw part of the leakage from the inputs (Design review of the architecture, DR-15). The supply current (VPWR and VPB) and 25 C are shown beside.

A point is chosen only if every finger lies at least 0.01 um inside every bound of the model bin that holds it, in W and in L. Points on a bound are measured and shown, never chosen. The coordinate search applies the same rule to the candidates of each coordinate, among those whose moved size lies inside its bin on that axis. At the chosen point the P/N ratio (range 1.0 to 1.5) is recorded.

#### Bench

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty), 41 points, 667 s on one core (13 s a point at tt, then the further corners and the kit's supplies). The cell is build/cdl/sulk_inv_st_1.cdl with every device in two fingers (nf 2, W twice the finger), as the layout draws it, so each finger falls in its own model bin. The committed schematics give each device as one finger of the whole W (nf 1), which ngspice bins as one wide device, and the run measures the start that way beside (p041). The kit's cells come from its CDL by vmin::kit_subckt, given the schematics' drain and source areas (0.29 um of diffusion beyond the gate); the same cells without areas, as the CDL reads, are shown beside. Both sit in the cell's ngspice -p session (one thread, models libs.tech/combined/sky130.lib.spice section tt, gmin 1e-17 from tech/spice_options.spice, abstol 1e-16, `.option chgtol=1e-15 trtol=3`, all checked in ngspice's option listing), each with its own supply, inputs and 100 fF on every output; sizes change by alterparam and reset.

| measure | how |
|---|---|
| leakage | DC operating point in every input state, inputs at the rails, tt 25 C and 100 C, 1.80 V; mean over the states of the supply current (VPWR and VPB) and of the power of every source including the inputs |
| PDP | walk of every ordered transition of the 2 vectors, 10 ns a vector, 100 ps ramps, `tran 10p 3e-08 0 1n`; worst 50 %-50 % delay of any output, mean supply power over the walk (input charge excluded), PDP their product (sizing/measure.tcl) |
| lowest supply | sizing/vmin.tcl (vmin::bench_of, vmin::search) on the point's netlist, its own session: DC, walk, recovery test, the largest; inputs at 0.1 and 0.9 VDD unless at the rails |
| hysteresis | a copy of the cell without load, A a triangle from 0 to 1.80 V and back, 1 us each way, tt 25 C; VT+ and VT- where Y crosses VDD/2, (VT+ - VT-)/VDD |

Candidates: nfet L 0.15, 0.16, 0.18, 0.20, 0.22, 0.25, 0.30, 0.35, 0.45, 0.50; pfet L 0.15, 0.16, 0.18, 0.20, 0.22, 0.25; nfet finger 0.42, 0.48, 0.50; pfet finger 0.59, 0.50 um. The first pass tries every candidate of each coordinate, later passes the 2 lengths next to the current one (the candidate sets are cut there to bound the run) and every width, for at most 3 passes and 85 points.

Estimate printed before the search: 31 points in the first pass, at most 12 in each later one, 15 s for the first point, so at most about 14 minutes before the ss, rails and kit runs.

#### Chosen point

Point p030, by the rule over every working point inside its bins (4 within one step of the least supply: p030, p031, p032, p039). The coordinate search ended there.

| role | nfets | nfet L (um) | bin | pfets | pfet L (um) | bin | start L n/p |
|---|---|---|---|---|---|---|---|
| main | MN1 MN2 | 0.16 | 48 | MP1 MP2 | 0.16 | 40 | 0.15/0.15 |
| feedback | MN3 | 0.16 | 48 | MP3 | 0.22 | 39 | 0.15/0.15 |

Finger widths: nfet 0.48 um, pfet 0.59 um (W = 2 x finger: 0.96 and 1.18 um); the start had 0.42 and 0.59 um. P/N ratio Wp/Wn = 1.23, inside the range 1.0 to 1.5.

| figure | chosen p030 | start p001 | inv_1 (areas) | inv_1 (CDL bare) | start, nf 1 p041 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 2.58 | 3.03 | 0.8 | 0.81 | 1.66 |
| mean power of every source, tt 25 C (pW) | 4.65 | 5.45 | 1.44 | 1.46 | 2.99 |
| mean supply leakage, tt 100 C (pA) | 19.4 | 24.6 | 24.3 | 22.7 | 27.7 |
| mean power of every source, tt 100 C (pW) | 35 | 44.3 | 43.7 | 40.9 | 49.9 |
| worst delay at 100 fF (ps) | 1749.8 | 1758.7 | 682.2 | 679.0 | 1718.0 |
| mean supply power (uW) | 21.6 | 22.6 | 16.5 | 16.4 | 22.8 |
| PDP (fJ) | 37.86 | 39.78 | 11.25 | 11.14 | 39.19 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.50 (0.09 / 0.50 / 0.50) | 0.48 (0.08 / 0.48 / 0.48) | 0.42 (0.10 / 0.42 / 0.42) | - | 0.54 (0.12 / 0.54 / 0.54) |
| lowest supply, ss 100 C (V) | 0.35 (0.14 / 0.35 / 0.35) | 0.40 (0.17 / 0.40 / 0.40) | 0.31 (0.19 / 0.31 / 0.31) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.44 (0.08 / 0.44 / 0.44) | - | 0.37 (0.09 / 0.37 / 0.37) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.31 (0.13 / 0.31 / 0.31) | - | 0.28 (0.17 / 0.28 / 0.28) | - | - |
| hysteresis (VT+ - VT-)/VDD, tt 25 C | 0.308 | 0.326 | - | - | 0.334 |

Lowest supplies as `largest (DC / walk / recovery)`. Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty).

| kit cell | delay (ps) | power (uW) | PDP (fJ) | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 682.2 | 16.5 | 11.3 | 0.8 | 1.44 | 24.3 | 43.7 |
| sky130_fd_sc_hd__inv_1__bare | 679.0 | 16.4 | 11.1 | 0.81 | 1.46 | 22.7 | 40.9 |

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty) (first point's session).

Leakage of each input state at the chosen point and at the start (supply current, pA; A at the rails):

| point | temperature | 0 | 1 |
|---|---|---|---|
| p030 | 25 C | 2.23 | 2.93 |
| p030 | 100 C | 16.3 | 22.5 |
| p001 | 25 C | 2.9 | 3.15 |
| p001 | 100 C | 24.1 | 25.1 |

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty).

#### What each choice cost

Each move of the search, with the point it led to, against the start p001.

| pass | coordinate | from | to | point | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply tt (V) | PDP (fJ) | delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| - | start | - | - | p001 | 44.3 | 24.6 | 3.03 | 0.48 | 39.78 | 1758.7 |
| 1 | main nfet L | 0.15 | 0.16 | p002 | 42.3 (-4%) | 23.5 (-4%) | 3.01 (-0%) | 0.48 (+0 mV) | 39.97 (+0%) | 1756.3 |
| 1 | main pfet L | 0.15 | 0.16 | p011 | 38.8 (-12%) | 21.6 (-12%) | 2.97 (-2%) | 0.52 (+40 mV) | 43.47 (+9%) | 1885.6 |
| 1 | feedback nfet L | 0.15 | 0.16 | p016 | 36.1 (-18%) | 20.1 (-18%) | 2.95 (-2%) | 0.52 (+40 mV) | 43.34 (+9%) | 1889.6 |
| 1 | feedback pfet L | 0.15 | 0.22 | p028 | 26.6 (-40%) | 14.8 (-40%) | 2.52 (-17%) | 0.49 (+10 mV) | 37.33 (-6%) | 1739.4 |
| 1 | nfet finger W | 0.42 | 0.48 | p030 | 35 (-21%) | 19.4 (-21%) | 2.58 (-15%) | 0.50 (+20 mV) | 37.86 (-5%) | 1749.8 |

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty).

#### Misses

- No point inside its bins meets the kit's PDP (11.25 fJ) and worst delay (682.2 ps); the chosen point has 37.86 fJ and 1749.8 ps, and the rest of the rule was applied to every point.
- Lowest supply at tt: 0.50 V against 0.42 V for inv_1 (+80 mV).
- Lowest supply at ss 100 C: 0.35 V against 0.31 V for inv_1 (+40 mV).
- Lowest supply at tt, inputs at the rails: 0.44 V against 0.37 V for inv_1 (+70 mV).
- Lowest supply at ss 100 C, inputs at the rails: 0.31 V against 0.28 V for inv_1 (+30 mV).
- Mean supply leakage at tt 25 C: 2.58 pA against 0.8 pA for inv_1 (3.23x).
- Mean power of every source at tt 25 C: 4.65 pW against 1.44 pW for inv_1 (3.23x).

#### Physical gains and model artefacts

From each coordinate's first-pass scan (the other sizes as they stood then): the model bins (cards nshort_model.N and phighvt_model.N) of the candidates inside their bins where the leakage at 100 C (the power of every source) fell more than 5 %, or the lowest supply more than one step, below the scan's starting value. A gain that shows in two bins or more, or in one bin while the figure moves one way over the whole scan, is taken as physical; one that shows in one bin only against the trend, or only at a bin bound, as a model artefact, as in the Device map (section Physical differences and bin artefacts). In that map the nfet's off-current has a smooth minimum near L 0.18 um for the 0.42 um finger and falls towards L 0.50 um for wider fingers, the hvt pfet's is a GIDL term at 25 C that falls smoothly with L, and drain junctions carry about 1 pA a finger at 100 C.

| coordinate | from | to | bin of the pick | leakage 100 C (every source) gain | lowest supply gain |
|---|---|---|---|---|---|
| main nfet L | 0.15 | 0.16 | 48 | only at bin bounds: artefact | no gain |
| main pfet L | 0.15 | 0.16 | 40 | bins 39, 40: physical | no gain |
| feedback nfet L | 0.15 | 0.16 | 48 | bins 47, 48: physical | no gain |
| feedback pfet L | 0.15 | 0.22 | 39 | bins 39, 40: physical | bin 39, and one way over the whole scan: physical |
| nfet finger W | 0.42 | 0.48 | 48 | no gain | no gain |
| pfet finger W | 0.59 | 0.59 | 40 | no gain | no gain |

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty).

#### Front: leakage at 100 C against the lowest supply

Every working point's (lowest supply at tt, mean leakage at 100 C as the rule counts it, the power of every source); the points no other point beats in both are listed (plot: build/sizing/step5/sulk_inv_st_1/front.svg). Lowest supply at ss for the first 8 of them.

| point | sizes | lowest supply tt (V) | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply ss (V) | PDP (fJ) | delay (ps) | meets kit | bins |
|---|---|---|---|---|---|---|---|---|---|---|
| p029 | W 0.42/0.59; main 0.16/0.16; feedback 0.16/0.25 | 0.49 | 26.1 | 14.5 | 2.4 | 0.42 | 36.33 | 1711.9 | no | edge |
| p035 | W 0.48/0.59; main 0.16/0.15; feedback 0.16/0.22 | 0.47 | 38.1 | 21.2 | 2.62 | 0.35 | 35.26 | 1640.9 | no | edge |

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty).

#### Search

Every point the search evaluated, a table a pass (also results.csv). Kit: PDP 11.25 fJ, delay 682.2 ps. `edge`: a finger on or within 0.01 um of a bound of its bin (measured, never chosen). **bold**: the value the rule kept for the coordinate.

##### Pass 1 (sizes changed)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit | hysteresis |
|---|---|---|---|---|---|---|---|---|---|---|---|
| p001 | main nfet L | 0.15 | edge (l) | 3.03 | 24.6 | 44.3 | 0.48 | 39.78 | 1758.7 | no | 0.326 |
| p002 | main nfet L | **0.16** | edge | 3.01 | 23.5 | 42.3 | 0.48 | 39.97 | 1756.3 | no | 0.331 |
| p003 | main nfet L | 0.18 | edge (l) | 3.01 | 22.6 | 40.7 | 0.48 | 40.63 | 1762.2 | no | 0.339 |
| p004 | main nfet L | 0.20 | edge | 3.02 | 23.9 | 43 | 0.48 | 40.48 | 1763.6 | no | 0.334 |
| p005 | main nfet L | 0.22 | edge | 3.06 | 26.4 | 47.5 | 0.48 | 40.77 | 1772.1 | no | 0.334 |
| p006 | main nfet L | 0.25 | edge (l) | 3.17 | 32 | 57.7 | 0.49 | 40.86 | 1775.2 | no | 0.336 |
| p007 | main nfet L | 0.30 | edge | 3.17 | 31.5 | 56.6 | 0.49 | 41.76 | 1782.5 | no | 0.345 |
| p008 | main nfet L | 0.35 | edge | 3.15 | 30.2 | 54.4 | 0.49 | 42.64 | 1784.0 | no | 0.358 |
| p009 | main nfet L | 0.45 | edge | 3.11 | 28 | 50.5 | 0.50 | 45.05 | 1800.1 | no | 0.377 |
| p010 | main nfet L | 0.50 | edge (l) | 3.09 | 27.3 | 49.1 | 0.51 | 46.46 | 1811.9 | no | 0.390 |
| p002 | main pfet L | 0.15 | edge (l) | 3.01 | 23.5 | 42.3 | 0.48 | 39.97 | 1756.3 | no | 0.331 |
| p011 | main pfet L | **0.16** | edge | 2.97 | 21.6 | 38.8 | 0.52 | 43.47 | 1885.6 | no | 0.342 |
| p012 | main pfet L | 0.18 | edge (l) | 2.9 | 20.2 | 36.4 | 0.60 | 51.63 | 2175.0 | no | 0.364 |
| p013 | main pfet L | 0.20 | edge | 2.75 | 19.7 | 35.5 | 0.68 | 60.16 | 2470.4 | no | 0.375 |
| p014 | main pfet L | 0.22 | edge | 2.64 | 19.4 | 35 | 0.75 | 69.86 | 2792.6 | no | 0.393 |
| p015 | main pfet L | 0.25 | edge (l) | 2.52 | 19.2 | 34.6 | 0.83 | 86.74 | 3318.6 | no | 0.409 |
| p011 | feedback nfet L | 0.15 | edge (l) | 2.97 | 21.6 | 38.8 | 0.52 | 43.47 | 1885.6 | no | 0.342 |
| p016 | feedback nfet L | **0.16** | edge | 2.95 | 20.1 | 36.1 | 0.52 | 43.34 | 1889.6 | no | 0.340 |
| p017 | feedback nfet L | 0.18 | edge (l) | 2.94 | 18.9 | 34 | 0.52 | 42.67 | 1889.5 | no | 0.334 |
| p018 | feedback nfet L | 0.20 | edge | 2.96 | 20.5 | 36.9 | 0.52 | 42.93 | 1890.3 | no | 0.332 |
| p019 | feedback nfet L | 0.22 | edge | 3.01 | 23.5 | 42.3 | 0.52 | 42.94 | 1889.2 | no | 0.333 |
| p020 | feedback nfet L | 0.25 | edge (l) | 3.15 | 30.4 | 54.7 | 0.52 | 43.06 | 1891.7 | no | 0.337 |
| p021 | feedback nfet L | 0.30 | edge | 3.14 | 29.2 | 52.5 | 0.52 | 42.31 | 1889.6 | no | 0.325 |
| p022 | feedback nfet L | 0.35 | edge | 3.11 | 27.5 | 49.4 | 0.52 | 41.77 | 1891.9 | no | 0.312 |
| p023 | feedback nfet L | 0.45 | edge | 3.05 | 24.7 | 44.5 | 0.52 | 41.07 | 1898.8 | no | 0.300 |
| p024 | feedback nfet L | 0.50 | edge (l) | 3.04 | 23.8 | 42.8 | 0.52 | 40.8 | 1900.7 | no | 0.292 |
| p016 | feedback pfet L | 0.15 | edge (l) | 2.95 | 20.1 | 36.1 | 0.52 | 43.34 | 1889.6 | no | 0.340 |
| p025 | feedback pfet L | 0.16 | edge | 2.89 | 17.5 | 31.4 | 0.51 | 41.72 | 1849.9 | no | 0.333 |
| p026 | feedback pfet L | 0.18 | edge (l) | 2.79 | 15.7 | 28.3 | 0.50 | 39.63 | 1799.1 | no | 0.315 |
| p027 | feedback pfet L | 0.20 | edge | 2.64 | 15.1 | 27.2 | 0.50 | 38.21 | 1761.6 | no | 0.313 |
| p028 | feedback pfet L | **0.22** | edge | 2.52 | 14.8 | 26.6 | 0.49 | 37.33 | 1739.4 | no | 0.308 |
| p029 | feedback pfet L | 0.25 | edge (l) | 2.4 | 14.5 | 26.1 | 0.49 | 36.33 | 1711.9 | no | 0.298 |
| p028 | nfet finger W | 0.42 | edge (w) | 2.52 | 14.8 | 26.6 | 0.49 | 37.33 | 1739.4 | no | 0.308 |
| p030 | nfet finger W | **0.48** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p031 | nfet finger W | 0.50 | inside | 2.61 | 21.6 | 38.8 | 0.50 | 37.86 | 1747.1 | no | 0.305 |
| p030 | pfet finger W | **0.59** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p032 | pfet finger W | 0.50 | inside | 3.36 | 19.6 | 35.4 | 0.50 | 44.3 | 2051.6 | no | 0.306 |

##### Pass 2 (no change)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit | hysteresis |
|---|---|---|---|---|---|---|---|---|---|---|---|
| p033 | main nfet L | 0.15 | edge (l) | 2.59 | 19.9 | 35.8 | 0.50 | 37.55 | 1746.3 | no | 0.306 |
| p030 | main nfet L | **0.16** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p034 | main nfet L | 0.18 | edge (l) | 2.57 | 18.5 | 33.3 | 0.50 | 38.43 | 1753.4 | no | 0.308 |
| p035 | main pfet L | 0.15 | edge (l) | 2.62 | 21.2 | 38.1 | 0.47 | 35.26 | 1640.9 | no | 0.300 |
| p030 | main pfet L | **0.16** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p036 | main pfet L | 0.18 | edge (l) | 2.51 | 18.2 | 32.7 | 0.54 | 43.3 | 1973.7 | no | 0.319 |
| p037 | feedback nfet L | 0.15 | edge (l) | 2.59 | 20 | 36.1 | 0.50 | 38.12 | 1750.5 | no | 0.311 |
| p030 | feedback nfet L | **0.16** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p038 | feedback nfet L | 0.18 | edge (l) | 2.57 | 18.1 | 32.5 | 0.50 | 37.42 | 1748.8 | no | 0.298 |
| p039 | feedback pfet L | 0.20 | inside | 2.69 | 19.7 | 35.5 | 0.50 | 38.77 | 1773.6 | no | 0.306 |
| p030 | feedback pfet L | **0.22** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p040 | feedback pfet L | 0.25 | edge (l) | 2.46 | 19.2 | 34.5 | 0.50 | 36.89 | 1722.2 | no | 0.290 |
| p028 | nfet finger W | 0.42 | edge (w) | 2.52 | 14.8 | 26.6 | 0.49 | 37.33 | 1739.4 | no | 0.308 |
| p030 | nfet finger W | **0.48** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p031 | nfet finger W | 0.50 | inside | 2.61 | 21.6 | 38.8 | 0.50 | 37.86 | 1747.1 | no | 0.305 |
| p030 | pfet finger W | **0.59** | inside | 2.58 | 19.4 | 35 | 0.50 | 37.86 | 1749.8 | no | 0.308 |
| p032 | pfet finger W | 0.50 | inside | 3.36 | 19.6 | 35.4 | 0.50 | 44.3 | 2051.6 | no | 0.306 |

Run: `tclsh sizing/size.tcl -step5 sulk_inv_st_1`, commit 6f48912 (dirty).

### Sizing step 5: sulk_fa_hlm4_1

#### Rule

Written by the driver before the first simulation, and applied in this order:

1. Only points whose PDP and worst delay at 100 fF (tt, 1.80 V, 25 C) are no worse than the kit's fa_1 count. If no point meets both, that is a listed miss and the rest of the rule applies to every point.
2. Among them, the least lowest supply at tt with the recovery test (vmin_v of sizing/vmin.tcl, inputs at 0.1 and 0.9 VDD). Points within one 10 mV step of the least count as equal.
3. Among those, the least mean leakage at tt 100 C, 1.80 V, counted as the power drawn from every source including the inputs, because pass devices draw part of the leakage from the inputs (Design review of the architecture, DR-15). The supply current (VPWR and VPB) and 25 C are shown beside.

A point is chosen only if every finger lies at least 0.01 um inside every bound of the model bin that holds it, in W and in L. Points on a bound are measured and shown, never chosen. The coordinate search applies the same rule to the candidates of each coordinate, among those whose moved size lies inside its bin on that axis. At the chosen point the P/N ratio (range 1.0 to 1.5) is recorded, and the XOR/XNOR transition criterion of the core.

#### Bench

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty), 56 points, 5525 s with the lowest-supply searches 3 at a time, each on one core (176 s of simulation a point at tt, then the further corners and the kit's supplies). The cell is build/cdl/sulk_fa_hlm4_1.cdl with every device in two fingers (nf 2, W twice the finger), as the layout draws it, so each finger falls in its own model bin. The committed schematics give each device as one finger of the whole W (nf 1), which ngspice bins as one wide device, and the run measures the start that way beside (p056). The kit's cells come from its CDL by vmin::kit_subckt, given the schematics' drain and source areas (0.29 um of diffusion beyond the gate); the same cells without areas, as the CDL reads, are shown beside. Both sit in the cell's ngspice -p session (one thread, models libs.tech/combined/sky130.lib.spice section tt, gmin 1e-17 from tech/spice_options.spice, abstol 1e-16, `.option chgtol=1e-15 trtol=3`, all checked in ngspice's option listing), each with its own supply, inputs and 100 fF on every output; sizes change by alterparam and reset.

| measure | how |
|---|---|
| leakage | DC operating point in every input state, inputs at the rails, tt 25 C and 100 C, 1.80 V; mean over the states of the supply current (VPWR and VPB) and of the power of every source including the inputs |
| PDP | walk of every ordered transition of the 8 vectors, 10 ns a vector, 100 ps ramps, `tran 10p 5.7e-07 0 1n`; worst 50 %-50 % delay of any output, mean supply power over the walk (input charge excluded), PDP their product (sizing/measure.tcl) |
| lowest supply | sizing/vmin.tcl (vmin::bench_of, vmin::search) on the point's netlist, its own session: DC, walk, recovery test, the largest; inputs at 0.1 and 0.9 VDD unless at the rails |

Candidates: nfet L 0.15, 0.16, 0.18, 0.20, 0.25, 0.35, 0.50; pfet L 0.15, 0.16, 0.18, 0.20, 0.25 um. The finger widths and the core's pass, stack and feedback lengths are sulk_xxn2_1's step-5 result (sizing/sizes.tcl), because the drawn row takes one finger width and the five schematics share one core. The first pass tries every candidate of each coordinate, later passes the 2 lengths next to the current one (the candidate sets are cut there to bound the run) and every width, for at most 3 passes and 70 points.

Estimate printed before the search: 40 points in the first pass, at most 16 in each later one, 50 s for the first point, so at most about 61 minutes before the ss, rails and kit runs.

#### Chosen point

Point p038, by the rule over every working point inside its bins (1 within one step of the least supply: p038). The coordinate search ended there.

| role | nfets | nfet L (um) | bin | pfets | pfet L (um) | bin | start L n/p |
|---|---|---|---|---|---|---|---|
| pass (sulk_xxn2_1) | MN4 MN5 | 0.20 | 47 | MP1 MP2 | 0.16 | 40 | 0.20/0.16 |
| stack (sulk_xxn2_1) | MN1 MN2 | 0.16 | 48 | MP3 MP4 | 0.16 | 40 | 0.16/0.16 |
| feedback (sulk_xxn2_1) | MN3 | 0.16 | 48 | MP5 | 0.22 | 39 | 0.16/0.22 |
| m2 | MN21 MN22 MN23 MN24 | 0.16 | 48 | MP21 MP22 MP23 MP24 | 0.16 | 40 | 0.15/0.15 |
| m3 | MN31 MN32 | 0.16 | 48 | MP31 MP32 | 0.20 | 39 | 0.15/0.15 |
| m4 | MN41 MN42 | 0.16 | 48 | MP41 MP42 | 0.20 | 39 | 0.15/0.15 |
| inverters | MN30 MN33 MN43 | 0.16 | 48 | MP30 MP33 MP43 | 0.16 | 40 | 0.15/0.15 |

Finger widths: nfet 0.48 um, pfet 0.59 um (W = 2 x finger: 0.96 and 1.18 um); the start had 0.48 and 0.59 um. P/N ratio Wp/Wn = 1.23, inside the range 1.0 to 1.5.

XOR/XNOR transition criterion (read as in the Sizing study, step 3: each 10-90 % transition of xo and xn at most 10 % longer than the 80 ps 10-90 % time of the input ramp that caused it, limit 88 ps): worst 294.7 ps (XO edge 8 (4->0)), margin -206.7 ps: not met. At the start: worst 290.3 ps.

| figure | chosen p038 | start p001 | fa_1 (areas) | fa_1 (CDL bare) | start, nf 1 p056 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 16.6 | 17.9 | 4.86 | 4.95 | 8.66 |
| mean power of every source, tt 25 C (pW) | 30.3 | 32.6 | 8.74 | 8.92 | 15.9 |
| mean supply leakage, tt 100 C (pA) | 87.6 | 114 | 77.2 | 65.1 | 111 |
| mean power of every source, tt 100 C (pW) | 207 | 264 | 139 | 117 | 245 |
| worst delay at 100 fF (ps) | 943.5 | 900.3 | 1020.1 | 952.3 | 898.8 |
| mean supply power (uW) | 21.5 | 21.4 | 20 | 19.7 | 21.8 |
| PDP (fJ) | 20.29 | 19.28 | 20.39 | 18.74 | 19.55 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.59 (0.17 / 0.59 / 0.59) | 0.57 (0.17 / 0.57 / 0.57) | 0.51 (0.17 / 0.51 / 0.51) | - | 0.62 (0.20 / 0.62 / 0.62) |
| lowest supply, ss 100 C (V) | 0.43 (0.19 / 0.43 / 0.43) | 0.42 (0.19 / 0.42 / 0.42) | 0.49 (0.34 / 0.49 / 0.49) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.52 (0.16 / 0.52 / 0.52) | - | 0.46 (0.14 / 0.46 / 0.46) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.38 (0.17 / 0.38 / 0.38) | - | 0.44 (0.30 / 0.44 / 0.44) | - | - |

Lowest supplies as `largest (DC / walk / recovery)`. Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty).

| kit cell | delay (ps) | power (uW) | PDP (fJ) | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | 1020.1 | 20 | 20.4 | 4.86 | 8.74 | 77.2 | 139 |
| sky130_fd_sc_hd__fa_1__bare | 952.3 | 19.7 | 18.7 | 4.95 | 8.92 | 65.1 | 117 |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty) (first point's session).

Leakage of each input state at the chosen point and at the start (supply current, pA; A, B, CIN at the rails):

| point | temperature | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| p038 | 25 C | 8.6 | 8.6 | 18.3 | 21 | 13 | 15.7 | 23.9 | 23.9 |
| p038 | 100 C | 100 | 100 | 83.4 | 81 | 84.4 | 82 | 84.9 | 84.6 |
| p001 | 25 C | 9.3 | 9.3 | 19.5 | 22.2 | 14.1 | 16.9 | 25.8 | 25.8 |
| p001 | 100 C | 125 | 124 | 108 | 109 | 108 | 109 | 115 | 115 |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty).

#### What each choice cost

Each move of the search, with the point it led to, against the start p001.

| pass | coordinate | from | to | point | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply tt (V) | PDP (fJ) | delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| - | start | - | - | p001 | 264 | 114 | 17.9 | 0.57 | 19.28 | 900.3 |
| 1 | m2 nfet L | 0.15 | 0.16 | p002 | 262 (-1%) | 113 (-1%) | 17.8 (-0%) | 0.57 (+0 mV) | 19.29 (+0%) | 900.3 |
| 1 | m2 pfet L | 0.15 | 0.16 | p008 | 253 (-4%) | 108 (-5%) | 17.8 (-1%) | 0.57 (+0 mV) | 19.31 (+0%) | 900.5 |
| 1 | m3 nfet L | 0.15 | 0.16 | p012 | 251 (-5%) | 107 (-6%) | 17.7 (-1%) | 0.57 (+0 mV) | 19.33 (+0%) | 901.2 |
| 1 | m3 pfet L | 0.15 | 0.20 | p020 | 234 (-11%) | 102 (-10%) | 17.3 (-3%) | 0.59 (+20 mV) | 19.38 (+0%) | 902.9 |
| 1 | m4 nfet L | 0.15 | 0.16 | p022 | 233 (-12%) | 102 (-11%) | 17.3 (-3%) | 0.59 (+20 mV) | 19.39 (+1%) | 903.0 |
| 1 | m4 pfet L | 0.15 | 0.20 | p030 | 224 (-15%) | 96.9 (-15%) | 16.8 (-6%) | 0.59 (+20 mV) | 19.39 (+1%) | 902.9 |
| 1 | inverters nfet L | 0.15 | 0.16 | p032 | 221 (-16%) | 95.2 (-17%) | 16.8 (-6%) | 0.59 (+20 mV) | 19.45 (+1%) | 903.6 |
| 1 | inverters pfet L | 0.15 | 0.16 | p038 | 207 (-22%) | 87.6 (-23%) | 16.6 (-7%) | 0.59 (+20 mV) | 20.29 (+5%) | 943.5 |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty).

#### Misses

- Lowest supply at tt: 0.59 V against 0.51 V for fa_1 (+80 mV).
- Lowest supply at tt, inputs at the rails: 0.52 V against 0.46 V for fa_1 (+60 mV).
- Mean supply leakage at tt 25 C: 16.6 pA against 4.86 pA for fa_1 (3.42x).
- Mean supply leakage at tt 100 C: 87.6 pA against 77.2 pA for fa_1 (1.13x).
- Mean power of every source at tt 25 C: 30.3 pW against 8.74 pW for fa_1 (3.47x).
- Mean power of every source at tt 100 C: 207 pW against 139 pW for fa_1 (1.49x).
- XOR/XNOR transition criterion not met: worst 294.7 ps, 206.7 ps past the limit.

#### Physical gains and model artefacts

From each coordinate's first-pass scan (the other sizes as they stood then): the model bins (cards nshort_model.N and phighvt_model.N) of the candidates inside their bins where the leakage at 100 C (the power of every source) fell more than 5 %, or the lowest supply more than one step, below the scan's starting value. A gain that shows in two bins or more, or in one bin while the figure moves one way over the whole scan, is taken as physical; one that shows in one bin only against the trend, or only at a bin bound, as a model artefact, as in the Device map (section Physical differences and bin artefacts). In that map the nfet's off-current has a smooth minimum near L 0.18 um for the 0.42 um finger and falls towards L 0.50 um for wider fingers, the hvt pfet's is a GIDL term at 25 C that falls smoothly with L, and drain junctions carry about 1 pA a finger at 100 C.

| coordinate | from | to | bin of the pick | leakage 100 C (every source) gain | lowest supply gain |
|---|---|---|---|---|---|
| m2 nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| m2 pfet L | 0.15 | 0.16 | 40 | bin 39, and one way over the whole scan: physical | no gain |
| m3 nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| m3 pfet L | 0.15 | 0.20 | 39 | bin 39, and one way over the whole scan: physical | no gain |
| m4 nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| m4 pfet L | 0.15 | 0.20 | 39 | no gain | no gain |
| inverters nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| inverters pfet L | 0.15 | 0.16 | 40 | bins 39, 40: physical | no gain |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty).

#### Front: leakage at 100 C against the lowest supply

Every working point's (lowest supply at tt, mean leakage at 100 C as the rule counts it, the power of every source); the points no other point beats in both are listed (plot: build/sizing/step5/sulk_fa_hlm4_1/front.svg). Lowest supply at ss for the first 8 of them.

| point | sizes | lowest supply tt (V) | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply ss (V) | PDP (fJ) | delay (ps) | meets kit | bins |
|---|---|---|---|---|---|---|---|---|---|---|
| p013 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.18/0.15; m4 0.15/0.15; inverters 0.15/0.15 | 0.57 | 246 | 106 | 17.7 | 0.42 | 19.36 | 902.6 | yes | edge |
| p040 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.16/0.20; m4 0.16/0.20; inverters 0.16/0.20 | 0.59 | 196 | 81.1 | 16 | 0.43 | 23.87 | 1105.3 | no | inside |
| p041 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.16/0.20; m4 0.16/0.20; inverters 0.16/0.25 | 0.61 | 193 | 79.7 | 15.4 | 0.44 | 28.55 | 1318.6 | no | edge |
| p048 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.16/0.18; m4 0.16/0.20; inverters 0.16/0.16 | 0.58 | 209 | 88.3 | 16.9 | 0.42 | 20.26 | 942.5 | yes | edge |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty).

#### Search

Every point the search evaluated, a table a pass (also results.csv). Kit: PDP 20.39 fJ, delay 1020.1 ps. `edge`: a finger on or within 0.01 um of a bound of its bin (measured, never chosen). **bold**: the value the rule kept for the coordinate.

##### Pass 1 (sizes changed)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p001 | m2 nfet L | 0.15 | edge (l) | 17.9 | 114 | 264 | 0.57 | 19.28 | 900.3 | yes |
| p002 | m2 nfet L | **0.16** | edge | 17.8 | 113 | 262 | 0.57 | 19.29 | 900.3 | yes |
| p003 | m2 nfet L | 0.18 | edge (l) | 17.8 | 110 | 258 | 0.57 | 19.3 | 900.3 | yes |
| p004 | m2 nfet L | 0.20 | edge | 17.9 | 116 | 268 | 0.57 | 19.31 | 900.3 | yes |
| p005 | m2 nfet L | 0.25 | edge (l) | 18.2 | 131 | 294 | 0.57 | 19.33 | 900.3 | yes |
| p006 | m2 nfet L | 0.35 | edge | 18.1 | 122 | 278 | 0.57 | 19.37 | 900.2 | yes |
| p007 | m2 nfet L | 0.50 | edge (l) | 17.9 | 114 | 264 | 0.57 | 20.29 | 940.3 | yes |
| p002 | m2 pfet L | 0.15 | edge (l) | 17.8 | 113 | 262 | 0.57 | 19.29 | 900.3 | yes |
| p008 | m2 pfet L | **0.16** | edge | 17.8 | 108 | 253 | 0.57 | 19.31 | 900.5 | yes |
| p009 | m2 pfet L | 0.18 | edge (l) | 17.6 | 105 | 247 | 0.57 | 19.3 | 900.2 | yes |
| p010 | m2 pfet L | 0.20 | edge | 17.3 | 103 | 245 | 0.59 | 19.3 | 900.3 | yes |
| p011 | m2 pfet L | 0.25 | edge (l) | 16.9 | 102 | 243 | 0.64 | 19.34 | 901.0 | yes |
| p008 | m3 nfet L | 0.15 | edge (l) | 17.8 | 108 | 253 | 0.57 | 19.31 | 900.5 | yes |
| p012 | m3 nfet L | **0.16** | edge | 17.7 | 107 | 251 | 0.57 | 19.33 | 901.2 | yes |
| p013 | m3 nfet L | 0.18 | edge (l) | 17.7 | 106 | 246 | 0.57 | 19.36 | 902.6 | yes |
| p014 | m3 nfet L | 0.20 | edge | 17.8 | 109 | 257 | 0.57 | 19.39 | 903.8 | yes |
| p015 | m3 nfet L | 0.25 | edge (l) | 17.9 | 116 | 282 | 0.57 | 19.5 | 907.6 | yes |
| p016 | m3 nfet L | 0.35 | edge | 17.8 | 111 | 265 | 0.58 | 19.74 | 916.5 | yes |
| p017 | m3 nfet L | 0.50 | edge (l) | 17.8 | 108 | 252 | 0.58 | 20.11 | 930.4 | yes |
| p012 | m3 pfet L | 0.15 | edge (l) | 17.7 | 107 | 251 | 0.57 | 19.33 | 901.2 | yes |
| p018 | m3 pfet L | 0.16 | edge | 17.7 | 105 | 242 | 0.58 | 19.34 | 901.5 | yes |
| p019 | m3 pfet L | 0.18 | edge (l) | 17.5 | 103 | 236 | 0.58 | 19.37 | 902.3 | yes |
| p020 | m3 pfet L | **0.20** | edge | 17.3 | 102 | 234 | 0.59 | 19.38 | 902.9 | yes |
| p021 | m3 pfet L | 0.25 | edge (l) | 16.8 | 102 | 232 | 0.61 | 19.44 | 904.7 | yes |
| p020 | m4 nfet L | 0.15 | edge (l) | 17.3 | 102 | 234 | 0.59 | 19.38 | 902.9 | yes |
| p022 | m4 nfet L | **0.16** | edge | 17.3 | 102 | 233 | 0.59 | 19.39 | 903.0 | yes |
| p023 | m4 nfet L | 0.18 | edge (l) | 17.2 | 101 | 231 | 0.59 | 19.39 | 902.6 | yes |
| p024 | m4 nfet L | 0.20 | edge | 17.3 | 103 | 236 | 0.59 | 19.39 | 902.6 | yes |
| p025 | m4 nfet L | 0.25 | edge (l) | 17.4 | 111 | 249 | 0.59 | 19.44 | 902.7 | yes |
| p026 | m4 nfet L | 0.35 | edge | 17.4 | 106 | 240 | 0.59 | 19.49 | 902.9 | yes |
| p027 | m4 nfet L | 0.50 | edge (l) | 17.3 | 102 | 233 | 0.59 | 19.54 | 902.6 | yes |
| p022 | m4 pfet L | 0.15 | edge (l) | 17.3 | 102 | 233 | 0.59 | 19.39 | 903.0 | yes |
| p028 | m4 pfet L | 0.16 | edge | 17.2 | 99.3 | 229 | 0.59 | 19.39 | 902.6 | yes |
| p029 | m4 pfet L | 0.18 | edge (l) | 17 | 97.6 | 225 | 0.59 | 19.4 | 902.6 | yes |
| p030 | m4 pfet L | **0.20** | edge | 16.8 | 96.9 | 224 | 0.59 | 19.39 | 902.9 | yes |
| p031 | m4 pfet L | 0.25 | edge (l) | 16.3 | 96.2 | 223 | 0.59 | 19.43 | 902.9 | yes |
| p030 | inverters nfet L | 0.15 | edge (l) | 16.8 | 96.9 | 224 | 0.59 | 19.39 | 902.9 | yes |
| p032 | inverters nfet L | **0.16** | edge | 16.8 | 95.2 | 221 | 0.59 | 19.45 | 903.6 | yes |
| p033 | inverters nfet L | 0.18 | edge (l) | 16.7 | 91.2 | 214 | 0.59 | 19.5 | 905.2 | yes |
| p034 | inverters nfet L | 0.20 | edge | 16.9 | 99.8 | 229 | 0.58 | 19.54 | 906.6 | yes |
| p035 | inverters nfet L | 0.25 | edge (l) | 17.3 | 121 | 268 | 0.58 | 19.72 | 910.8 | yes |
| p036 | inverters nfet L | 0.35 | edge | 17 | 107 | 242 | 0.58 | 20.04 | 919.7 | yes |
| p037 | inverters nfet L | 0.50 | edge (l) | 16.8 | 95.6 | 222 | 0.59 | 20.47 | 929.9 | no |
| p032 | inverters pfet L | 0.15 | edge (l) | 16.8 | 95.2 | 221 | 0.59 | 19.45 | 903.6 | yes |
| p038 | inverters pfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p039 | inverters pfet L | 0.18 | edge (l) | 16.4 | 82.7 | 199 | 0.59 | 22.02 | 1021.6 | no |
| p040 | inverters pfet L | 0.20 | inside | 16 | 81.1 | 196 | 0.59 | 23.87 | 1105.3 | no |
| p041 | inverters pfet L | 0.25 | edge (l) | 15.4 | 79.7 | 193 | 0.61 | 28.55 | 1318.6 | no |

##### Pass 2 (no change)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p042 | m2 nfet L | 0.15 | edge (l) | 16.6 | 88.8 | 210 | 0.59 | 20.29 | 943.5 | yes |
| p038 | m2 nfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p043 | m2 nfet L | 0.18 | edge (l) | 16.6 | 85.1 | 203 | 0.59 | 20.3 | 943.5 | yes |
| p044 | m2 pfet L | 0.15 | edge (l) | 16.7 | 92.7 | 217 | 0.59 | 20.29 | 943.6 | yes |
| p038 | m2 pfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p045 | m2 pfet L | 0.18 | edge (l) | 16.5 | 84.2 | 201 | 0.59 | 20.33 | 943.5 | yes |
| p046 | m3 nfet L | 0.15 | edge (l) | 16.6 | 88.2 | 210 | 0.59 | 20.28 | 942.9 | yes |
| p038 | m3 nfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p047 | m3 nfet L | 0.18 | edge (l) | 16.6 | 86.3 | 203 | 0.59 | 20.34 | 944.7 | yes |
| p048 | m3 pfet L | 0.18 | edge (l) | 16.9 | 88.3 | 209 | 0.58 | 20.26 | 942.5 | yes |
| p038 | m3 pfet L | **0.20** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p049 | m3 pfet L | 0.25 | edge (l) | 16.2 | 86.9 | 206 | 0.61 | 20.37 | 945.4 | yes |
| p050 | m4 nfet L | 0.15 | edge (l) | 16.6 | 88.2 | 209 | 0.59 | 20.28 | 943.5 | yes |
| p038 | m4 nfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p051 | m4 nfet L | 0.18 | edge (l) | 16.6 | 86.3 | 205 | 0.59 | 20.31 | 943.5 | yes |
| p052 | m4 pfet L | 0.18 | edge (l) | 16.9 | 88.3 | 209 | 0.59 | 20.29 | 943.5 | yes |
| p038 | m4 pfet L | **0.20** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p053 | m4 pfet L | 0.25 | edge (l) | 16.2 | 86.9 | 206 | 0.59 | 20.34 | 943.6 | yes |
| p054 | inverters nfet L | 0.15 | edge (l) | 16.6 | 89.4 | 211 | 0.59 | 20.25 | 941.6 | yes |
| p038 | inverters nfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p055 | inverters nfet L | 0.18 | edge (l) | 16.6 | 83.7 | 200 | 0.59 | 20.38 | 945.2 | yes |
| p032 | inverters pfet L | 0.15 | edge (l) | 16.8 | 95.2 | 221 | 0.59 | 19.45 | 903.6 | yes |
| p038 | inverters pfet L | **0.16** | inside | 16.6 | 87.6 | 207 | 0.59 | 20.29 | 943.5 | yes |
| p039 | inverters pfet L | 0.18 | edge (l) | 16.4 | 82.7 | 199 | 0.59 | 22.02 | 1021.6 | no |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hlm4_1`, commit 6f48912 (dirty).

### Sizing step 5: sulk_fa_hyb_1

#### Rule

Written by the driver before the first simulation, and applied in this order:

1. Only points whose PDP and worst delay at 100 fF (tt, 1.80 V, 25 C) are no worse than the kit's fa_1 count. If no point meets both, that is a listed miss and the rest of the rule applies to every point.
2. Among them, the least lowest supply at tt with the recovery test (vmin_v of sizing/vmin.tcl, inputs at 0.1 and 0.9 VDD). Points within one 10 mV step of the least count as equal.
3. Among those, the least mean leakage at tt 100 C, 1.80 V, counted as the power drawn from every source including the inputs, because pass devices draw part of the leakage from the inputs (Design review of the architecture, DR-15). The supply current (VPWR and VPB) and 25 C are shown beside.

A point is chosen only if every finger lies at least 0.01 um inside every bound of the model bin that holds it, in W and in L. Points on a bound are measured and shown, never chosen. The coordinate search applies the same rule to the candidates of each coordinate, among those whose moved size lies inside its bin on that axis. At the chosen point the P/N ratio (range 1.0 to 1.5) is recorded, and the XOR/XNOR transition criterion of the core.

#### Bench

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty), 42 points, 3923 s with the lowest-supply searches 3 at a time, each on one core (152 s of simulation a point at tt, then the further corners and the kit's supplies). The cell is build/cdl/sulk_fa_hyb_1.cdl with every device in two fingers (nf 2, W twice the finger), as the layout draws it, so each finger falls in its own model bin. The committed schematics give each device as one finger of the whole W (nf 1), which ngspice bins as one wide device, and the run measures the start that way beside (p042). The kit's cells come from its CDL by vmin::kit_subckt, given the schematics' drain and source areas (0.29 um of diffusion beyond the gate); the same cells without areas, as the CDL reads, are shown beside. Both sit in the cell's ngspice -p session (one thread, models libs.tech/combined/sky130.lib.spice section tt, gmin 1e-17 from tech/spice_options.spice, abstol 1e-16, `.option chgtol=1e-15 trtol=3`, all checked in ngspice's option listing), each with its own supply, inputs and 100 fF on every output; sizes change by alterparam and reset.

| measure | how |
|---|---|
| leakage | DC operating point in every input state, inputs at the rails, tt 25 C and 100 C, 1.80 V; mean over the states of the supply current (VPWR and VPB) and of the power of every source including the inputs |
| PDP | walk of every ordered transition of the 8 vectors, 10 ns a vector, 100 ps ramps, `tran 10p 5.7e-07 0 1n`; worst 50 %-50 % delay of any output, mean supply power over the walk (input charge excluded), PDP their product (sizing/measure.tcl) |
| lowest supply | sizing/vmin.tcl (vmin::bench_of, vmin::search) on the point's netlist, its own session: DC, walk, recovery test, the largest; inputs at 0.1 and 0.9 VDD unless at the rails |

Candidates: nfet L 0.15, 0.16, 0.18, 0.20, 0.25, 0.35, 0.50; pfet L 0.15, 0.16, 0.18, 0.20, 0.25 um. The finger widths and the core's pass, stack and feedback lengths are sulk_xxn2_1's step-5 result (sizing/sizes.tcl), because the drawn row takes one finger width and the five schematics share one core. The first pass tries every candidate of each coordinate, later passes the 2 lengths next to the current one (the candidate sets are cut there to bound the run) and every width, for at most 3 passes and 70 points.

Estimate printed before the search: 30 points in the first pass, at most 12 in each later one, 44 s for the first point, so at most about 41 minutes before the ss, rails and kit runs.

#### Chosen point

Point p030, by the rule over every working point inside its bins (2 within one step of the least supply: p028, p030). The coordinate search ended there.

| role | nfets | nfet L (um) | bin | pfets | pfet L (um) | bin | start L n/p |
|---|---|---|---|---|---|---|---|
| pass (sulk_xxn2_1) | MN4 MN5 | 0.20 | 47 | MP1 MP2 | 0.16 | 40 | 0.20/0.16 |
| stack (sulk_xxn2_1) | MN1 MN2 | 0.16 | 48 | MP3 MP4 | 0.16 | 40 | 0.16/0.16 |
| feedback (sulk_xxn2_1) | MN3 | 0.16 | 48 | MP5 | 0.22 | 39 | 0.16/0.22 |
| m2 | MN6 MN7 | 0.16 | 48 | MP6 MP7 | 0.16 | 40 | 0.15/0.15 |
| m3 | MN8 MN9 MN12 MN13 | 0.16 | 48 | MP8 MP9 MP12 MP13 | 0.20 | 39 | 0.15/0.15 |
| inverters | MN10 MN11 MN14 | 0.16 | 48 | MP10 MP11 MP14 | 0.20 | 39 | 0.15/0.15 |

Finger widths: nfet 0.48 um, pfet 0.59 um (W = 2 x finger: 0.96 and 1.18 um); the start had 0.48 and 0.59 um. P/N ratio Wp/Wn = 1.23, inside the range 1.0 to 1.5.

XOR/XNOR transition criterion (read as in the Sizing study, step 3: each 10-90 % transition of xo and xn at most 10 % longer than the 80 ps 10-90 % time of the input ramp that caused it, limit 88 ps): worst 265.4 ps (XO edge 8 (4->0)), margin -177.4 ps: not met. At the start: worst 257.0 ps.

| figure | chosen p030 | start p001 | fa_1 (areas) | fa_1 (CDL bare) | start, nf 1 p042 |
|---|---|---|---|---|---|
| mean supply leakage, tt 25 C (pA) | 12.4 | 13.5 | 4.86 | 4.95 | 6.34 |
| mean power of every source, tt 25 C (pW) | 22.7 | 24.8 | 8.74 | 8.92 | 11.7 |
| mean supply leakage, tt 100 C (pA) | 63.2 | 89.8 | 77.2 | 65.1 | 86.8 |
| mean power of every source, tt 100 C (pW) | 167 | 220 | 139 | 117 | 202 |
| worst delay at 100 fF (ps) | 1156.2 | 946.9 | 1020.7 | 951.8 | 942.0 |
| mean supply power (uW) | 21.8 | 21.8 | 20 | 19.7 | 22.1 |
| PDP (fJ) | 25.25 | 20.61 | 20.42 | 18.74 | 20.82 |
| lowest supply, tt, inputs 0.1/0.9 VDD (V) | 0.58 (0.22 / 0.58 / 0.58) | 0.57 (0.15 / 0.57 / 0.57) | 0.51 (0.17 / 0.51 / 0.51) | - | 0.61 (0.20 / 0.61 / 0.61) |
| lowest supply, ss 100 C (V) | 0.43 (0.20 / 0.43 / 0.43) | 0.41 (0.18 / 0.41 / 0.41) | 0.49 (0.34 / 0.49 / 0.49) | - | - |
| lowest supply, tt, inputs at the rails (V) | 0.52 (0.17 / 0.52 / 0.52) | - | 0.46 (0.14 / 0.46 / 0.46) | - | - |
| lowest supply, ss 100 C, inputs at the rails (V) | 0.39 (0.18 / 0.39 / 0.39) | - | 0.44 (0.30 / 0.44 / 0.44) | - | - |

Lowest supplies as `largest (DC / walk / recovery)`. Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty).

| kit cell | delay (ps) | power (uW) | PDP (fJ) | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | 1020.7 | 20 | 20.4 | 4.86 | 8.74 | 77.2 | 139 |
| sky130_fd_sc_hd__fa_1__bare | 951.8 | 19.7 | 18.7 | 4.95 | 8.92 | 65.1 | 117 |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty) (first point's session).

Leakage of each input state at the chosen point and at the start (supply current, pA; A, B, CIN at the rails):

| point | temperature | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| p030 | 25 C | 8.08 | 8.06 | 13.2 | 17.7 | 10.6 | 15 | 13.3 | 13.2 |
| p030 | 100 C | 82.4 | 72.5 | 73.4 | 46.8 | 78.8 | 46.5 | 60.3 | 44.8 |
| p001 | 25 C | 9.17 | 9.15 | 13.8 | 19.3 | 11.2 | 16.7 | 14.5 | 14.4 |
| p001 | 100 C | 110 | 94.7 | 92.4 | 83.4 | 98.8 | 77.1 | 94.9 | 67.3 |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty).

#### What each choice cost

Each move of the search, with the point it led to, against the start p001.

| pass | coordinate | from | to | point | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply tt (V) | PDP (fJ) | delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| - | start | - | - | p001 | 220 | 89.8 | 13.5 | 0.57 | 20.61 | 946.9 |
| 1 | m2 nfet L | 0.15 | 0.16 | p002 | 218 (-1%) | 89.2 (-1%) | 13.5 (-0%) | 0.57 (+0 mV) | 20.66 (+0%) | 948.6 |
| 1 | m2 pfet L | 0.15 | 0.16 | p008 | 209 (-5%) | 86.6 (-4%) | 13.5 (-1%) | 0.57 (+0 mV) | 20.66 (+0%) | 949.5 |
| 1 | m3 nfet L | 0.15 | 0.16 | p012 | 208 (-6%) | 85.8 (-4%) | 13.4 (-1%) | 0.57 (+0 mV) | 20.7 (+0%) | 951.0 |
| 1 | m3 pfet L | 0.15 | 0.20 | p020 | 196 (-11%) | 79 (-12%) | 13.2 (-3%) | 0.57 (+0 mV) | 20.82 (+1%) | 953.1 |
| 1 | inverters nfet L | 0.15 | 0.16 | p022 | 192 (-13%) | 77.2 (-14%) | 13.1 (-3%) | 0.57 (+0 mV) | 20.85 (+1%) | 954.6 |
| 1 | inverters pfet L | 0.15 | 0.20 | p030 | 167 (-24%) | 63.2 (-30%) | 12.4 (-8%) | 0.58 (+10 mV) | 25.25 (+23%) | 1156.2 |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty).

#### Misses

- No point inside its bins meets the kit's PDP (20.42 fJ) and worst delay (1020.7 ps); the chosen point has 25.25 fJ and 1156.2 ps, and the rest of the rule was applied to every point.
- Lowest supply at tt: 0.58 V against 0.51 V for fa_1 (+70 mV).
- Lowest supply at tt, inputs at the rails: 0.52 V against 0.46 V for fa_1 (+60 mV).
- Mean supply leakage at tt 25 C: 12.4 pA against 4.86 pA for fa_1 (2.55x).
- Mean power of every source at tt 25 C: 22.7 pW against 8.74 pW for fa_1 (2.60x).
- Mean power of every source at tt 100 C: 167 pW against 139 pW for fa_1 (1.20x).
- XOR/XNOR transition criterion not met: worst 265.4 ps, 177.4 ps past the limit.

#### Physical gains and model artefacts

From each coordinate's first-pass scan (the other sizes as they stood then): the model bins (cards nshort_model.N and phighvt_model.N) of the candidates inside their bins where the leakage at 100 C (the power of every source) fell more than 5 %, or the lowest supply more than one step, below the scan's starting value. A gain that shows in two bins or more, or in one bin while the figure moves one way over the whole scan, is taken as physical; one that shows in one bin only against the trend, or only at a bin bound, as a model artefact, as in the Device map (section Physical differences and bin artefacts). In that map the nfet's off-current has a smooth minimum near L 0.18 um for the 0.42 um finger and falls towards L 0.50 um for wider fingers, the hvt pfet's is a GIDL term at 25 C that falls smoothly with L, and drain junctions carry about 1 pA a finger at 100 C.

| coordinate | from | to | bin of the pick | leakage 100 C (every source) gain | lowest supply gain |
|---|---|---|---|---|---|
| m2 nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| m2 pfet L | 0.15 | 0.16 | 40 | bin 39, and one way over the whole scan: physical | no gain |
| m3 nfet L | 0.15 | 0.16 | 48 | no gain | no gain |
| m3 pfet L | 0.15 | 0.20 | 39 | bin 39, and one way over the whole scan: physical | no gain |
| inverters nfet L | 0.15 | 0.16 | 48 | only at bin bounds: artefact | no gain |
| inverters pfet L | 0.15 | 0.20 | 39 | bins 39, 40: physical | no gain |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty).

#### Front: leakage at 100 C against the lowest supply

Every working point's (lowest supply at tt, mean leakage at 100 C as the rule counts it, the power of every source); the points no other point beats in both are listed (plot: build/sizing/step5/sulk_fa_hyb_1/front.svg). Lowest supply at ss for the first 8 of them.

| point | sizes | lowest supply tt (V) | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply ss (V) | PDP (fJ) | delay (ps) | meets kit | bins |
|---|---|---|---|---|---|---|---|---|---|---|
| p014 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.20/0.15; inverters 0.15/0.15 | 0.56 | 212 | 88.2 | 13.5 | 0.41 | 20.81 | 954.7 | no | edge |
| p029 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.16/0.20; inverters 0.16/0.18 | 0.57 | 170 | 64.8 | 12.8 | 0.42 | 23.41 | 1072.6 | no | edge |
| p041 | W 0.48/0.59; pass 0.20/0.16; stack 0.16/0.16; feedback 0.16/0.22; m2 0.16/0.16; m3 0.16/0.20; inverters 0.18/0.20 | 0.58 | 160 | 59.2 | 12.4 | 0.43 | 25.35 | 1161.0 | no | edge |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty).

#### Search

Every point the search evaluated, a table a pass (also results.csv). Kit: PDP 20.42 fJ, delay 1020.7 ps. `edge`: a finger on or within 0.01 um of a bound of its bin (measured, never chosen). **bold**: the value the rule kept for the coordinate.

##### Pass 1 (sizes changed)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p001 | m2 nfet L | 0.15 | edge (l) | 13.5 | 89.8 | 220 | 0.57 | 20.61 | 946.9 | no |
| p002 | m2 nfet L | **0.16** | edge | 13.5 | 89.2 | 218 | 0.57 | 20.66 | 948.6 | no |
| p003 | m2 nfet L | 0.18 | edge (l) | 13.5 | 87.9 | 214 | 0.56 | 20.76 | 952.5 | no |
| p004 | m2 nfet L | 0.20 | edge | 13.6 | 90.7 | 224 | 0.56 | 20.81 | 953.7 | no |
| p005 | m2 nfet L | 0.25 | edge (l) | 13.7 | 97.8 | 249 | 0.56 | 20.98 | 960.1 | no |
| p006 | m2 nfet L | 0.35 | edge | 13.6 | 93.1 | 232 | 0.56 | 21.55 | 981.6 | no |
| p007 | m2 nfet L | 0.50 | edge (l) | 13.6 | 89.3 | 219 | 0.56 | 22.3 | 1012.3 | no |
| p002 | m2 pfet L | 0.15 | edge (l) | 13.5 | 89.2 | 218 | 0.57 | 20.66 | 948.6 | no |
| p008 | m2 pfet L | **0.16** | edge | 13.5 | 86.6 | 209 | 0.57 | 20.66 | 949.5 | no |
| p009 | m2 pfet L | 0.18 | edge (l) | 13.3 | 84.9 | 203 | 0.57 | 20.74 | 952.9 | no |
| p010 | m2 pfet L | 0.20 | edge | 13 | 84.3 | 201 | 0.61 | 20.79 | 955.7 | no |
| p011 | m2 pfet L | 0.25 | edge (l) | 12.6 | 83.6 | 200 | 0.65 | 20.94 | 963.2 | no |
| p008 | m3 nfet L | 0.15 | edge (l) | 13.5 | 86.6 | 209 | 0.57 | 20.66 | 949.5 | no |
| p012 | m3 nfet L | **0.16** | edge | 13.4 | 85.8 | 208 | 0.57 | 20.7 | 951.0 | no |
| p013 | m3 nfet L | 0.18 | edge (l) | 13.4 | 84.1 | 205 | 0.57 | 20.75 | 952.9 | no |
| p014 | m3 nfet L | 0.20 | edge | 13.5 | 88.2 | 212 | 0.56 | 20.81 | 954.7 | no |
| p015 | m3 nfet L | 0.25 | edge (l) | 13.7 | 98.7 | 231 | 0.56 | 20.93 | 958.8 | no |
| p016 | m3 nfet L | 0.35 | edge | 13.6 | 92.8 | 220 | 0.57 | 21.07 | 964.3 | no |
| p017 | m3 nfet L | 0.50 | edge (l) | 13.5 | 87.3 | 210 | 0.57 | 21.84 | 992.9 | no |
| p012 | m3 pfet L | 0.15 | edge (l) | 13.4 | 85.8 | 208 | 0.57 | 20.7 | 951.0 | no |
| p018 | m3 pfet L | 0.16 | edge | 13.4 | 82.3 | 201 | 0.57 | 20.73 | 951.4 | no |
| p019 | m3 pfet L | 0.18 | edge (l) | 13.3 | 79.8 | 197 | 0.57 | 20.76 | 951.8 | no |
| p020 | m3 pfet L | **0.20** | edge | 13.2 | 79 | 196 | 0.57 | 20.82 | 953.1 | no |
| p021 | m3 pfet L | 0.25 | edge (l) | 12.9 | 78.3 | 194 | 0.62 | 20.93 | 955.9 | no |
| p020 | inverters nfet L | 0.15 | edge (l) | 13.2 | 79 | 196 | 0.57 | 20.82 | 953.1 | no |
| p022 | inverters nfet L | **0.16** | edge | 13.1 | 77.2 | 192 | 0.57 | 20.85 | 954.6 | no |
| p023 | inverters nfet L | 0.18 | edge (l) | 13.1 | 73.3 | 185 | 0.57 | 20.94 | 958.3 | no |
| p024 | inverters nfet L | 0.20 | edge | 13.2 | 81.9 | 201 | 0.57 | 21.0 | 960.4 | no |
| p025 | inverters nfet L | 0.25 | edge (l) | 13.7 | 103 | 239 | 0.57 | 21.24 | 969.9 | no |
| p026 | inverters nfet L | 0.35 | edge | 13.4 | 88.9 | 213 | 0.57 | 21.7 | 989.2 | no |
| p027 | inverters nfet L | 0.50 | edge (l) | 13.2 | 77.7 | 193 | 0.57 | 22.49 | 1018.5 | no |
| p022 | inverters pfet L | 0.15 | edge (l) | 13.1 | 77.2 | 192 | 0.57 | 20.85 | 954.6 | no |
| p028 | inverters pfet L | 0.16 | inside | 13 | 69.7 | 179 | 0.57 | 21.69 | 993.7 | no |
| p029 | inverters pfet L | 0.18 | edge (l) | 12.8 | 64.8 | 170 | 0.57 | 23.41 | 1072.6 | no |
| p030 | inverters pfet L | **0.20** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p031 | inverters pfet L | 0.25 | edge (l) | 11.8 | 61.8 | 164 | 0.61 | 29.96 | 1370.8 | no |

##### Pass 2 (no change)

| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |
|---|---|---|---|---|---|---|---|---|---|---|
| p032 | m2 nfet L | 0.15 | edge (l) | 12.4 | 63.8 | 169 | 0.58 | 25.2 | 1154.6 | no |
| p030 | m2 nfet L | **0.16** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p033 | m2 nfet L | 0.18 | edge (l) | 12.4 | 61.9 | 162 | 0.58 | 25.39 | 1161.6 | no |
| p034 | m2 pfet L | 0.15 | edge (l) | 12.5 | 65.7 | 176 | 0.58 | 25.22 | 1154.8 | no |
| p030 | m2 pfet L | **0.16** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p035 | m2 pfet L | 0.18 | edge (l) | 12.3 | 61.5 | 161 | 0.58 | 25.33 | 1160.3 | no |
| p036 | m3 nfet L | 0.15 | edge (l) | 12.4 | 64 | 168 | 0.58 | 25.23 | 1155.4 | no |
| p030 | m3 nfet L | **0.16** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p037 | m3 nfet L | 0.18 | edge (l) | 12.4 | 61.5 | 164 | 0.58 | 25.32 | 1159.0 | no |
| p038 | m3 pfet L | 0.18 | edge (l) | 12.5 | 64 | 169 | 0.58 | 25.23 | 1156.6 | no |
| p030 | m3 pfet L | **0.20** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p039 | m3 pfet L | 0.25 | edge (l) | 12.2 | 62.5 | 166 | 0.62 | 25.4 | 1160.6 | no |
| p040 | inverters nfet L | 0.15 | edge (l) | 12.4 | 65 | 170 | 0.58 | 25.22 | 1154.4 | no |
| p030 | inverters nfet L | **0.16** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p041 | inverters nfet L | 0.18 | edge (l) | 12.4 | 59.2 | 160 | 0.58 | 25.35 | 1161.0 | no |
| p029 | inverters pfet L | 0.18 | edge (l) | 12.8 | 64.8 | 170 | 0.57 | 23.41 | 1072.6 | no |
| p030 | inverters pfet L | **0.20** | inside | 12.4 | 63.2 | 167 | 0.58 | 25.25 | 1156.2 | no |
| p031 | inverters pfet L | 0.25 | edge (l) | 11.8 | 61.8 | 164 | 0.61 | 29.96 | 1370.8 | no |

Run: `tclsh sizing/size.tcl -step5 sulk_fa_hyb_1`, commit 6f48912 (dirty).

## The kit's cells extracted, beside step 5

Each kit cell's netlist from `signoff extract signoff/sulk.toml CELL` (build/extracted/CELL.spice, with wiring capacitance) on step 5's bench: the same session settings, 100 fF on every output, leakage in every input state at the rails, and sizing/vmin.tcl's lowest supply. Schematic figures of the same cells (the kit's CDL) are in each cell's step-5 part.

| kit cell | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) | worst delay (ps) | power (uW) | PDP (fJ) | lowest supply tt (V) | ss 100 C | tt, rails | ss 100 C, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | 1.34 | 2.41 | 24.4 | 43.9 | 1650.9 | 11.8 | 19.48 | 0.51 (0.20 / 0.51 / 0.51) | 0.37 (0.21 / 0.37 / 0.37) | 0.47 (0.18 / 0.47 / 0.47) | 0.34 (0.20 / 0.34 / 0.34) |
| sky130_fd_sc_hd__xnor2_1 | 2.02 | 3.64 | 22.6 | 40.7 | 1641.9 | 11.8 | 19.3 | 0.52 (0.22 / 0.52 / 0.52) | 0.37 (0.23 / 0.37 / 0.37) | 0.46 (0.18 / 0.46 / 0.46) | 0.33 (0.21 / 0.33 / 0.33) |
| sky130_fd_sc_hd__ha_1 | 4.83 | 8.7 | 29.4 | 52.9 | 1005.6 | 20.4 | 20.54 | 0.51 (0.14 / 0.51 / 0.51) | 0.46 (0.20 / 0.46 / 0.46) | 0.47 (0.14 / 0.47 / 0.47) | 0.42 (0.20 / 0.42 / 0.42) |
| sky130_fd_sc_hd__inv_1 | 0.809 | 1.46 | 9.29 | 16.7 | 794.2 | 16.6 | 13.15 | 0.47 (0.17 / 0.47 / 0.47) | 0.31 (0.16 / 0.31 / 0.31) | 0.42 (0.14 / 0.42 / 0.42) | 0.28 (0.14 / 0.28 / 0.28) |
| sky130_fd_sc_hd__fa_1 | 4.83 | 8.7 | 33.1 | 59.6 | 1302.5 | 20.6 | 26.78 | 0.55 (0.15 / 0.55 / 0.55) | 0.49 (0.25 / 0.49 / 0.49) | 0.50 (0.14 / 0.50 / 0.50) | 0.44 (0.22 / 0.44 / 0.44) |

Lowest supplies as `largest (DC / walk / recovery)`; inputs at 0.1 and 0.9 VDD unless at the rails.
