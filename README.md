# subthreshold_adder_cells

Add-on arithmetic standard cells for SKY130's `sky130_fd_sc_hd`, for sensor nodes that sleep
most of the time: hybrid full adders (HLM4 and the adders it was compared with), an XOR/XNOR, a
half adder and Schmitt cells, aimed at lower sleep leakage and a lower lowest supply than the
kit's own cells. The cells sit on the kit's unithd site (2.72 um rows) and abut the kit's cells,
so an OpenROAD flow places them beside the kit.

| cell | function | state |
|---|---|---|
| `sulk_inv_st_1` | Schmitt inverter | drawn, 10 sites, sized by step 5 |
| `sulk_xxn2_1` | XOR and XNOR | drawn, 19 sites, sized by step 5 |
| `sulk_ha_1` | half adder | drawn, 25 sites, sized by step 5 |
| `sulk_fa_hlm4_1` | HLM4 full adder | drawn, 49 sites, sized by the study and step 5 |
| `sulk_fa_hyb_1` | Hybrid full adder | drawn, 44 sites, sized by the study and step 5 |

Every signal pin of the drawn cells is li1 that OpenROAD's pin access reaches in both row
orientations; the Layout document gives the template, the wiring rules and each cell's met1
track blockage beside the kit's. The function benches (`benches/`) run the two full adders and
the half adder on their extracted netlists at both corners and every load from 0 to 200 fF, and
three planted cuts of inner nets per cell kind (`tests/faults/`) must fail them. Every other part
of the plan is listed, a row each, in `signoff/pending`.

Figures come from two kinds of netlist, and each comparison names its kind. The sign-off runs
its checks and benches on netlists that Magic extracts from the layouts. The sizing study runs
on schematic netlists, which carry no wiring capacitance, and places them beside the kit's fa_1
as extracted by `signoff extract`, so each of its comparisons with the kit so far sets a
schematic netlist against an extracted one.

## Commands

    make          build every view under build/ and run the sign-off
    make test     unit tests, then build and sign-off, then post tests; ends with "N passed, N failed"

`make views` copies built views to their committed paths after a change (never run by
`make test` or CI). `make sizing` runs the sizing study (about 7 minutes on 2 cores, not part of
`make test`), and `make sizing-views` copies its report, sizes and results to `sizing/`.

## Sign-off

The project's sign-off is the machine's `signoff` command (`signoff help`), run as
`signoff run signoff/sulk.toml`. Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list (`signoff/pending`). `make test` accepts
OPEN while the library is being drawn and prints the list.

## Tools

All on PATH: `signoff`, Magic 8.3, Netgen, xschem, ngspice, OpenROAD, tclsh 8.6 with tcltest
and GNU make. The sky130A kit must be under `$PDK_ROOT`, and OpenROAD-flow-scripts under
`$FLOW_HOME` (the pin-access check reads its sky130hd platform); both must be set. `.ci/run`
installs the Debian packages among these and then runs `make test`.

## Tree

    cells/CELL/      CELL.sch, CELL.sym (xschem); CELL.cdl (netlisted); CELL.tcl (Magic Tcl
                     that draws the layout); CELL.mag; CELL.lef; CELL.v; cell.tcl (function,
                     pins, nearest kit cell)
    tech/            template.tcl (the hd row template and drawing procedures), xor_core.tcl
                     (the XOR/XNOR core), xschemrc, spice_options.spice, the Magic scripts that
                     write LEF and GDS
    checks/          the project's own checks (device rules, pin grid, LEF ports, pin access)
    benches/         the function and pdp_compare decks that signoff runs, and their generator
    signoff/         sulk.toml, sulk.limits.toml (locked copy), pending
    sizing/          the sizing study (size.tcl over one ngspice session; report.md, sizes.tcl,
                     results.csv), limits.tcl (width and length limits), sizes_of.tcl (sizes for
                     the layout scripts) and the first P/N step search (sizing/first_step)
    probes/          one-off simulations that answer review cases (probes/review2)
    tests/           unit/, post/, cases/ (test inputs the project writes; files taken from
                     elsewhere go in fixtures/), misses.txt, the runner
    doc/             design_review.rst (the review table), layout.md, benchmarks.md
