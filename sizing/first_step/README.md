# First P/N step search

One r per cell: every nfet W = 0.84 um (two 0.42 um fingers, the least nfet finger the project
draws, see checks/device_rules.tcl), every pfet W = WP = r * 0.84 um, rounded to
0.01 um (so a finger, WP/2, is a multiple of 0.005 um), never below 0.84 um; r = 1.0 to 3.0 by
0.1, every step simulated and listed. tt, 1.80 V, 25 C, models from `sky130.lib.spice tt`, gmin
from tech/spice_options.spice (checked in ngspice's own option listing), the schematic netlist
build/cdl/CELL.cdl with each pfet's W replaced by `{wp}` (the driver stops if an nfet is not
0.84). One ngspice process (one thread) a cell runs every step: `alterparam wp=..`, `reset`, one
analysis, measures.

Only steps with WP <= 1.20 um (WP_MAX in pick.tcl) can be picked, for two reasons:
- the layout template's pfet row holds fingers (WP/2) up to 0.60 um with the middle-band
  routing the cells use (not checked here);
- it keeps r inside rule 2 of the HLM4 paper's sizing section (P/N width ratio 1.0 to 1.5,
  searched in 0.1 steps).

So the pickable steps are r = 1.0 .. 1.4 (WP 0.84, 0.92, 1.01, 1.09, 1.18). The wider steps stay
in the tables, marked "WP > 1.20, not pickable", and each table's last line says where the best
balance of the whole 1.0 .. 3.0 range lies, so it shows whether the pick sits at the cap.

```
make build/cdl/sulk_inv_st_1.cdl build/cdl/sulk_xxn2_1.cdl build/cdl/sulk_ha_1.cdl   # mk/cdl.mk
tclsh sizing/first_step/first_step.tcl sulk_inv_st_1        # about 18 s
tclsh sizing/first_step/first_step.tcl sulk_xxn2_1          # about 33 s
tclsh sizing/first_step/first_step.tcl sulk_ha_1            # about 39 s
tclsh sizing/first_step/first_step.tcl sulk_inv_st_1 -slow 10   # the ramp check below
tclsh sizing/first_step/dc_probe.tcl                        # why not `dc` (below)
tclsh tests/unit/first_step_pick.test                       # tcltest of pick.tcl (make test runs it)
```

Each run writes build/first_step/CELL/ (deck.cir, ngspice.log, table.md). The tables below are
those table.md files, from the commands above.

Files: first_step.tcl (driver), decks.tcl (the decks), pick.tcl (parsing, WP per step, the cap,
balance, pick; no simulator), dc_probe.tcl; the tests of pick.tcl are tests/unit/first_step_pick.test.

## Criteria

- sulk_inv_st_1: VT+ (Y falls through VDD/2, input rising) and VT- (Y rises, input falling).
  Balance: |(VT+ + VT-)/2 - VDD/2| least. hyst_frac = (VT+ - VT-)/VDD.
- sulk_xxn2_1, sulk_ha_1: 10 fF on each output, 100 ps input ramps, a walk through all 12
  ordered transitions of the 4 vectors (N = 2A + B: 0 1 0 2 0 3 1 2 1 3 2 3 0, 2 ns a vector).
  Delay: input 50% to output 50%, every toggling output. Balance: |rise - fall| / (rise + fall)
  of the worst rise and the worst fall least. Each output is sampled 0.5 ns before every edge
  and must be within 10% of its rail ("worst output error" is the largest distance from the
  rail, over all 13 samples and both outputs).
- A step that does not work (wrong output, no crossing, no hysteresis) stays in the table,
  marked, and is never picked; a tie goes to the smaller WP. The whole-range line uses the same
  rule over every working step, the cap aside.

## Why a slow ramp and not `dc` for the Schmitt inverter

ngspice's `dc va 0 1.8 0.001` on sulk_inv_st_1 jumps between the cell's three equilibria
inside the window: `tclsh sizing/first_step/dc_probe.tcl` (WP 1.18, nfets 0.84, as drawn now)
printed 56 gmin-stepping restarts and 12 jumps of Y each way, between A = 0.58 and 0.72 V,
among them onto the unstable middle branch (Y about 0.46 to 0.56 V). When Newton fails at a
sweep point, ngspice restarts the operating point from scratch and lands on any equilibrium. So
VT+ and VT- are measured on a transient: A ramps 0 -> 1.8 -> 0 V at 1 mV/us, time step at most
1 us (at most 1 mV a step). An earlier run of this driver (nfets 0.72) with a 1 mV/ns ramp put
the thresholds 15 to 20 mV wide of the slow ramp: not quasi-static. With `-slow 10` (1 mV/10 us)
every VT of every step is within 0.7 mV of the table below, every centre within 0.4 mV, and the
pick is the same (r = 1.4).
The project's schmitt bench (architecture section 6: "DC sweeps up and down in 1 mV steps")
will meet the same fault in ngspice.

## sulk_inv_st_1

`tclsh sizing/first_step/first_step.tcl sulk_inv_st_1`

| r | WP (um) | VT+ (V) | VT- (V) | centre - VDD/2 (mV) | hyst_frac | status |
|---|---|---|---|---|---|---|
| 1.0 | 0.84 | 1.1365 | 0.5833 | -40.1 | 0.307 | ok |
| 1.1 | 0.92 | 1.1365 | 0.5834 | -40.0 | 0.307 | ok |
| 1.2 | 1.01 | 1.1363 | 0.5836 | -40.1 | 0.307 | ok |
| 1.3 | 1.09 | 1.1366 | 0.5844 | -39.5 | 0.307 | ok |
| 1.4 | 1.18 | 1.1372 | 0.5850 | -38.9 | 0.307 | ok **chosen** |
| 1.5 | 1.26 | 1.1372 | 0.5853 | -38.8 | 0.307 | WP > 1.20, not pickable |
| 1.6 | 1.34 | 1.1383 | 0.5863 | -37.7 | 0.307 | WP > 1.20, not pickable |
| 1.7 | 1.43 | 1.1385 | 0.5865 | -37.5 | 0.307 | WP > 1.20, not pickable |
| 1.8 | 1.51 | 1.1391 | 0.5870 | -37.0 | 0.307 | WP > 1.20, not pickable |
| 1.9 | 1.60 | 1.1397 | 0.5874 | -36.5 | 0.307 | WP > 1.20, not pickable |
| 2.0 | 1.68 | 1.1401 | 0.5883 | -35.8 | 0.307 | WP > 1.20, not pickable |
| 2.1 | 1.76 | 1.1402 | 0.5883 | -35.8 | 0.307 | WP > 1.20, not pickable |
| 2.2 | 1.85 | 1.1406 | 0.5890 | -35.2 | 0.306 | WP > 1.20, not pickable |
| 2.3 | 1.93 | 1.1415 | 0.5893 | -34.6 | 0.307 | WP > 1.20, not pickable |
| 2.4 | 2.02 | 1.1416 | 0.5897 | -34.4 | 0.307 | WP > 1.20, not pickable |
| 2.5 | 2.10 | 1.1421 | 0.5903 | -33.8 | 0.307 | WP > 1.20, not pickable |
| 2.6 | 2.18 | 1.1425 | 0.5906 | -33.5 | 0.307 | WP > 1.20, not pickable |
| 2.7 | 2.27 | 1.1428 | 0.5910 | -33.1 | 0.307 | WP > 1.20, not pickable |
| 2.8 | 2.35 | 1.1422 | 0.5914 | -33.2 | 0.306 | WP > 1.20, not pickable |
| 2.9 | 2.44 | 1.1435 | 0.5924 | -32.1 | 0.306 | WP > 1.20, not pickable |
| 3.0 | 2.52 | 1.1440 | 0.5923 | -31.9 | 0.306 | WP > 1.20, not pickable (best balance of the whole range) |

sulk_inv_st_1: chosen r = 1.4, WP = 1.18 um (ngspice run of 18.097 s, gmin 1e-15)
sulk_inv_st_1: best balance over the whole range r = 1.0 .. 3.0 (cap aside): r = 3.0, WP = 2.52 um (WP > 1.20, past the cap)

The centre hardly moves: all three pfets scale together, so VT- (set by MP1 against the
feedback MP3) barely shifts, and VT+ is set by the nfets. The centre rises slowly with r over
the whole range, so the best balance is at r = 3.0, the top of the range, past the cap; the pick
(r = 1.4, at the cap) gains 1.2 mV over the floor, and r = 3.0 would gain 7 mV more. Within the
pickable steps the differences (1.2 mV) are about three times what `-slow 10` moves a centre.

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

sulk_xxn2_1: chosen r = 1.4, WP = 1.18 um (ngspice run of 33.408 s, gmin 1e-15)
sulk_xxn2_1: best balance over the whole range r = 1.0 .. 3.0 (cap aside): r = 3.0, WP = 2.52 um (WP > 1.20, past the cap)

Rise is slower at every step and the ratio falls monotonically to 1.165 at r = 3.0: the pick
sits at the cap (1.265), and the best balance of the whole range is its top, r = 3.0, still
short of 1. The worst rise is X_N on 2->0 (A falls, B = 0): xo falls through the pass pfet MP1
(a weak 0) until MN3 (gated by xn) finishes it; the worst fall is X on the same edge (xn rises
through the series pair MP3, MP4).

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

sulk_ha_1: chosen r = 1.0, WP = 0.84 um (ngspice run of 39.121 s, gmin 1e-15)
sulk_ha_1: best balance over the whole range r = 1.0 .. 3.0 (cap aside): r = 1.0, WP = 0.84 um (the pick)

Fall is slower at every step (SUM on 2->0, xn rising through MP3, MP4); the ratio is nearest 1
at the floor, r = 1.0 (0.790), falls to 0.748 at r = 1.7 and 1.8 and climbs back only to 0.786
at r = 3.0. So the best balance of the whole range is the pick itself, at the floor, not at the
cap.

Later: the sizing study (sizing/report.md) superseded this pick for sulk_ha_1: module1 takes the
HLM4 study's pfet 1.18 um, and the cell's other pfets follow so that each layout row keeps one
finger width (the schematic's note says so; r = 1.4 in the table above).

## Chosen

| cell | r | WP (um) | figure at the pick | best balance, whole range 1.0 .. 3.0 |
|---|---|---|---|---|
| sulk_inv_st_1 | 1.4 | 1.18 | centre -38.9 mV, hyst_frac 0.307 | r = 3.0 (WP 2.52, past the cap): -31.9 mV |
| sulk_xxn2_1 | 1.4 | 1.18 | rise 263.3 ps / fall 208.1 ps = 1.265 | r = 3.0 (WP 2.52, past the cap): 1.165 |
| sulk_ha_1 | 1.0 | 0.84 | rise 179.9 ps / fall 227.8 ps = 0.790 | r = 1.0, the pick |

Every nfet is 0.84 um. The schematics (cells/CELL/CELL.sch) draw these WP and carry the same
figures in their note. All three cells work (right, full-swing outputs; hysteresis) at every
step from 1.0 to 3.0.
