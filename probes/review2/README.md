# Second review probes

These probes answer the second review of the plan, cases R2-1 to R2-3 (cases 1 to 3 below).
Nothing here is a product cell or a bench. `probe_xor_unbuf.spice` is a test copy of
sulk_xxn2_1's module1 without its output inverters (case 3), never to be drawn.

Run from the repository top (about 4 min, one ngspice at a time, one thread):

    signoff extract signoff/sulk.toml sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__ha_1
    tclsh probes/review2/review2.tcl all       # cases 1-3 -> build/probe_review2/all.out
    tclsh probes/review2/review2.tcl loadref   # case 3 references -> build/probe_review2/loadref.out

Models `.lib .../combined/sky130.lib.spice tt`, `.include tech/spice_options.spice` (gmin 1e-15),
25 C. Kit cells: Magic-extracted by `signoff extract` (build/extracted/). Our cells: a copy of
build/cdl/CELL.cdl taken when the driver starts (build/probe_review2/cdl/). The CDL was
regenerated while this ran (20:25:03). All numbers below are from that snapshot:
sulk_inv_st_1 and sulk_xxn2_1 nfet W 0.84, pfet W 1.18; sulk_ha_1 nfet and pfet W 0.84 (every
device). No `make` needed: the Makefile rule existed and the files were up to date.
Caveat: ours are schematic netlists (diffusion area W*0.29 per device, no shared diffusion, no
parasitics), the kit's are extracted. Leakage here is mostly pdiff-nwell junction current (the
VPB column; kit inv_1 with Y low: 1.50 pA from its one pfet drain), so layout will move our numbers.

## Case 1: leakage and DC lowest supply vs the kit's nearest cells

Leakage: DC op, abstol 1e-16, 1.80 V, every input state, supply = I(VPWR) + I(VPB).
Lowest supply: 10 mV grid down from 0.50 V, inputs at 0.1/0.9 VDD, one extracted kit inv_1 on
each output, every output within 10% of its rail in every vector; lowest passing step (the
step below it fails).

| cell | leak mean (pA) | worst state (pA) | DC lowest supply (V) |
|---|---|---|---|
| sulk_inv_st_1 | 1.67 | 1.75 | 0.12 |
| kit inv_1 | 0.81 | 1.51 | 0.17 |
| sulk_xxn2_1 | 4.29 | 6.00 | 0.19 |
| kit xor2_1 | 1.35 | 1.74 | 0.20 |
| kit xnor2_1 | 2.03 | 3.13 | 0.22 |
| kit xor2_1 + xnor2_1 | 3.37 | - | 0.22 (the pair) |
| sulk_ha_1 | 5.47 | 7.54 | 0.18 |
| kit ha_1 | 4.84 | 6.16 | 0.14 |

Ratios ours/kit (mean leakage): inv 2.1x, xxn2 vs the pair 1.27x, ha 1.13x.
Failing outputs at the first failing step: xxn2 X in s1/s2 (0.159 V at 0.18 V), ha SUM in s1/s2.
The Schmitt value is DC only (architecture section 6: its transient value can be higher).

Verdict: **holds**. The limits have no pass mark for leakage or lowest supply against the kit
(signoff/sulk.limits.toml: recorded, stretch), and the three cells all leak more than their
nearest kit cells; sulk_ha_1 also needs 40 mV more supply than kit ha_1. Only inv_st (DC) and
xxn2 (10-30 mV) reach lower.

## Case 2: current through input pins

Same runs. in_hi = current delivered into the cell by inputs held at 1.8 V (drawn from the
driver's supply, missed by a supply-only bench); in_lo = current the cell pushes into inputs
held at 0 (VPB junction leakage leaving by the pin; already inside the supply figure).

| cell | supply mean (pA) | supply+inputs mean (pA) | worst in_hi (pA) | worst in_lo (pA) |
|---|---|---|---|---|
| sulk_inv_st_1 | 1.67 | 1.67 | 0 | 0 |
| sulk_xxn2_1 | 4.29 | 4.54 (+6%) | 0.52 (s1) | -4.54 (s1) |
| sulk_ha_1 | 5.47 | 5.73 (+5%) | 0.52 (s1) | -4.59 (s1) |
| kit inv_1, xor2_1, xnor2_1, ha_1 | as case 1 | same (inputs 0.000) | 0 | 0 |

Verdict: **holds**, small for leakage: the pass-logic cells take 0.25 pA (5-6% of the mean,
up to 9% in s1) through their inputs, which a supply-only figure misses; the kit's gate inputs
take none. Switching charge through the input is larger (case 3, B low: 28.5 fC per A rise into
the schematic sulk_xxn2_1 vs 19.9 fC for the extracted kit xor2_1 + xnor2_1), and power_uw
excludes input charge.

## Case 3: pass-logic output loading the input driver

Ideal 100 ps ramp into an extracted kit inv_1 (own VPWRD/VGNDD) driving A; B = 0; load on X
(the unbuffered copy: on xo). Slew 10-90% of the inv_1 output (A); Q = charge from the driver's
VPWRD while A rises, into its VGNDD while A falls (20 ns windows).

| DUT on A | C on X | A slew rise / fall (ps) | Q drv VPWR, A rise (fC) | Q drv VGND, A fall (fC) |
|---|---|---|---|---|
| sulk_xxn2_1 (buffered) | 0 fF | 322 / 57 | 28.5 | 16.8 |
| sulk_xxn2_1 (buffered) | 50 fF | 322 / 57 | 28.5 | 16.8 |
| probe_xor_unbuf (module1 alone) | 0 fF | 248 / 53 | 23.5 | 15.6 |
| probe_xor_unbuf (module1 alone) | 50 fF | 1466 / 91 | 112.5 | 28.9 |
| kit xor2_1 + xnor2_1 (reference) | 0 fF | 165 / 66 | 19.9 | 20.0 |
| nothing (driver alone) | 0 fF | 34 / 22 | 3.6 | 3.7 |

Unbuffered, 50 fF adds 89 fC to the driver (50 fF x 1.8 V = 90 fC) and 6x its rise slew; with
the inverters, 50 fF changes neither (0.01 fC, 0.1 ps); X reached its rail in every run.

Verdict: **fixed by the restoring inverters** (MP6/MN6, MP7/MN7). What remains: A is still a
pass-device source (through MP2 it charges xo, where MN3 is on until xn falls: likely, not
separated here). With B low, A of the schematic sulk_xxn2_1 at this snapshot's sizes is a
heavier load than the extracted kit pair's gates: 1.4x the charge, 2x the rise slew. The ratio
holds for this comparison only. The committed cell's pin gets its figure from the characteriser
(plan:char:input_load).
