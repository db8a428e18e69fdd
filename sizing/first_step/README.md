# First P/N step search

The first step search sets one P/N width ratio r for each of sulk_inv_st_1, sulk_xxn2_1 and
sulk_ha_1. Every nfet is 0.84 um, two 0.42 um fingers, which is the narrowest nfet finger the
project draws (sizing/limits.tcl). Every pfet is WP = r * 0.84 um, rounded to 0.01 um so that a
finger (WP/2) is a multiple of 0.005 um, and never below 0.84 um. r runs from 1.0 to 3.0 in steps
of 0.1, and every step is simulated and listed.

The cells are simulated at tt, 1.80 V and 25 C, with models from `sky130.lib.spice tt` and the
gmin of tech/spice_options.spice. The driver reads the gmin back from ngspice's own option
listing and stops if it differs. The netlist is the schematic netlist build/cdl/CELL.cdl with
each pfet W replaced by `{wp}`, and the driver stops if an nfet is not 0.84 um. One ngspice
process on one thread runs every step of a cell with `alterparam wp=...`, `reset`, one analysis
and its measures.

Only steps with WP at most 1.20 um (WP_MAX in pick.tcl) can be picked, which leaves r = 1.0 to
1.4 (WP 0.84, 0.92, 1.01, 1.09 and 1.18 um). The layout template's pfet row holds fingers up to
0.60 um with the middle-band routing the cells use, which this search does not check. The cap
also keeps r inside rule 2 of the sizing section of the HLM4 paper ("A hybrid-logic full adder
on the M4 structure"), a P/N width ratio of 1.0 to 1.5 searched in steps of 0.1. The wider steps
stay in the tables, marked "WP > 1.20, not pickable". The last line of each table gives the best
balance over the whole range, so it shows whether the pick sits at the cap.

```
make build/cdl/sulk_inv_st_1.cdl build/cdl/sulk_xxn2_1.cdl build/cdl/sulk_ha_1.cdl   # mk/cdl.mk
tclsh sizing/first_step/first_step.tcl sulk_inv_st_1
tclsh sizing/first_step/first_step.tcl sulk_xxn2_1
tclsh sizing/first_step/first_step.tcl sulk_ha_1
tclsh sizing/first_step/first_step.tcl sulk_inv_st_1 -slow 10   # ramp check
tclsh sizing/first_step/dc_probe.tcl                            # dc sweep probe
tclsh tests/unit/first_step_pick.test                           # pick.tcl tests, part of make test
```

The commands are run from the top of the repository. A run of first_step.tcl writes
build/first_step/CELL/ (cell.spice, deck.cir, ngspice.log and table.md), or
build/first_step/CELL_slowN/ with `-slow N`, and dc_probe.tcl writes build/first_step/dc_probe/.
decks.tcl builds the decks, and pick.tcl holds the parsing, the WP of each step, the cap, the
balance and the pick, with no simulator.

Every command above the tests was run, one after another, at commit 7907cd2 on a clean tree
with gmin 1e-17, which first_step.tcl checked and printed. The tables below are the table.md files
of the three first_step.tcl runs without `-slow`. The driver timed the ngspice runs at 19.0 s for
sulk_inv_st_1, 32.8 s for sulk_xxn2_1, 34.9 s for sulk_ha_1 and 15.8 s for the ramp check,
against 18.1, 33.4 and 39.1 s for the three cells at gmin 1e-15. The driver refuses today's schematics, whose nfets step 5 widened to 0.96 um, so these tables stand at that commit.

## Criteria

| cell | measured | balance (least is best) |
|---|---|---|
| sulk_inv_st_1 | VT+ (Y falls through VDD/2 as A rises), VT- (Y rises through VDD/2 as A falls), hyst_frac = (VT+ - VT-)/VDD | abs((VT+ + VT-)/2 - VDD/2) |
| sulk_xxn2_1, sulk_ha_1 | worst rise and worst fall delay, input 50% to output 50%, over every toggling output | abs(rise - fall) / (rise + fall) |

The logic cells drive 10 fF on each output from 100 ps input ramps. The inputs walk through all
12 ordered transitions of the four vectors (N = 2A + B, in the order 0 1 0 2 0 3 1 2 1 3 2 3 0,
2 ns a vector). Each output is sampled 0.5 ns before every edge and must be within 10% of its
rail. The worst output error in the tables is the largest distance from the rail over all 13
samples and both outputs.

A step that does not work (a wrong output, a missing crossing or no hysteresis) stays in the
table, marked, and is never picked. A tie goes to the smaller WP. The whole-range line applies
the same rule to every working step, without the cap.

## Why a slow ramp and not `dc` for the Schmitt inverter

ngspice's `dc va 0 1.8 0.001` on sulk_inv_st_1 jumps between the cell's three equilibria inside
the hysteresis window. When Newton iteration fails at a sweep point, ngspice restarts the
operating point from scratch and can land on any equilibrium. In the run above,
`tclsh sizing/first_step/dc_probe.tcl` (the cell as drawn, WP 1.18 um and nfets 0.84 um) printed
59 gmin-stepping restarts and 12 jumps of Y each way between A = 0.58 and 0.72 V, some of them
onto the unstable middle branch (Y about 0.46 to 0.56 V). At gmin 1e-15 it printed 56 restarts
and the same 12 jumps each way.

VT+ and VT- are therefore measured on a transient. A ramps from 0 to 1.8 V and back at 1 mV/us,
with a time step of at most 1 us, so no step moves A by more than 1 mV. With `-slow 10` the ramp
is 1 mV per 10 us. In the run above the ramp check moved no VT of any step by more than 0.8 mV and
no centre by more than 0.6 mV from the sulk_inv_st_1 table, and it picked the same r = 1.4. At
gmin 1e-15 these bounds were 0.7 mV and 0.4 mV.

The schmitt_SHORT bench of the architecture (section 6, Benches) sweeps DC up and down in 1 mV
steps, which is the sweep the probe runs, so it will meet the same fault in ngspice.

## sulk_inv_st_1

`tclsh sizing/first_step/first_step.tcl sulk_inv_st_1`

| r | WP (um) | VT+ (V) | VT- (V) | centre - VDD/2 (mV) | hyst_frac | status |
|---|---|---|---|---|---|---|
| 1.0 | 0.84 | 1.1363 | 0.5832 | -40.2 | 0.307 | ok |
| 1.1 | 0.92 | 1.1363 | 0.5840 | -39.9 | 0.307 | ok |
| 1.2 | 1.01 | 1.1362 | 0.5844 | -39.7 | 0.307 | ok |
| 1.3 | 1.09 | 1.1368 | 0.5841 | -39.5 | 0.307 | ok |
| 1.4 | 1.18 | 1.1373 | 0.5853 | -38.7 | 0.307 | ok **chosen** |
| 1.5 | 1.26 | 1.1378 | 0.5854 | -38.4 | 0.307 | WP > 1.20, not pickable |
| 1.6 | 1.34 | 1.1382 | 0.5864 | -37.7 | 0.307 | WP > 1.20, not pickable |
| 1.7 | 1.43 | 1.1385 | 0.5861 | -37.7 | 0.307 | WP > 1.20, not pickable |
| 1.8 | 1.51 | 1.1392 | 0.5870 | -36.9 | 0.307 | WP > 1.20, not pickable |
| 1.9 | 1.60 | 1.1396 | 0.5884 | -36.0 | 0.306 | WP > 1.20, not pickable |
| 2.0 | 1.68 | 1.1392 | 0.5878 | -36.5 | 0.306 | WP > 1.20, not pickable |
| 2.1 | 1.76 | 1.1402 | 0.5883 | -35.8 | 0.307 | WP > 1.20, not pickable |
| 2.2 | 1.85 | 1.1406 | 0.5894 | -35.0 | 0.306 | WP > 1.20, not pickable |
| 2.3 | 1.93 | 1.1415 | 0.5893 | -34.6 | 0.307 | WP > 1.20, not pickable |
| 2.4 | 2.02 | 1.1417 | 0.5900 | -34.2 | 0.306 | WP > 1.20, not pickable |
| 2.5 | 2.10 | 1.1412 | 0.5901 | -34.4 | 0.306 | WP > 1.20, not pickable |
| 2.6 | 2.18 | 1.1424 | 0.5905 | -33.6 | 0.307 | WP > 1.20, not pickable |
| 2.7 | 2.27 | 1.1421 | 0.5910 | -33.4 | 0.306 | WP > 1.20, not pickable |
| 2.8 | 2.35 | 1.1430 | 0.5913 | -32.8 | 0.307 | WP > 1.20, not pickable |
| 2.9 | 2.44 | 1.1433 | 0.5919 | -32.4 | 0.306 | WP > 1.20, not pickable |
| 3.0 | 2.52 | 1.1435 | 0.5920 | -32.2 | 0.306 | WP > 1.20, not pickable (best balance of the whole range) |

sulk_inv_st_1: chosen r = 1.4, WP = 1.18 um (ngspice run of 18.965 s, gmin 1e-17)
sulk_inv_st_1: best balance over the whole range r = 1.0 .. 3.0 (cap aside): r = 3.0, WP = 2.52 um (WP > 1.20, past the cap)

The centre hardly moves with r. All three pfets scale together, so VT- (set by MP1 against the
feedback device MP3) barely shifts, and VT+ is set by the nfets. The centre rises slowly over the
whole range, so the best balance is at r = 3.0, the top of the range and past the cap. The pick
(r = 1.4, at the cap) is 1.5 mV nearer VDD/2 than the floor, and r = 3.0 would gain 6.5 mV more.
The 1.5 mV spread of the pickable steps is about 2.5 times the largest centre shift of the ramp
check. The pick is unchanged from gmin 1e-15, where its centre was -38.9 mV (now -38.7 mV), r =
3.0 gave -31.9 mV (now -32.2 mV), and the pick gained 1.2 mV over the floor (now 1.5 mV), about
three times the ramp check's shift (now about 2.5 times).

## sulk_xxn2_1

`tclsh sizing/first_step/first_step.tcl sulk_xxn2_1`

| r | WP (um) | worst rise (ps) | at (output, vector N=2A+B) | worst fall (ps) | at | rise/fall | worst output error (mV) | status |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.84 | 311.7 | X_N 2->0 | 232.6 | X 2->0 | 1.341 | 0.00 | ok |
| 1.1 | 0.92 | 297.4 | X_N 2->0 | 225.4 | X 2->0 | 1.319 | 0.00 | ok |
| 1.2 | 1.01 | 284.2 | X_N 2->0 | 218.9 | X 2->0 | 1.299 | 0.00 | ok |
| 1.3 | 1.09 | 273.4 | X_N 2->0 | 213.3 | X 2->0 | 1.282 | 0.00 | ok |
| 1.4 | 1.18 | 263.3 | X_N 2->0 | 208.1 | X 2->0 | 1.265 | 0.00 | ok **chosen** |
| 1.5 | 1.26 | 255.7 | X_N 2->0 | 204.1 | X 2->0 | 1.253 | 0.00 | WP > 1.20, not pickable |
| 1.6 | 1.34 | 249.1 | X_N 2->0 | 200.6 | X 2->0 | 1.242 | 0.00 | WP > 1.20, not pickable |
| 1.7 | 1.43 | 242.6 | X_N 2->0 | 197.2 | X 2->0 | 1.230 | 0.00 | WP > 1.20, not pickable |
| 1.8 | 1.51 | 237.7 | X_N 2->0 | 194.6 | X 2->0 | 1.222 | 0.00 | WP > 1.20, not pickable |
| 1.9 | 1.60 | 232.8 | X_N 2->0 | 191.9 | X 2->0 | 1.213 | 0.00 | WP > 1.20, not pickable |
| 2.0 | 1.68 | 228.9 | X_N 2->0 | 189.8 | X 2->0 | 1.206 | 0.00 | WP > 1.20, not pickable |
| 2.1 | 1.76 | 225.5 | X_N 2->0 | 187.9 | X 2->0 | 1.200 | 0.00 | WP > 1.20, not pickable |
| 2.2 | 1.85 | 222.1 | X_N 2->0 | 186.0 | X 2->0 | 1.194 | 0.00 | WP > 1.20, not pickable |
| 2.3 | 1.93 | 219.3 | X_N 2->0 | 184.5 | X 2->0 | 1.189 | 0.00 | WP > 1.20, not pickable |
| 2.4 | 2.02 | 216.6 | X_N 2->0 | 182.9 | X 2->0 | 1.184 | 0.00 | WP > 1.20, not pickable |
| 2.5 | 2.10 | 214.4 | X_N 2->0 | 181.6 | X 2->0 | 1.180 | 0.00 | WP > 1.20, not pickable |
| 2.6 | 2.18 | 212.3 | X_N 2->0 | 180.5 | X 2->0 | 1.177 | 0.00 | WP > 1.20, not pickable |
| 2.7 | 2.27 | 210.3 | X_N 2->0 | 179.3 | X 2->0 | 1.173 | 0.00 | WP > 1.20, not pickable |
| 2.8 | 2.35 | 208.7 | X_N 2->0 | 178.3 | X 2->0 | 1.170 | 0.00 | WP > 1.20, not pickable |
| 2.9 | 2.44 | 207.0 | X_N 2->0 | 177.3 | X 2->0 | 1.167 | 0.00 | WP > 1.20, not pickable |
| 3.0 | 2.52 | 205.6 | X_N 2->0 | 176.5 | X 2->0 | 1.165 | 0.00 | WP > 1.20, not pickable (best balance of the whole range) |

sulk_xxn2_1: chosen r = 1.4, WP = 1.18 um (ngspice run of 32.842 s, gmin 1e-17)
sulk_xxn2_1: best balance over the whole range r = 1.0 .. 3.0 (cap aside): r = 3.0, WP = 2.52 um (WP > 1.20, past the cap)

Rise is slower at every step, and the ratio falls steadily to 1.165 at r = 3.0. The pick sits at
the cap (1.265), and the best balance of the whole range is its top, r = 3.0, still short of 1.
The worst rise is X_N on 2->0 (A falls, B = 0). There xo falls through the pass pfet MP1, a weak
0, until MN3 (gated by xn) completes it. The worst fall is X on the same edge, because xn rises
through the series pair MP3 and MP4. Every figure in the table is the same as at gmin 1e-15, so
the pick is unchanged.

## sulk_ha_1

`tclsh sizing/first_step/first_step.tcl sulk_ha_1`

| r | WP (um) | worst rise (ps) | at (output, vector N=2A+B) | worst fall (ps) | at | rise/fall | worst output error (mV) | status |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.84 | 179.9 | COUT 0->3 | 227.8 | SUM 2->0 | 0.790 | 0.00 | ok **chosen** |
| 1.1 | 0.92 | 172.1 | COUT 0->3 | 221.0 | SUM 2->0 | 0.779 | 0.00 | ok |
| 1.2 | 1.01 | 165.1 | COUT 0->3 | 214.8 | SUM 2->0 | 0.769 | 0.00 | ok |
| 1.3 | 1.09 | 159.6 | COUT 0->3 | 209.5 | SUM 2->0 | 0.762 | 0.00 | ok |
| 1.4 | 1.18 | 154.6 | COUT 0->3 | 204.5 | SUM 2->0 | 0.756 | 0.00 | ok |
| 1.5 | 1.26 | 151.1 | COUT 0->3 | 200.7 | SUM 2->0 | 0.753 | 0.00 | WP > 1.20, not pickable |
| 1.6 | 1.34 | 148.1 | COUT 0->3 | 197.4 | SUM 2->0 | 0.750 | 0.00 | WP > 1.20, not pickable |
| 1.7 | 1.43 | 145.3 | COUT 0->3 | 194.2 | SUM 2->0 | 0.748 | 0.00 | WP > 1.20, not pickable |
| 1.8 | 1.51 | 143.4 | SUM 0->2 | 191.7 | SUM 2->0 | 0.748 | 0.00 | WP > 1.20, not pickable |
| 1.9 | 1.60 | 141.8 | SUM 0->2 | 189.2 | SUM 2->0 | 0.749 | 0.00 | WP > 1.20, not pickable |
| 2.0 | 1.68 | 140.6 | SUM 0->2 | 187.2 | SUM 2->0 | 0.751 | 0.00 | WP > 1.20, not pickable |
| 2.1 | 1.76 | 139.7 | SUM 0->2 | 185.4 | SUM 2->0 | 0.753 | 0.00 | WP > 1.20, not pickable |
| 2.2 | 1.85 | 138.8 | SUM 0->2 | 183.6 | SUM 2->0 | 0.756 | 0.00 | WP > 1.20, not pickable |
| 2.3 | 1.93 | 138.2 | SUM 0->2 | 182.2 | SUM 2->0 | 0.759 | 0.00 | WP > 1.20, not pickable |
| 2.4 | 2.02 | 137.8 | SUM 0->2 | 180.7 | SUM 2->0 | 0.762 | 0.00 | WP > 1.20, not pickable |
| 2.5 | 2.10 | 137.5 | SUM 0->2 | 179.5 | SUM 2->0 | 0.766 | 0.00 | WP > 1.20, not pickable |
| 2.6 | 2.18 | 137.3 | SUM 0->2 | 178.4 | SUM 2->0 | 0.769 | 0.00 | WP > 1.20, not pickable |
| 2.7 | 2.27 | 137.2 | SUM 0->2 | 177.3 | SUM 2->0 | 0.774 | 0.00 | WP > 1.20, not pickable |
| 2.8 | 2.35 | 137.1 | SUM 0->2 | 176.4 | SUM 2->0 | 0.777 | 0.00 | WP > 1.20, not pickable |
| 2.9 | 2.44 | 137.2 | SUM 0->2 | 175.5 | SUM 2->0 | 0.782 | 0.00 | WP > 1.20, not pickable |
| 3.0 | 2.52 | 137.3 | SUM 0->2 | 174.7 | SUM 2->0 | 0.786 | 0.00 | WP > 1.20, not pickable |

sulk_ha_1: chosen r = 1.0, WP = 0.84 um (ngspice run of 34.937 s, gmin 1e-17)
sulk_ha_1: best balance over the whole range r = 1.0 .. 3.0 (cap aside): r = 1.0, WP = 0.84 um (the pick)

Fall is slower at every step (SUM on 2->0, with xn rising through MP3 and MP4). The ratio is
nearest 1 at the floor, r = 1.0 (0.790), falls to 0.748 at r = 1.7 and 1.8, and climbs back only
to 0.786 at r = 3.0, so the best balance of the whole range is the pick itself. Every figure in
the table is the same as at gmin 1e-15, so the pick is unchanged.

sulk_ha_1 is not drawn at this pick. The Sizing study (sizing/report.md) gives module1 (MP1 to
MP5 and MN1 to MN5) the HLM4 study's pfet of 1.18 um, and the NAND and inverter pfets (MP6, MP8,
MP9 and MP10) take the same width so that each layout row keeps one pfet finger width. That is
the r = 1.4 row of the table above.

## Chosen

| cell | r | WP (um) | figure at the pick | best balance, whole range 1.0 .. 3.0 |
|---|---|---|---|---|
| sulk_inv_st_1 | 1.4 | 1.18 | centre -38.7 mV, hyst_frac 0.307 | r = 3.0 (WP 2.52, past the cap): -32.2 mV |
| sulk_xxn2_1 | 1.4 | 1.18 | rise 263.3 ps / fall 208.1 ps = 1.265 | r = 3.0 (WP 2.52, past the cap): 1.165 |
| sulk_ha_1 | 1.0 | 0.84 | rise 179.9 ps / fall 227.8 ps = 0.790 | r = 1.0, the pick |

Every nfet is 0.84 um. The schematics of sulk_inv_st_1 and sulk_xxn2_1 (cells/CELL/CELL.sch)
draw these WP, and sulk_ha_1 draws 1.18 um as described above. All three cells work at every step
from 1.0 to 3.0, with correct full-swing outputs and, for the Schmitt inverter, hysteresis.
