# Layout

Every cell is drawn by its Magic Tcl script, `cells/CELL/CELL.tcl`, on the row template
`tech/template.tcl`. The XOR/XNOR core that `sulk_xxn2_1` and `sulk_ha_1` share is drawn once,
by `tech/xor_core.tcl`. Finger widths and lengths come from `sizing/sizes.tcl` through
`sizing/sizes_of.tcl`, and the width and length limits from `sizing/limits.tcl`.

## Row template

The frame matches the kit's hd cells: 2.72 um high, a whole number of 0.46 um unithd sites,
met1 rails 0.48 um wide with li1 and an mcon every site beneath them, nwell from y 1.305 um,
and full-width nsdm, psdm, hvtp and npc bands written as mask hints. The power pins carry the
rails as the kit's LEF does: met1 only, `SHAPE ABUTMENT`, with the rails' li1 in `OBS`
(Magic's `lef write -toplayer`).

Devices sit in two rows, nfets rising from y 0.27 um and pfets hanging from y 2.485 um, every
device in two equal fingers. Contact columns are numbered from x 0.28 um, and gates sit midway
between them. Each gate has its own length in each row, from 0.15 to 0.50 um, and the contacted
pitch at a gate is max(0.46, L + 0.28) um for the longer of its two devices. The layout scripts
take one finger width a row and one length a role (pass, stack, feedback, inverter) from
`sizing/sizes.tcl` (`row_of` in `sizing/sizes_of.tcl`). Above L 0.18 um the columns drift off the 0.46 um track grid, and a pin
then reaches a track point by an li1 tab (`tpl::reach`). Where two diffusion islands meet, the
contacts are 0.56 um apart.

| procedure | draws |
|---|---|
| `tpl::begin` | frame, wells, rails; the length and the diffusion breaks set the columns |
| `tpl::col`, `tpl::gate` | x of a contact column, and of the gate right of it |
| `tpl::strip` | a diffusion strip of contacts and gates from a column |
| `tpl::pcon` | a poly contact with its poly and li1 pads (npc of its own outside the band) |
| `tpl::jumper` | mcons with met1 landings joined by met1 0.14 um wide |
| `tpl::reach` | an li1 tab from a column to a track point |
| `tpl::pin`, `tpl::power_pins` | port labels |
| `tpl::finish` | saves the cell and writes the mask hints |

## Wiring rules

Signal pins are li1 only. Each pin's li1 covers at least two points of the track grid
(x = 0.23 + 0.46k, y = 0.17 + 0.34k) with no met1 of the cell within spacing above them, and
its label sits on one of those points. A pin's net never touches met1, so its LEF port is li1
alone.

Inner wiring is li1, with poly carrying the gate nets across li1. Met1 is used only for inner
nets where li1 cannot cross. In the Schmitt inverter these are nx and px, which link contacts on
either side of a column that must run to the far rail. In the XOR core, the pass devices hold xn
in their nfet row and xo in their pfet row, while the series stack and the feedback pair hold
them the other way round. The two nets therefore link their contacts by met1 over the rows
(y 0.495 and 2.225 um) and change rows in the gap after the pass devices, on wires along the
tracks at y 0.85 and 1.53 um. The half adder's nd also uses one of these jumpers.

## Sites and met1 track blockage

Blockage is the share of the cell width over which an inner met1 track (y 0.51 to 2.21 um) lies
closer than the met1 spacing to the cell's own met1. The figures below come from
`tclsh checks/pin_access.tcl cells/CELL/CELL.lef CELL` on the LEF views of commit 9f80dd2 (before)
and commit b6fafc8 (after). Each after figure is printed again by `tests/post/pin_access.test` in
every `make test`, beside the kit's nearest cells.

| cell | sites before | sites after | kit's nearest (sites) | blockage before, y 0.51 .. 2.21 (%) | blockage after (%) |
|---|---|---|---|---|---|
| sulk_inv_st_1 | 10 | 10 | inv_1 (3) | 72, 92, 92, 0, 0, 72 | 72, 0, 0, 0, 0, 72 |
| sulk_xxn2_1 | 18 | 18 | xor2_1 + xnor2_1 (7 + 7) | 93, 32, 83, 93, 93, 76 | 84, 55, 14, 37, 12, 69 |
| sulk_ha_1 | 24 | 25 | ha_1 (10) | 75, 52, 81, 92, 92, 85 | 63, 40, 10, 27, 9, 49 |

At the step-5 sizes (commit 2884c54's `sizing/sizes.tcl`: nfet fingers 0.48 um, lengths 0.16 to
0.22 um), the same command gives sulk_inv_st_1 10 sites and 72, 0, 0, 0, 0, 74 %, sulk_xxn2_1 19
sites and 84, 53, 13, 35, 11, 66 %, and sulk_ha_1 25 sites and 64, 40, 10, 27, 9, 50 %.

The kit's cells block no inner track. Before the redraw, sulk_xxn2_1's X and X_N had no access
point in either row orientation (OpenROAD DRT-0073). After it, every signal pin of the three
cells has one in both. The half adder grew by one site: its NAND and COUT inverter sit beside the
core's input side as two islands of their own, where A reaches the NAND's gates by poly and B by
li1, and the cell has four diffusion gaps.

## The full adders

Both adders are drawn at the step-5 sizes around the core of `tech/xor_core.tcl` with its F island
cut to the feedback pair (`core::draw P0 WN WP 3`), and every other device left of the core.
Each transmission-gate pair whose nfet and pfet take different gates (cb below, CIN above) has
split gates, so each of its columns holds one net in both rows.

| cell | sites | width (um) | kit's fa_1 | blockage, y 0.51 .. 2.21 (%) |
|---|---|---|---|---|
| sulk_fa_hlm4_1 | 49 | 22.54 | 16 sites, 7.36 um | 63, 61, 34, 62, 67, 95 |
| sulk_fa_hyb_1 | 44 | 20.24 | 16 sites, 7.36 um | 79, 85, 48, 20, 43, 62 |

Figures from `tclsh checks/pin_access.tcl cells/CELL/CELL.lef CELL` on the LEF views of the
commit that adds the cells, printed again by `tests/post/pin_access.test`. Every signal pin has an
access point in R0 and MX. The same test prints fa_1's own blockage as 0, 58, 77, 64, 0 and 0 %.

- sulk_fa_hlm4_1, left to right: the SUM and COUT inverters on one diffusion; MN32/MP32 and
  MN42/MP42; a pad column; the CIN inverter; a pad column; MN41/MP41 and MN31/MP31; the NOR's B
  half, the NAND, the NOR's A half; the core. A and B reach every gate on poly runs (all B gates of
  module2 on one bar, every A gate on the core's A bar), CIN is one poly net through its inverter,
  and nr, nd, p2, n2, xn, xo, c0 and s0 run on met1 along the tracks.
- sulk_fa_hyb_1, left to right: the COUT inverter; the SUM and CIN inverters on one diffusion; the
  CIN half of the carry module; MN6/MP6; MN7/MP7; the A half of the carry module; the core. A
  reaches MN8/MP8 on the core's A bar. xn and xo arrive on met1 and drop to poly bars that feed
  the transmission gates and the carry module; in a wider gap xo steps down on poly and xn up on
  li1, so one pair of bars serves the gates that take them in the other rows. c0, s0 and cb run
  on met1.

Each adder is three times fa_1's width: every device is two fingers at the row widths of step 5
(fa_1 draws one finger a device, most of them narrower), and the pass-logic modules need gaps for
their pads and split gates. Pin access by OpenROAD is thin: most pins have one access point, and
CIN of sulk_fa_hyb_1 one valid via of 52 candidates.

## Length

At commit b6fafc8, with sulk_inv_st_1's six lines of `sizing/sizes.tcl` set to L 0.20 um, the
schematic resized by `tclsh sizing/apply_sizes.tcl sizing/sizes.tcl sulk_inv_st_1` and
`make cdl-views`, and the layout and LEF rebuilt, `signoff run signoff/sulk.toml --only
drc,lvs,lef,abutment,pex,original -v` passed every item of the cell: drc (no violation), abutment
(57 side-by-side junctions in 12 rows), lvs (6 devices and 6 ports match, every device at
l=0.2), pex (5.915 fF of wiring), lef and original. The pin-access check gave A and Y one access
point each in R0 and MX. The cell kept its 10 sites. It was then drawn back at the committed
sizes.

At commit 388c376, with a length a role in `sizing/sizes.tcl` (in sulk_xxn2_1 and sulk_ha_1 the
pass nfets at 0.50, the feedback nfet at 0.18 and pfet at 0.25, the stack and inverter devices
between 0.18 and 0.35 um; in sulk_inv_st_1 the nfet feedback device at 0.50, the pfet one at 0.25
and the main nfets at 0.18 um), the schematics resized and the three cells rebuilt, the same
signoff command passed every item of the three cells (lvs: 6, 14 and 18 devices match), and
every pin had an access point in both orientations. The cells took 11, 22 and 29 sites.

`tests/post/template_length.test` redraws sulk_inv_st_1 at L 0.20 and 0.50 um and sulk_xxn2_1
with a length a role in every `make test`, runs Magic's full DRC and the pin-access check, and
holds that L 0.51 and 0.145 um are refused.
