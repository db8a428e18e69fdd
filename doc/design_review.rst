Design review
=============

The library is checked against two reviews of its plan. The design review of the architecture
found DR-1 to DR-22 and noted two smaller items. A second review of the plan raised the cases
R2-1 to R2-3. Each row below gives the case, what answers it in this tree and the test or run
that shows it. An open case names its rows in ``signoff/pending`` and the issue that takes it.

Severity uses the design review's own letters: O for ordinary operation, L for limits, errors
and mode changes, B for the budgets. The second review gave no letters, so its cases carry the
letter of the same scale that fits them.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-1, tcltest exits 0 on a failure and post tests ran before the build
     - O, L
     - ``make test`` runs three stages in order (unit, build and ``signoff run``, post).
       ``tests/run.tcl`` counts results from tcltest's own lines, fails a file that crashes or
       prints no summary, and exits non-zero. ``tests/summary.tcl`` prints the closing
       ``N passed, N failed`` and fails on a missing stage. A post test with nothing to read
       in build/ fails.
     - ``tests/unit/runner.test`` (pass, fail, listed miss, listed miss that passes, skip,
       crash, no summary, empty folder, missing or garbled misses file). A clone with one
       test's expected result made wrong: ``make test`` exited 2 with ``95 passed, 1 failed``.
   * - DR-2, committed views compared with themselves
     - O
     - Generators write only under build/ and ``make views`` copies. ``signoff/sulk.toml``
       lists [[rebuilt]] for .mag, CDL, LEF and Verilog, and Magic's timestamp is fixed at 0.
       Liberty joins [[rebuilt]] with the characteriser (``plan:liberty``).
     - The rebuilt check of ``signoff run signoff/sulk.toml``; ``tests/post/maskhints.test``
       for the timestamp.
   * - DR-3, the HLM4 over Hybrid PDP ratio had no producer
     - O
     - The pdp_compare bench simulates both extracted adders in one deck at 100 fF and prints
       hlm4_over_hyb: 0.805 at tt and 0.830 at ss, so the paper's 0.7 (a stretch row) is
       missed; the Sizing study prints it beside the schematic figures (0.949 at the study's
       sizes, 0.804 at step 5's).
     - ``signoff run signoff/sulk.toml`` (spec rows and ``build/signoff/sulk/spec/``); Sizing
       study, "PDP at 100 fF: HLM4 over Hybrid".
   * - DR-4, ORFS would remove or swap the library's cells
     - O
     - Open: a dont_touch hook, ``DONT_BUFFER_PORTS = 1`` and a post test of each cell's
       instance count. ``plan:block:csa4`` (the architecture, section 13, step 8).
     - None yet.
   * - DR-5, leakage on ngspice's gmin floor, at two floors
     - O, L
     - One floor for every simulation: [spice] options in ``signoff/sulk.toml`` and
       ``tech/spice_options.spice``, read by the first step search and the sizing study
       (``sizing/size.tcl`` checks the value in ngspice's own option listing). The value is
       1e-17 (see DR-19). The repeat at a lower floor comes with the leakage bench
       (``plan:bench:leakage``).
     - The option listing check in every sizing run; ``tests/unit/spice_floor.test`` holds
       the two places equal.
   * - DR-6, one stuck output voided every adder's figures
     - L
     - One bench a cell and kind (``benches/``, written by ``benches/function.tcl``), samples by
       FIND ... AT, every TRIG/TARG delay named in ``may_fail``. signoff honours no pattern in
       ``may_fail``, so the lists are written out in full and a post test holds them equal to
       the generator's. ngspice's ``max()`` returns 1 where one argument failed, so delay_ps
       adds every delay at zero weight and fails with any of them.
     - ``signoff run signoff/sulk.toml``: every function row of sulk_fa_hlm4_1, sulk_fa_hyb_1
       and sulk_ha_1 met at 0 to 200 fF and both corners; ``tests/post/function_repeat.test``
       repeats the delay and power of sulk_ha_1 and sulk_fa_hlm4_1 at 100 fF, tt, with its own
       deck and waveform reader (delays within 0.6 % and 0.1 %, powers within 0.1 %), and holds
       signoff's PDP equal to its delay times its power.
   * - DR-7, a DC-only lowest supply passes a Schmitt cell that no longer switches
     - L
     - Open: the vmin bench adds a transient walk. ``plan:bench:vmin``.
     - None yet.
   * - DR-8, a full CI run on 2 cores broke its budget
     - B
     - The budget is in core-minutes and measured under ``taskset -c 0,1`` with the commit
       named.
     - Benchmarks: ``make test`` on a clean clone at 99831b9 took 37.6 s wall and 47.9 s CPU.
   * - DR-9, every adder fault re-ran ten function runs
     - B
     - The project's function rows at 100 fF alone (``*_function_100f`` in
       ``signoff/sulk.toml``) are the faults' targets: each of the four faults runs one row at
       two corners.
     - ``signoff run signoff/sulk.toml``: faults 4 of 4 caught, 16 s.
   * - DR-10, the characteriser could not meet its budget
     - B
     - Open: one ngspice session a job, a 10 ps step checked against 1 ps at one point.
       ``plan:char``.
     - None yet.
   * - DR-11, the transient vmin search walked the whole grid
     - B
     - Open: the walk starts at the DC result and takes 2 to 5 transients. ``plan:bench:vmin``.
     - None yet.
   * - DR-12, two planned steps did not fit three hours
     - B
     - One issue a remaining cell (the architecture, section 13, steps 10 to 14).
     - No test: it orders the work.
   * - Noted, at P/N 1.0 a minimum nfet gives a pfet under its floor
     - O
     - The study's step tables list the nfet and pfet W that each step drew. With the
       project's 0.84 um nfet the pfet floor binds only below r = 1.0, where the nfet grows to
       0.84 / r.
     - Sizing study, step 1 (``tclsh sizing/size.tcl hlm4`` and ``hyb``, commit 96961ef).
   * - Noted, nfets of 0.72 um or more are folded
     - O
     - Every device is drawn as two fingers. The finger rule is given once, in
       ``checks/device_rules.tcl``.
     - ``tests/post/extracted.test`` holds signoff's extracted netlists to the device rules.
   * - DR-13, a cell clean in every drawn check could not be routed
     - L
     - The three cells redrawn with li1 pins and li1 inner wiring; met1 only on inner nets
       where li1 cannot cross (Layout, wiring rules). ``checks/pin_access.tcl`` runs OpenROAD's pin
       access on each cell's LEF in an R0 and an MX row and prints the met1 track blockage. Met1
       still blocks 37 to 84% of the outer and middle tracks of sulk_xxn2_1 and 27 to 63% of
       sulk_ha_1's (``plan:layout:met1_blockage``).
     - ``tests/unit/pin_access.test`` (the pre-redraw sulk_xxn2_1 LEF fails on X and X_N in both
       orientations; the kit's xor2_1 passes); ``tests/post/pin_access.test`` on every drawn
       cell. Figures in Layout, sites and met1 track blockage.
   * - DR-14, the shared XOR core holds a wrong output at low supply
     - L
     - ``sizing/vmin.tcl`` finds the lowest supply as the largest of DC, the walk and the recovery
       test. Step 5 sized the core with it, a length a role: sulk_xxn2_1's recovery-tested
       lowest supply went from 0.97 to 0.54 V at tt and from 1.05 to 0.39 V at ss (each device
       as its two fingers), against 0.48 and 0.46 V for xor2_1 and xnor2_1 at tt from the kit's
       CDL. On the redrawn cell's extracted netlist it is 0.57 V at tt and 0.44 V at ss, and
       every vector recovers at every 10 mV step from 1.80 V down to it. The adders, sized
       around the same core, recover at every step down to 0.59 and 0.43 V (HLM4, tt and ss)
       and 0.58 and 0.43 V (Hybrid) on their step-5 schematics, against 0.51 and 0.49 V from
       fa_1's CDL; on their extracted layouts down to 0.62 and 0.49 V (HLM4) and 0.61 and 0.48
       V (Hybrid), against fa_1's extracted 0.55 and 0.49 V. Every figure here is nominal,
       without mismatch and with the inputs driven by ideal sources at 0.1 and 0.9 VDD. Under
       the kit's mismatch models, with a kit buf_1 driving each input, some samples of each
       cell fail at its extracted figure at one corner or both. Open: the bench and the stated
       values (``plan:bench:vmin``), the rest of ``plan:sizing:recovery``.
     - ``tests/unit/vmin.test``, ``tests/post/vmin.test`` (a core that holds fails),
       ``tests/post/vmin_repeat.test``; Sizing study, step 5; ``tclsh
       sizing/vmin.tcl sulk_xxn2_1 -netlist build/signoff/sulk/netlists/sulk_xxn2_1.spice
       -corner tt -sweep`` (and ``-corner ss``) after commit 2884c54.
   * - DR-15, sleep leakage is above the kit's, most at 100 C
     - O
     - Step 5 searched L a role and bin-interior finger widths, the inputs' power counted. At
       tt 100 C the step-5 schematics leak 30.2 pA (sulk_xxn2_1), 44.5 pA (sulk_ha_1), 19.4 pA
       (sulk_inv_st_1), 87.6 pA (sulk_fa_hlm4_1) and 63.2 pA (sulk_fa_hyb_1). The kit's cells
       extracted leak 47.0 pA (xor2_1 + xnor2_1), 29.4 pA (ha_1), 9.29 pA (inv_1) and 33.1 pA
       (fa_1). Only sulk_xxn2_1 leaks less than its kit pair. sulk_ha_1 and sulk_inv_st_1 leak
       more than ha_1 and inv_1, and the adders 1.9 (Hybrid) and 2.6 (HLM4) times as much as
       fa_1. At 25 C the five leak 2.0, 2.0, 3.2, 3.4 and 2.6 times as much as their kit cells.
       The kit's figures from its CDL in the step-5 reports are not like with like at 100 C,
       because step 5's copy keeps the CDL's sa, sb and sd (Sizing driver, Step 5). They lie
       2.3 to 2.8 times above the extracted ones at 100 C (fa_1 77.2 against 33.1 pA) and
       within 2 % at 25 C, while the drain areas move them by 7 to 19 %. The cells' own
       extracted figures come with their benches. Open at 25 C for every cell and at 100 C for
       all but sulk_xxn2_1: ``plan:sizing:length_leakage_vmin``, ``plan:rows:beat_kit``,
       ``plan:bench:leakage_inputs``.
     - Sizing study, step 5 (the five parts and the kit's cells extracted);
       ``tests/post/step5_repeat.test`` repeats sulk_inv_st_1's figure within 2 % at gmin
       1e-17 and 1e-19.
   * - DR-16, ``make`` built only the CDL
     - O
     - ``.DEFAULT_GOAL := all`` in the Makefile, because the included ``mk/cdl.mk`` names the
       first target.
     - ``tests/unit/make_goal.test`` reads the default goal from ``make -p -q`` and holds that
       ``make -n`` and ``make -n all`` reach ``signoff run signoff/sulk.toml``.
   * - DR-17, the sizing study's second simulation shared the driver's measuring code
     - O
     - ``tests/post/sizing_repeat.test`` writes its own deck, .meas lines (TRIG/TARG from the
       input that moved, INTEG of the supply current), transient (tmax 10 ps at ngspice's
       default tolerances), parser and figures. It takes from the study only the walk's vector
       list, the HLM4 final row of ``sizing/results.csv`` and the committed netlist.
     - ``tclsh tests/post/sizing_repeat.test``: PDP 18.935 fJ against the row's 18.97 fJ
       (-0.18 %), worst delay 879.6 ps against 879.0 ps, power 21.527 uW against 21.578 uW.
       The deck's PDP equals its printed delay times its printed power within 1e-9.
   * - DR-18, step 5's rule could never be met and its fallback was undefined
     - L
     - Each step-5 report states the order before its first run, records the P/N ratio and the
       XOR/XNOR criterion at the chosen point and lists the front. No point of sulk_inv_st_1
       meets inv_1's PDP and delay, so its rule ran over every point (``plan:sizing:rule``).
     - ``tests/unit/step5.test`` (the rule, the front, the bin test).
   * - DR-19, the gmin floor failed the leakage test once lengths grew
     - L
     - One floor of 1e-17 in ``signoff/sulk.toml`` and ``tech/spice_options.spice``; the
       sizing study and the first P/N step search rerun at it (commit 7907cd2) moved the
       adders' mean leakage by under 0.5 % and no pick. The repeat of the lowest leakage state
       at 1e-19 comes with the leakage bench (``plan:bench:leakage``).
     - ``tests/unit/spice_floor.test``; Sizing study and First P/N step search at commit
       7907cd2.
   * - DR-20, lengths above 0.18 um did not fit the 0.46 um column grid
     - L
     - The template's contacted pitch is max(0.46, L + 0.28) um and pins reach their track
       points by li1 tabs (``tpl::reach``).
     - sulk_inv_st_1 at L 0.20 through signoff's drawn checks and the pin-access check at commit
       b6fafc8 (Layout, length); ``tests/post/template_length.test`` redraws it at L 0.20 and
       0.50 in every ``make test``.
   * - DR-21, the plan let CI run 120 minutes where 60 are allowed
     - B
     - CI ends within 60 minutes. Each issue that adds benches times one run of each new kind
       and projects the whole ``make test``. At 5752011 ``make test`` on 2 cores took 6 min 41
       s (8.0 core-minutes); the projection with every planned bench comes to about 142
       core-minutes against 120, most of the overrun in the full adders' vmin benches. Open:
       ``plan:ci:vmin_budget``.
     - Benchmarks, Projection of ``make test``.
   * - DR-22, inputs the project writes were filed as fixtures
     - O
     - The project's own test inputs are in ``tests/cases/``; ``tests/fixtures/`` is for files
       taken from elsewhere.
     - ``tests/unit/device_rules.test``, ``lef_ports.test``, ``pin_grid.test`` and
       ``runner.test`` read ``tests/cases/``.
   * - R2-1, nothing requires lower leakage or a lower supply than the kit
     - O
     - Held and open. Mean leakage at tt 25 C, ours as schematic netlists against the kit's
       extracted cells: sulk_inv_st_1 1.67 pA against inv_1 0.81 pA, sulk_xxn2_1 4.29 pA
       against xor2_1 + xnor2_1 3.37 pA, sulk_ha_1 5.47 pA against ha_1 4.84 pA; sulk_ha_1's DC
       lowest supply 0.18 V against ha_1's 0.14 V. The adders' schematics 9.84 pA (HLM4) and
       7.53 pA (Hybrid) against the extracted fa_1's 4.85 pA (9.81, 7.51 and 4.83 pA at gmin
       1e-17, Sizing study at commit 7907cd2). ``plan:rows:beat_kit`` and
       ``plan:sizing:length_leakage_vmin``.
     - Second review probes, case 1 (``tclsh probes/review2/review2.tcl all``); Sizing study,
       step 5 (commit 96961ef).
   * - R2-2, input-pin leakage and charge are not counted
     - O
     - Held, small for leakage. Inputs held high add 6 % to sulk_xxn2_1's mean leakage and 5 %
       to sulk_ha_1's. With B low, one rising edge of A into the schematic sulk_xxn2_1 (the
       review's sizes) draws 28.5 fC against 19.9 fC for the extracted kit pair. Open: the
       leakage and function benches sum the power of VPWR, VPB and every input source, with
       the supply-only figure beside it. ``plan:bench:leakage_inputs``.
     - Second review probes, cases 2 and 3 (``tclsh probes/review2/review2.tcl all``).
   * - R2-3, unbuffered pass-logic outputs load the input driver
     - O
     - Fixed by restoring inverters in sulk_xxn2_1 (X = !xnor, X_N = !xor) and on sulk_ha_1's
       SUM. 50 fF on X changes the driving inverter's charge by 0.01 fC, where an unbuffered
       copy adds 89 fC. A is still a pass-device terminal. With B low, the schematic cell at
       the review's sizes drew 1.4x the charge of the extracted kit pair on a rising A, and the
       committed cell has no ratio until the characteriser measures the pin
       (``plan:char:input_load``). The routed path check is open
       (``plan:block:path_check``).
     - Second review probes, case 3 (``tclsh probes/review2/review2.tcl all`` and
       ``loadref``).
   * - Found while redrawing: a layout script that stopped with a Tcl error left the old
       ``build/mag`` view in place, and ``make`` passed
     - O
     - Each Magic rule removes its target first and fails when Magic's log holds an error.
     - ``tests/unit/make_rules.test`` (fails with the rule as it was).
   * - Found in sizing step 5: the schematic netlists draw each device as one finger of its
       total W, so ngspice bins it by the total (nfet 0.84, pfet 1.18 um) while the drawn
       fingers (0.42, 0.59 um) fall in other model bins
     - L
     - Open. At tt, inputs at 0.1 and 0.9 VDD, the recovery-tested lowest supply is 0.60 V on
       the schematics of sulk_xxn2_1 and sulk_ha_1 and 0.98 V on their extracted netlists
       (sulk_xxn2_1 1.11 V at ss, extracted); sulk_inv_st_1 0.54 V against 0.50 V. The walk and
       the recovery test decide every one of these, the DC points lie at 0.08 to 0.19 V. Step 5
       simulates each device as its two fingers. A schematic written with W a finger and m = 2
       passes signoff's LVS (tried on sulk_inv_st_1). ``plan:sizing:finger_bins``.
     - ``tclsh sizing/vmin.tcl CELL -corner tt`` on each schematic, and with ``-netlist`` on
       signoff's extracted netlists, at commit db19fbc.
   * - Found in the adders' step 5: a deck naming a parameter it never defines made ngspice
       ask "Run Spice anyway? y/n ?" in the pipe session, which then waited for ever
     - M
     - A line ending ``y/n ?`` stops ``ngpipe::run`` with an error that quotes the question.
       The missing parameter was step 5's third input (``vcin``), now one per input.
     - ``tests/post/ngpipe.test`` (case ``ngpipe-asks``, which hangs with the reader as it
       was).
   * - Found in the adders' step 5: step 5 started each cell from its committed schematic, so
       a rerun after the sizes were applied started from the chosen point and searched another
       path
     - L
     - Every role not taken from the core starts at the study's length and finger widths
       (0.15 um; 0.42 and 0.59 um), the starts of the first runs. The core comes from
       sulk_xxn2_1's entry in ``sizing/sizes.tcl``, and the merge refuses a part made with
       another core.
     - ``tests/unit/step5.test`` (cases ``step5-start``, ``step5-start-bad``,
       ``step5-fold-adder``); sulk_inv_st_1's rerun at this change repeated its first run's
       start point (the report's p001).
   * - Found while drawing the adders: the pin rule (two track points of a pin's li1 clear of
       the cell's met1 by a 0.14 um wire's spacing) passes where a via's 0.23 um landing would
       sit closer; OpenROAD found one valid via of 52 candidates for CIN of sulk_fa_hyb_1
     - L
     - Open: every pin is reached in R0 and MX, but by one access point each. A rule measured
       with the via landing, and a routed block of the adders, would show how thin it is.
       ``plan:layout:met1_blockage``, ``plan:block:csa4``.
     - ``tclsh checks/pin_access.tcl cells/sulk_fa_hyb_1/sulk_fa_hyb_1.lef sulk_fa_hyb_1``.
   * - Found while drawing the adders: Magic prints "Mask-hint property number of values is not
       divisible by four. Truncated." when it loads a built cell (sulk_ha_1 and both adders),
       and reads the npc hint back changed, though every MASKHINTS line holds a multiple of four
       values
     - L
     - Open, not traced. The drawn checks run on the saved files and pass.
     - Loading ``build/mag/sulk_ha_1.mag`` in Magic 8.3.629.
   * - Found in the documents: the 100 C leakage ranking used the kit's CDL, whose sa, sb and sd
       raise its leakage
     - O
     - Ranked against the kit's extracted cells (DR-15).
     - Sizing study, the kit's cells extracted.
