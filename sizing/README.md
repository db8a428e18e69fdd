# Sizing driver

`sizing/size.tcl` sizes one full adder in a single `ngspice -p` session, following the
architecture, section 8. The bench is the adder's schematic netlist (build/cdl/CELL.cdl, widths as
parameters, every length 0.15 um, no wiring capacitance) at tt, 1.80 V, 25 C, with 100 fF on SUM and COUT, driven
through the walk of sizing/measure.tcl (all 56 transitions, 10 ns a vector, 100 ps ramps). Its
results go to sizing/report.md, sizing/sizes.tcl and sizing/results.csv.

The report's step 5 sets the final sizes beside the kit's fa_1 in one session. The adder there is
still the schematic netlist, and fa_1 is the kit's layout extracted by `signoff extract`, with
wiring capacitance. Its delay, power, PDP and leakage comparisons are schematic against
extracted, and the report says so beside each of those tables.

```
make sizing SIZING_ADDERS=hlm4     # one study; default SIZING_ADDERS = hlm4 hyb (make -j: side by side)
make sizing-views                  # copies build/sizing/{report.md,sizes.tcl,results.csv} to sizing/
```

`make sizing` makes each adder's schematic netlist (mk/cdl.mk) and the kit's extracted fa_1
(`signoff extract signoff/sulk.toml sky130_fd_sc_hd__fa_1`). It then runs
`tclsh sizing/size.tcl ADDER` for each adder (build/sizing/ADDER/), then
`tclsh sizing/size.tcl -merge ADDER ...`. size.tcl refuses an adder whose modules.tcl entry is
marked a placeholder. `tclsh sizing/apply_sizes.tcl` writes sizing/sizes.tcl's W and L into the
schematics, and `make views` renetlists them.

| file | contents |
|---|---|
| modules.tcl | each adder's devices, modules and nodes (data) |
| measure.tcl | the walk, the meas lines, the parser and the figures of one step |
| search.tcl | steps, widths drawn, limits and picks |
| size.tcl | the driver |
| ngpipe.tcl | one `ngspice -p` session a handle, for size.tcl, devmap.tcl, vmin.tcl and step5.tcl |
| vmin.tcl | the lowest-supply search with its recovery test (library and command line) |
| devmap.tcl | the device map of the two core devices (`make devmap`; `make devmap-views` copies its report to devices.md) |
| devmap_read.tcl | the map's readers: ngspice's answers, model bins, the least of a list |
| step5.tcl | step 5: a length a role and a finger width a row, by leakage, the recovery-tested lowest supply and PDP (`make step5`, `tclsh sizing/size.tcl -step5 CELL`) |

| test | holds |
|---|---|
| tests/unit/sizing_measure.test | measure.tcl |
| tests/unit/sizing_search.test | search.tcl |
| tests/unit/sizing_sizes.test | every schematic against sizing/sizes.tcl |
| tests/post/sizing_repeat.test | the HLM4 final row of sizing/results.csv, repeated within 2 % |
| tests/unit/devmap.test | devmap_read.tcl without a simulator, and the kit's bins of one finger |
| tests/post/devmap_repeat.test | one point of sizing/devices.md (the 0.42 um nfet at L 0.18), repeated by a plain deck within 2 % at gmin 1e-17 and 1e-19 |
| tests/unit/vmin.test | vmin.tcl without a simulator |
| tests/post/vmin.test | vmin.tcl at one supply: a cell that recovers, one that holds, an output that never settles |
| tests/post/vmin_repeat.test | vmin.tcl's DC and recovery figures of sulk_xxn2_1 (tt), repeated by a plain deck within one step |
| tests/unit/step5.test | step5.tcl's rule, front, bin test, parsers and the fold into sizes.tcl |
| tests/post/step5_repeat.test | sulk_inv_st_1's step-5 leakage at tt 100 C, repeated by a plain deck within 2 % at gmin 1e-17 and 1e-19 |
| tests/post/ngpipe.test | ngpipe.tcl: an answer, a question ngspice asks, the line bound, a session that ends |

The repeat shares no measuring code with the driver. It writes a plain deck with every W written
out, its own .meas lines (50 % to 50 % delays by TRIG/TARG from the input that moved, the supply
charge by INTEG), tmax 10 ps at ngspice's default tolerances, and its own parser. It reads only
the walk's vector list from measure.tcl. PDP is the worst SUM or COUT delay times the mean
supply power over the 56 vectors after the first edge (VPWR and VPB, input charge excluded).

Two other modes of the driver write under build/sizing_dev/ and are never a study:
- `tclsh sizing/size.tcl hlm4 -quick`: a smoke run (r 0.9 .. 1.5, scales 1.0 and 1.2), about 100 s.
- `tclsh sizing/size.tcl hlm4 -accuracy`: the base widths under the study's transient and under
  tmax 10 ps, in one session (about 80 s).

## Step 5

Step 5 sizes the five central cells for leakage and the lowest supply. Each device is simulated
as its two drawn fingers (nf 2), so the models bin it as the layout draws it. The roles are
pass, stack, feedback and inverters in sulk_xxn2_1 (the core); the NAND and inverters in
sulk_ha_1; the main and feedback devices in sulk_inv_st_1; module2 (NAND/NOR), the SUM and
COUT transmission gates (m3, m4) and the inverters in sulk_fa_hlm4_1; the SUM transmission
gates (m2), the carry module (m3) and the inverters in sulk_fa_hyb_1. The half adder and the
adders take the core's lengths and the row's finger widths from sulk_xxn2_1's entry in
sizes.tcl. Every other role starts at the study's length, 0.15 um, and the study's finger
widths, 0.42 and 0.59 um, so a rerun starts where the first run did. A coordinate search tries
each role's lengths and then each row's finger width, and picks by the rule each report states
before its first run. The adders search fewer lengths (nfet 0.15, 0.16, 0.18, 0.20, 0.25, 0.35,
0.50; pfet 0.15, 0.16, 0.18, 0.20, 0.25 um) under a cap of 70 points.

```
make step5                                     # the five cells side by side, STEP5_JOBS searches each
tclsh sizing/size.tcl -step5 CELL -jobs 3      # one cell, three lowest-supply searches at a time
tclsh sizing/size.tcl -step5 CELL -report      # the report again from the run's state
```

`make step5-kit` (`tclsh sizing/size.tcl -step5-kit`) puts the kit's nearest cells, extracted by
`signoff extract`, on the same bench, so each cell's schematic figures beside the kit's CDL have
the kit's extracted figures beside them too; the merge adds that table to the report. The kit's
CDL copy keeps the CDL's sa, sb and sd (length-of-diffusion stress), which the cells' schematics
set to 0 and Magic's extraction does not write. Its 100 C leakage is therefore not like with
like, and the extracted table is the one to compare with at 100 C.

The lowest-supply searches of a coordinate's candidates, and of the further corners, run side
by side as workers (`tclsh sizing/step5.tcl -vmin ...`), each its own tclsh and ngspice on one
thread in its own folder; the figures do not depend on how many run at once.
`tclsh sizing/size.tcl -merge hlm4 hyb` folds the results into sizes.tcl and report.md, and
`tclsh sizing/apply_sizes.tcl` writes them into the schematics.

## Transient

The study runs `tran 10p 575n 0 1n` with `.option chgtol=1e-15 trtol=3` instead of tmax 10 ps,
about 2 s a step instead of 21 s. `make sizing SIZING_ADDERS=hlm4` took 6 min 46 s (207 simulated
steps, 406 s in size.tcl). A point the search meets twice is simulated once, and results.csv
lists it in each place. `tclsh sizing/size.tcl hlm4 -accuracy` (all widths 0.84) printed:

| transient | s (step) | worst delay (ps) | power (uW) | PDP (fJ) | m1 | m2 | m3 | m4 | ci | xo/xn 10-90 (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| study: `tran 10p 575n 0 1n`, `.option chgtol=1e-15 trtol=3` | 1.645 | 1168.7 | 21.167 | 24.74 | 100.4 ps | 0.5746 | 0.3171 | 0.2641 | 0.4231 | 304.8 |
| `tran 10p 575n` (tmax 10 ps), `.option chgtol=1e-15 trtol=3` | 20.793 | 1171.6 | 21.124 | 24.75 | 100.0 ps | 0.5755 | 0.3164 | 0.2654 | 0.4187 | 303.3 |
| `tran 10p 575n` (tmax 10 ps), ngspice's default tolerances | 17.651 | 1171.6 | 21.124 | 24.75 | 100.0 ps | 0.5755 | 0.3164 | 0.2654 | 0.4187 | 303.3 |

PDP agrees within 0.1 %, delay and power within 0.3 %, and the module figures within 1 % of
tmax 10 ps.

## Session

One `ngspice -p` process runs a study: `source deck.cir`, then for each step the `alterparam`
lines, `destroy all`, `reset`, the tran, the meas lines and `echo @@done K@@`. The driver reads up
to that marker (at most 20000 lines). A question from ngspice (a line ending `y/n ?`, as after a
parameter the deck never defines) stops the session with an error, since ngspice would wait for
the answer. `destroy all` drops the old plots, without which the steps
slowed from 1 s to 3.5 s. A step repeated with the same widths is taken from a cache. After the
search the same process sources build/sizing/ADDER/final.cir (the final sizes and the kit's
fa_1, abstol 1e-16) for step 5.

## Lowest supply

`sizing/vmin.tcl` finds a cell's lowest supply as the architecture defines it (section 6, the
vmin bench): the largest of a DC figure, a transient walk figure and a recovery figure, each on
the 10 mV grid.

```
tclsh sizing/vmin.tcl sulk_xxn2_1                       # schematic CDL, tt, inputs at 0.1 and 0.9 VDD
tclsh sizing/vmin.tcl sulk_xxn2_1 -corner ss -rails     # ss, inputs at 0 and VDD
tclsh sizing/vmin.tcl sulk_xxn2_1 -netlist FILE         # any subcircuit with the cell's ports
tclsh sizing/vmin.tcl sulk_xxn2_1 -walk-runs 60         # more steps up before the bisection
tclsh sizing/vmin.tcl sulk_xxn2_1 -sweep                # then the recovery test at every step from 1.80 V down
```

The XOR core's walk fails far above its DC figure (0.19 against 0.60 V for sulk_xxn2_1's
schematic at tt), because every transition that flips X overturns the core's feedback, so the
walk search goes on by bisection after its five steps up. It prints `vmin_dc_v`, `vmin_tran_v`,
`vmin_rec_v` and `vmin_v` as `name = number` lines and a
`run:` line with the folder, the seconds and the run counts. A search that runs out prints no
figure for itself or anything after it and exits 1. The run folder is build/vmin/CELL_CORNER_1090
(or `_rails`, and `_NETLIST` for a given netlist) unless `-run DIR` names one; it holds the deck,
the cell and load netlists, session.log (everything ngspice printed), runs.txt (one line a
simulation) and result.txt.

The bench is built from cells/CELL/cell.tcl (ports, inputs, functions) and the netlist. VPWR and
VPB take the searched supply, VGND and VNB ground. Each output drives the input of one kit
sky130_fd_sc_hd__inv_1, taken from the kit's CDL with its M lines turned into instances of the
model library's subcircuits. Corners are tt at 25 C and ss at 100 C. Every sample must lie within
10 % of VDD of its rail.

| search | runs | bound |
|---|---|---|
| DC | operating point of every vector, bisection between 1.80 V (must pass) and 0 V | 12 runs |
| walk | every ordered transition at 10 us a vector, 1 ns ramps, each output sampled 10 ns before the next edge; from the DC figure, down while it passes or up until it passes, then a bisection up to 1.80 V | 5 steps (`-walk-runs`), then 10 more runs |
| recovery | for every vector, inputs static, each bistable node started at its wrong rail, outputs sampled at 10 us; from the walk figure, up 10 mV until every vector recovers | 180 steps, never above 1.80 V |

The bistable nodes are a table in vmin.tcl: xo and xn for the cells with the XOR core, Y for
sulk_inv_st_1. They are started by `.ic` without `uic`, so ngspice holds them at the wrong rails
for the initial operating point and lets go at t = 0. If that operating point fails, ngspice falls
back to a transient operating point that ignores `.ic`, so every transient also measures these
nodes at t = 0 and stops with an error when they are more than 1 % of VDD off.

One `ngspice -p` session runs a whole search. Parameters (`vdd`, input levels, start values)
change by `alterparam` and `reset`. The first operating point is followed by checks of ngspice's
option listing (gmin equal to tech/spice_options.spice, the corner's temperature) and of
`num_threads`. An answer with an error line, a failed measure, a missing or repeated value or a
value that is not a plain number stops the search with an error. The DC search assumes one step
from failing to passing. A DC run at a supply also depends on which state ngspice's operating
point lands in when the cell is bistable there.

| proc | returns |
|---|---|
| `vmin::bench_of CELL NETLIST CORNER RAILS PDK` | the bench dict (NETLIST `{}` is the schematic) |
| `vmin::bench INFO TEXT LOAD CORNER RAILS` | the same from cell.tcl's dict, the netlist text and `vmin::kit_subckt`'s load |
| `vmin::deck BENCH FILES` | the deck text |
| `vmin::open_bench BENCH DIR PDK OPTIONS`, `vmin::close_bench` | start and stop the session in DIR |
| `vmin::dc_at`, `vmin::walk_at`, `vmin::rec_at BENCH MV` | 1 if the cell passes at MV millivolts |
| `vmin::recover_at BENCH MV VECTOR` | `{pass 0/1 worst FRACTION at NAME}` of one recovery run |
| `vmin::dc_search`, `vmin::walk_search`, `vmin::rec_search` | `{value MV runs/steps N status TEXT}`, value `{}` when out |
| `vmin::search BENCH DIR PDK OPTIONS` | the four figures in V (`{}` when out), the three searches, status, seconds |
| `vmin::largest A B C` | the largest of three numbers |
| `vmin::values TEXT NAMES`, `vmin::verdict RUN TEXT MV` | the parsed answer, and its verdict |
