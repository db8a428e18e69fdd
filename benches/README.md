# Benches

The decks here are the ngspice benches that `signoff run signoff/sulk.toml` simulates on the
extracted cells, at both corners and at each load of the specification rows. Each is a plain deck:
signoff adds the models, the temperature, `vdd`, `cload` and the cells.

The function decks and pdp_compare are written by `tclsh benches/function.tcl`, which also
prints each bench's `may_fail` list for signoff/sulk.toml. Rerun it after a change to a cell's
ports or function (cells/CELL/cell.tcl) and copy the lists it prints; tests/post/function_repeat.test
fails while a deck or a list is stale.

## Function benches

Each input is driven by its own source and the outputs carry `{cload}` each. The inputs walk every
ordered transition between the cell's vectors once, from vector 0 back to it, one vector every
10 ns with 100 ps linear ramps. A full adder's vector is 4A + 2B + CIN and its walk is the sizing
study's (sizing/measure.tcl); the half adder's vector is 2A + B. Each output is sampled 0.5 ns
before the next edge by FIND ... AT, and a sample more than a tenth of the supply away from its
expected rail counts as wrong.

| figure | meaning |
|---|---|
| errors | wrong samples over the walk |
| delay_ps | worst 50 %-50 % delay, from the input that moved to each output that toggles |
| power_uw | mean power from the supply source (VPWR and VPB) from the first edge to the end |
| power_in_uw | mean power delivered by the input sources over the same span |
| power_all_uw | power_uw plus power_in_uw |
| pdp_fj | delay_ps times power_uw |

The delays are TRIG/TARG measures, which fail when an output never crosses, so they, delay_ps
and pdp_fj are listed in `may_fail`. delay_ps adds the sum of every delay at zero weight because
ngspice's `max()` returns 1 when its first argument is a failed measure and its second is not.
errors never depends on a delay, so a stuck output fails its row by wrong samples, not by a void
run.

| bench | cell | rows |
|---|---|---|
| function_ha_1 | sulk_ha_1 | ha_1_function, ha_1_pdp, ha_1_function_100f, ha_1_delay_100f, ha_1_power_100f |
| function_fa_hlm4_1 | sulk_fa_hlm4_1 | fa_hlm4_1_function, fa_hlm4_1_pdp, fa_hlm4_1_function_100f |
| function_fa_hyb_1 | sulk_fa_hyb_1 | fa_hyb_1_function, fa_hyb_1_pdp, fa_hyb_1_function_100f |

## pdp_compare

Both full adders are placed in one deck at `{cload}`, each with its own supply and input sources
on the same walk. The figures of each carry the prefix hlm4_ or hyb_, and hlm4_over_hyb is
hlm4_pdp_fj over hyb_pdp_fj (row hlm4_vs_hyb_pdp).

## Faults

tests/faults/ha_1_xnor_cut.patch cuts the XNOR net of sulk_ha_1's layout. Its [[fault]] entry
expects row ha_1_function_100f to fail.
