# Benchmarks

The budget (the architecture, section 11, and the design review, DR-8): a whole `make test` on a clean clone in
at most 120 core-minutes (60 minutes on 2 cores); the characteriser at most 60 core-minutes.

| date | commit | what | command | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| 2026-12-20 | 6596a8b | `make test`, clean clone beside the project, 2 cores: the three cells at the step-5 sizes with the pin-access checks, the template lengths, the lowest-supply, device-map and step-5 repeats | `git clone -q . ../bench && cd ../bench && /usr/bin/time taskset -c 0,1 env HOME=$(mktemp -d) make test` | 3 min 29 s | 3.7 min (206.2 + 14.8); it ended `429 passed, 0 failed` |
| 2026-12-20 | 5752011 | `make test`, clean clone beside the project, 2 cores: as at ac54463, plus the full adder's function repeat | `git clone -q main bench-clone && cd bench-clone && HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 make test` | 6 min 41 s (400.8 s) | 8.0 min (453.6 + 26.9 s); it ended `479 passed, 0 failed` |
| 2026-12-20 | ac54463 | `make test`, clean clone beside the project, 2 cores: five cells drawn, the function benches of both adders and the half adder at 5 loads and 2 corners, pdp_compare, four faults | `git clone -q main bench-clone && cd bench-clone && HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 make test` | 5 min 38 s (337.9 s) | 7.1 min (400.9 + 26.0 s); it ended `474 passed, 0 failed` |
| 2026-12-20 | ac54463 | one extracted function run of sulk_fa_hlm4_1 at 100 fF, with its extraction, one core | `taskset -c 4 signoff sim signoff/sulk.toml function_fa_hlm4_1 --corner CORNER --at cload=100f` | 7.2 s (tt_025C_1v80), 6.0 s (ss_100C_1v60) | 6.9 s, 5.8 s |
| 2026-12-20 | ac54463 | the lowest-supply search with its recovery sweep on each extracted adder, four side by side on 8 cores | `tclsh sizing/vmin.tcl CELL -netlist NETLIST -corner tt\|ss -sweep` | search 315 s (HLM4 tt), 315 s (HLM4 ss), 277 s (Hybrid tt), 306 s (Hybrid ss), as each run printed; the sweeps after them about 10 minutes each | one ngspice thread each |
| 2026-12-20 | 6f48912 (dirty: the step-5 changes of the commit that adds this row) | sizing step 5 of the five central cells side by side, the adders with three lowest-supply searches at a time; then the kit's cells extracted | `tclsh sizing/size.tcl -step5 CELL` (adders `-jobs 3`), `tclsh sizing/size.tcl -step5-kit -jobs 2` | sulk_xxn2_1 2752 s (81 points), sulk_inv_st_1 667 s (41), sulk_ha_1 1592 s (36), sulk_fa_hlm4_1 5525 s (56), sulk_fa_hyb_1 3923 s (42); kit cells 9 min 11 s | one ngspice thread a session; at most 10 at once on 8 cores |
| 2026-12-20 | 2884c54 (runs at 358a649 and 302c450, dirty) | sizing step 5 of the three small cells, sulk_ha_1 after sulk_xxn2_1 | `make step5` | 62 min 39 s (sulk_xxn2_1 2397 s, 81 points; sulk_inv_st_1 644 s, 41 points; sulk_ha_1 1361 s, 36 points) | one ngspice thread a cell |
| 2026-12-19 | 99831b9 | `make test`, clean clone, 2 cores: as below, plus the two adders' schematics and the sizing study's tests and one-point repeat | `git clone -q . /tmp/bench && cd /tmp/bench && /usr/bin/time taskset -c 0,1 env HOME=$(mktemp -d) make test` | 37.6 s | 47.9 s (44.1 + 3.8) |
| 2026-12-19 | b37ef6c | `make test`, clean clone, 2 cores: three cells drawn, no benches, no characteriser, no block | `git clone -q . /tmp/bench && cd /tmp/bench && /usr/bin/time taskset -c 0,1 env HOME=$(mktemp -d) make test` | 27.4 s | 42.6 s (39.2 + 3.4) |
| 2026-12-19 | 96961ef | the sizing study, both adders side by side, 8 cores free (the Sizing study names this commit) | `rm -rf build/sizing && time make -j2 sizing` | 7 min 33 s (HLM4 453 s, 207 runs; Hybrid 335 s, 172 runs) | 13.4 min (12.5 + 0.9) |
| 2026-12-19 | 3ff2848 (run on the tree just before that commit; the tables of the First P/N step search) | first P/N step search, one cell at a time, 21 steps each | `tclsh sizing/first_step/first_step.tcl CELL` | 18.1 s (inv_st), 33.4 s (xxn2), 39.1 s (ha): the ngspice run times the driver printed | one ngspice thread each |

## Projection of `make test` (design review DR-21)

At 5752011 a whole `make test` costs 8.0 core-minutes (7.1 at ac54463, before the full adder's
repeat in tests/post/function_repeat.test), of which signoff's spec check (the function
benches and pdp_compare) took 26 s and its faults 8 s on 8 cores. The plan's later parts, costed
from the runs above:

| part | runs | cost each | core-minutes |
|---|---|---|---|
| today's `make test` | - | - | 8.0 |
| function benches of the three other full adders, 5 loads x 2 corners | 30 | 7 s (extracted function run) | 3.5 |
| their faults (sulk_fa_hlm4_2's two cuts and one a cell for the others) | 8 | 7 s | 1 |
| vmin benches of the five full adders, 2 corners | 10 | 300 s (an extracted adder's search) | 50 |
| vmin benches of the five other cells, 2 corners | 10 | 30 s (the small cells' step-5 searches) | 5 |
| leakage and Schmitt benches | 26 | 10 s, a guess from the step-5 sessions | 4.5 |
| the characteriser | - | its budget (DR-10) | 60 |
| the routed block and its STA | 1 | a guess, not yet run | 10 |
| total | | | about 142 |

The budget is 120 core-minutes. The vmin benches of the full adders are the overrun. Five of
each search's thirteen walks are the steps up from the DC figure (0.17 to 0.21 V for
sulk_fa_hlm4_1 extracted at tt, its runs.txt), and they fail far below the walk's own figure
(0.62 V), as the walks of every XOR-core cell do (sizing/README.md, Lowest supply); a bench that
starts its walk from the cell's stated lowest supply would save most of that time. Listed in
`signoff/pending` as `plan:ci:vmin_budget`.

The study is not part of `make test`. CI runs its unit tests and the one-point repeat, tests/post/sizing_repeat.test, which took about 8 s in the runs above and 25 s since its deck moved to tmax 10 ps (one run of the file alone, `tclsh tests/post/sizing_repeat.test`). The latest `make test` figure is 8.0 core-minutes of the 120. Step 5 is not part of `make test`; CI runs its unit tests and its one-point leakage repeat.
