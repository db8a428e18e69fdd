<!-- made by: tclsh sizing/size.tcl -merge hlm4 hyb (commit d1d59db (clean)), from build/sizing/ADDER/ -->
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

## Sizing study: sulk_fa_hlm4_1 (hlm4)

Every table below: `tclsh sizing/size.tcl hlm4`, commit 7907cd2 (clean); one ngspice -p process, 207 transient runs, 517.02 s. Bench: the schematic netlist sulk_fa_hlm4_1.cdl (W as parameters), tt, 25 C, VDD 1.80 V, 100 fF on SUM and COUT, the walk of sizing/measure.tcl (all 56 transitions, 10 ns a vector, 100 ps ramps), `tran 10p 575n 0 1n`, `.option chgtol=1e-15 trtol=3`, gmin 1e-17 (tech/spice_options.spice, checked in ngspice's option listing). Delays: input 50 % to node 50 %. PDP = worst SUM/COUT delay x mean supply power (supply VPWR and VPB; input charge excluded). W in um; pfet W <= 1.20 and nfet W <= 1.30 to be pickable.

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

Every table below: `tclsh sizing/size.tcl hyb`, commit 7907cd2 (clean); one ngspice -p process, 172 transient runs, 391.292 s. Bench: the schematic netlist sulk_fa_hyb_1.cdl (W as parameters), tt, 25 C, VDD 1.80 V, 100 fF on SUM and COUT, the walk of sizing/measure.tcl (all 56 transitions, 10 ns a vector, 100 ps ramps), `tran 10p 575n 0 1n`, `.option chgtol=1e-15 trtol=3`, gmin 1e-17 (tech/spice_options.spice, checked in ngspice's option listing). Delays: input 50 % to node 50 %. PDP = worst SUM/COUT delay x mean supply power (supply VPWR and VPB; input charge excluded). W in um; pfet W <= 1.20 and nfet W <= 1.30 to be pickable.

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
