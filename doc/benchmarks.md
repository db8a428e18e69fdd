# Benchmarks

The budget (the architecture, section 11, and the design review, DR-8): a whole `make test` on a clean clone in
at most 120 core-minutes (60 minutes on 2 cores); the characteriser at most 60 core-minutes.

| date | commit | what | command | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| 2026-12-20 | 6596a8b | `make test`, clean clone beside the project, 2 cores: the three cells at the step-5 sizes with the pin-access checks, the template lengths, the lowest-supply, device-map and step-5 repeats | `git clone -q . ../bench && cd ../bench && /usr/bin/time taskset -c 0,1 env HOME=$(mktemp -d) make test` | 3 min 29 s | 3.7 min (206.2 + 14.8); it ended `429 passed, 0 failed` |
| 2026-12-20 | 6f48912 (dirty: the step-5 changes of the commit that adds this row) | sizing step 5 of the five central cells side by side, the adders with three lowest-supply searches at a time; then the kit's cells extracted | `tclsh sizing/size.tcl -step5 CELL` (adders `-jobs 3`), `tclsh sizing/size.tcl -step5-kit -jobs 2` | sulk_xxn2_1 2752 s (81 points), sulk_inv_st_1 667 s (41), sulk_ha_1 1592 s (36), sulk_fa_hlm4_1 5525 s (56), sulk_fa_hyb_1 3923 s (42); kit cells 9 min 11 s | one ngspice thread a session; at most 10 at once on 8 cores |
| 2026-12-20 | 2884c54 (runs at 358a649 and 302c450, dirty) | sizing step 5 of the three small cells, sulk_ha_1 after sulk_xxn2_1 | `make step5` | 62 min 39 s (sulk_xxn2_1 2397 s, 81 points; sulk_inv_st_1 644 s, 41 points; sulk_ha_1 1361 s, 36 points) | one ngspice thread a cell |
| 2026-12-19 | 99831b9 | `make test`, clean clone, 2 cores: as below, plus the two adders' schematics and the sizing study's tests and one-point repeat | `git clone -q . /tmp/bench && cd /tmp/bench && /usr/bin/time taskset -c 0,1 env HOME=$(mktemp -d) make test` | 37.6 s | 47.9 s (44.1 + 3.8) |
| 2026-12-19 | b37ef6c | `make test`, clean clone, 2 cores: three cells drawn, no benches, no characteriser, no block | `git clone -q . /tmp/bench && cd /tmp/bench && /usr/bin/time taskset -c 0,1 env HOME=$(mktemp -d) make test` | 27.4 s | 42.6 s (39.2 + 3.4) |
| 2026-12-19 | 96961ef | the sizing study, both adders side by side, 8 cores free (the Sizing study names this commit) | `rm -rf build/sizing && time make -j2 sizing` | 7 min 33 s (HLM4 453 s, 207 runs; Hybrid 335 s, 172 runs) | 13.4 min (12.5 + 0.9) |
| 2026-12-19 | 3ff2848 (run on the tree just before that commit; the tables of the First P/N step search) | first P/N step search, one cell at a time, 21 steps each | `tclsh sizing/first_step/first_step.tcl CELL` | 18.1 s (inv_st), 33.4 s (xxn2), 39.1 s (ha): the ngspice run times the driver printed | one ngspice thread each |

The study is not part of `make test`. CI runs its unit tests and the one-point repeat, tests/post/sizing_repeat.test, which took about 8 s in the runs above and 25 s since its deck moved to tmax 10 ps (one run of the file alone, `tclsh tests/post/sizing_repeat.test`). The latest `make test` figure is 3.7 core-minutes of the 120. Step 5 is not part of `make test`; CI runs its unit tests and its one-point leakage repeat.
