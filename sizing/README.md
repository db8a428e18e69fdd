# Sizing driver

`sizing/size.tcl` sizes one full adder in a single `ngspice -p` session, following the
architecture, section 8. The bench is the adder's schematic netlist (build/cdl/CELL.cdl, widths as
parameters, no wiring capacitance) at tt, 1.80 V, 25 C, with 100 fF on SUM and COUT, driven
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

| test | holds |
|---|---|
| tests/unit/sizing_measure.test | measure.tcl |
| tests/unit/sizing_search.test | search.tcl |
| tests/unit/sizing_sizes.test | every schematic against sizing/sizes.tcl |
| tests/post/sizing_repeat.test | the HLM4 final row of sizing/results.csv, repeated within 2 % |

The repeat shares no measuring code with the driver. It writes a plain deck with every W written
out, its own .meas lines (50 % to 50 % delays by TRIG/TARG from the input that moved, the supply
charge by INTEG), tmax 10 ps at ngspice's default tolerances, and its own parser. It reads only
the walk's vector list from measure.tcl. PDP is the worst SUM or COUT delay times the mean
supply power over the 56 vectors after the first edge (VPWR and VPB, input charge excluded).

Two other modes of the driver write under build/sizing_dev/ and are never a study:
- `tclsh sizing/size.tcl hlm4 -quick`: a smoke run (r 0.9 .. 1.5, scales 1.0 and 1.2), about 100 s.
- `tclsh sizing/size.tcl hlm4 -accuracy`: the base widths under the study's transient and under
  tmax 10 ps, in one session (about 80 s).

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
to that marker (at most 20000 lines). `destroy all` drops the old plots, without which the steps
slowed from 1 s to 3.5 s. A step repeated with the same widths is taken from a cache. After the
search the same process sources build/sizing/ADDER/final.cir (the final sizes and the kit's
fa_1, abstol 1e-16) for step 5.
