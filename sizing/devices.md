# Device map

One finger (nf = 1) of each core device over the finger widths the template draws and L from 0.15 to 0.50 um: sky130_fd_pr__nfet_01v8 (pull-downs) and sky130_fd_pr__pfet_01v8_hvt (pull-ups). The drain is the schematics' (0.29 um of diffusion beyond the gate, AD = 0.29 W and PD = 2 (W + 0.29)), and the source takes the same. Off-current is the drain current at Vgs = 0 with |Vds| at the supply, source and body at their rail; on-current has |Vgs| = |Vds| = supply, and the low-supply drive |Vgs| = |Vds| = 0.3 V. Models come from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, the library the sizing study and signoff load, sections tt and ss; each corner runs in one `ngspice -p` session (one thread, gmin 1e-17 from tech/spice_options.spice, checked in ngspice's option listing), biases set by alterparam and reset, temperature by `option temp`. Currents are per finger in pA unless a table says otherwise. Fingers 2 nm either side of every shared bin bound are simulated too (the bin edge table). The sessions took tt 10 s, ss 8 s, ref 29 s on ngspice 45.

## Model bins

Each device is a subcircuit around one BSIM4 instance whose model is binned: the cards nshort_model.N and phighvt_model.N in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, each with its lmin, lmax, wmin and wmax. ngspice counts a size within 1 nm of a bound as inside, so a finger on a bound two bins share is held by both and ngspice takes one of them. Which one can depend on the rest of the deck, because in hsa mode ngspice drops the bins no instance needs while it expands subcircuits. In this map ngspice took the bin that starts at the bound in all 42 cases of a grid finger on a shared bound, L and W counted apart. The driver reads every finger's bin from ngspice (`show`) and fails if the model files do not hold the finger in that bin. The cards the map touches:

| card | L (um) | W (um) | agidl (card) |
|---|---|---|---|
| nshort_model.37 | 0.5 to 1 | 0.55 to 1 | 0 |
| nshort_model.38 | 0.25 to 0.5 | 0.55 to 1 | 0 |
| nshort_model.39 | 0.18 to 0.25 | 0.55 to 1 | 0 |
| nshort_model.40 | 0.15 to 0.18 | 0.55 to 1 | 0 |
| nshort_model.45 | 0.5 to 1 | 0.42 to 0.55 | 0 |
| nshort_model.46 | 0.25 to 0.5 | 0.42 to 0.55 | 0 |
| nshort_model.47 | 0.18 to 0.25 | 0.42 to 0.55 | 0 |
| nshort_model.48 | 0.15 to 0.18 | 0.42 to 0.55 | 0 |
| phighvt_model.37 | 0.5 to 1 | 0.55 to 1 | -2.524716707422489e-11 |
| phighvt_model.38 | 0.25 to 0.5 | 0.55 to 1 | 6.504729004788944e-10 |
| phighvt_model.39 | 0.18 to 0.25 | 0.55 to 1 | -2.645202096184106e-9 |
| phighvt_model.40 | 0.15 to 0.18 | 0.55 to 1 | -1.166706454647709e-8 |
| phighvt_model.45 | 0.5 to 1 | 0.42 to 0.55 | 2.735422469009476e-9 |
| phighvt_model.46 | 0.25 to 0.5 | 0.42 to 0.55 | 3.387373715009486e-9 |
| phighvt_model.47 | 0.18 to 0.25 | 0.42 to 0.55 | -1.857256459303387e-9 |
| phighvt_model.48 | 0.15 to 0.18 | 0.42 to 0.55 | 1.120381351327833e-8 |

### sky130_fd_pr__nfet_01v8: bin of each finger

The bin ngspice took; the other bins that hold a finger on a shared bound in parentheses.

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 48 | 48 | 40 (48) | 40 | 40 |
| 0.18 | 47 (48) | 47 (48) | 39 (40, 47, 48) | 39 (40) | 39 (40) |
| 0.20 | 47 | 47 | 39 (47) | 39 | 39 |
| 0.25 | 46 (47) | 46 (47) | 38 (39, 46, 47) | 38 (39) | 38 (39) |
| 0.35 | 46 | 46 | 38 (46) | 38 | 38 |
| 0.50 | 45 (46) | 45 (46) | 37 (38, 45, 46) | 37 (38) | 37 (38) |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt: bin of each finger

The bin ngspice took; the other bins that hold a finger on a shared bound in parentheses.

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 48 | 48 | 40 (48) | 40 | 40 |
| 0.18 | 47 (48) | 47 (48) | 39 (40, 47, 48) | 39 (40) | 39 (40) |
| 0.20 | 47 | 47 | 39 (47) | 39 | 39 |
| 0.25 | 46 (47) | 46 (47) | 38 (39, 46, 47) | 38 (39) | 38 (39) |
| 0.35 | 46 | 46 | 38 (46) | 38 | 38 |
| 0.50 | 45 (46) | 45 (46) | 37 (38, 45, 46) | 37 (38) | 37 (38) |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

## Off-current

### sky130_fd_pr__nfet_01v8, tt 25 C, |Vds| 1.80 V, Vgs 0, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 0.0307 | 0.0593 | 0.0748 | 0.0951 | 0.114 |
| 0.18 | 0.00334 | 0.0577 | 0.24 | 0.141 | 0.0875 |
| 0.20 | 0.0211 | 0.118 | 0.295 | 0.166 | 0.103 |
| 0.25 | 0.214 | 0.246 | 0.269 | 0.155 | 0.103 |
| 0.35 | 0.166 | 0.139 | 0.128 | 0.116 | 0.108 |
| 0.50 | 0.0962 | 0.0665 | 0.056 | 0.0618 | 0.0676 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 25 C, |Vds| 1.80 V, Vgs 0, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 2.25 | 1.74 | 1.42 | 1.43 | 1.43 |
| 0.18 | 1.8 | 1.56 | 1.41 | 1.32 | 1.29 |
| 0.20 | 1.8 | 1.56 | 1.41 | 1.18 | 1.13 |
| 0.25 | 1.8 | 1.56 | 1.41 | 0.965 | 0.882 |
| 0.35 | 1.14 | 1.07 | 1.03 | 0.842 | 0.802 |
| 0.50 | 0.615 | 0.689 | 0.736 | 0.694 | 0.684 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, tt 100 C, |Vds| 1.80 V, Vgs 0, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 4.09 | 6.26 | 7.34 | 8.65 | 9.83 |
| 0.18 | 1.46 | 5.61 | 14.9 | 10.8 | 8.2 |
| 0.20 | 3.02 | 8.74 | 16.8 | 11.6 | 8.7 |
| 0.25 | 12.9 | 14.2 | 15.2 | 10.4 | 8.06 |
| 0.35 | 9.97 | 8.86 | 8.47 | 8.07 | 7.84 |
| 0.50 | 6.32 | 5.1 | 4.68 | 5.07 | 5.46 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 100 C, |Vds| 1.80 V, Vgs 0, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 4.94 | 6.36 | 7.3 | 7.77 | 7.87 |
| 0.18 | 3.48 | 3.55 | 3.55 | 3.42 | 3.39 |
| 0.20 | 3.22 | 3.14 | 3.08 | 2.86 | 2.82 |
| 0.25 | 3.02 | 2.88 | 2.79 | 2.37 | 2.3 |
| 0.35 | 2.28 | 2.3 | 2.31 | 2.16 | 2.13 |
| 0.50 | 1.74 | 1.9 | 2 | 2 | 2 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, ss 100 C, |Vds| 1.60 V, Vgs 0, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 1.12 | 1.83 | 4.09 | 4.16 | 4.19 |
| 0.18 | 1.08 | 1.88 | 8.72 | 6.2 | 4.81 |
| 0.20 | 1.48 | 2.92 | 10.2 | 6.8 | 5.14 |
| 0.25 | 5.2 | 5.88 | 9.29 | 6.54 | 5.22 |
| 0.35 | 5.39 | 4.86 | 4.66 | 4.6 | 4.62 |
| 0.50 | 4.36 | 3.56 | 2.94 | 3.21 | 3.48 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ss: libs.tech/combined/sky130.lib.spice section ss.

### sky130_fd_pr__pfet_01v8_hvt, ss 100 C, |Vds| 1.60 V, Vgs 0, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 1.77 | 1.87 | 1.97 | 2.03 | 2.04 |
| 0.18 | 1.66 | 1.71 | 1.8 | 1.78 | 1.77 |
| 0.20 | 1.64 | 1.68 | 1.81 | 1.73 | 1.72 |
| 0.25 | 1.6 | 1.63 | 1.84 | 1.68 | 1.66 |
| 0.35 | 1.55 | 1.48 | 1.59 | 1.56 | 1.56 |
| 0.50 | 439000.0 | 1.37 | 1.46 | 1.49 | 1.5 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ss: libs.tech/combined/sky130.lib.spice section ss.

### sky130_fd_pr__nfet_01v8, tt 25 C, |Vds| 1.80 V, Vgs 0, per um of width (pA/um)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 0.0732 | 0.119 | 0.136 | 0.158 | 0.175 |
| 0.18 | 0.00795 | 0.115 | 0.437 | 0.234 | 0.135 |
| 0.20 | 0.0503 | 0.236 | 0.537 | 0.276 | 0.158 |
| 0.25 | 0.51 | 0.492 | 0.49 | 0.258 | 0.158 |
| 0.35 | 0.396 | 0.277 | 0.233 | 0.193 | 0.166 |
| 0.50 | 0.229 | 0.133 | 0.102 | 0.103 | 0.104 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 25 C, |Vds| 1.80 V, Vgs 0, per um of width (pA/um)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 5.36 | 3.47 | 2.58 | 2.42 | 2.38 |
| 0.18 | 4.29 | 3.12 | 2.57 | 2.23 | 2.15 |
| 0.20 | 4.29 | 3.12 | 2.57 | 2 | 1.88 |
| 0.25 | 4.28 | 3.12 | 2.57 | 1.64 | 1.47 |
| 0.35 | 2.7 | 2.14 | 1.88 | 1.43 | 1.34 |
| 0.50 | 1.46 | 1.38 | 1.34 | 1.18 | 1.14 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, tt 100 C, |Vds| 1.80 V, Vgs 0, per um of width (pA/um)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 9.73 | 12.5 | 13.3 | 14.4 | 15.1 |
| 0.18 | 3.49 | 11.2 | 27.1 | 17.9 | 12.6 |
| 0.20 | 7.18 | 17.5 | 30.6 | 19.3 | 13.4 |
| 0.25 | 30.6 | 28.3 | 27.6 | 17.4 | 12.4 |
| 0.35 | 23.7 | 17.7 | 15.4 | 13.5 | 12.1 |
| 0.50 | 15 | 10.2 | 8.52 | 8.46 | 8.4 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 100 C, |Vds| 1.80 V, Vgs 0, per um of width (pA/um)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 11.8 | 12.7 | 13.3 | 13.2 | 13.1 |
| 0.18 | 8.28 | 7.09 | 6.45 | 5.79 | 5.65 |
| 0.20 | 7.66 | 6.28 | 5.6 | 4.85 | 4.69 |
| 0.25 | 7.19 | 5.75 | 5.06 | 4.02 | 3.83 |
| 0.35 | 5.42 | 4.59 | 4.2 | 3.66 | 3.55 |
| 0.50 | 4.14 | 3.79 | 3.63 | 3.39 | 3.33 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, ss 100 C, |Vds| 1.60 V, Vgs 0, per um of width (pA/um)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 2.66 | 3.67 | 7.43 | 6.94 | 6.45 |
| 0.18 | 2.57 | 3.75 | 15.9 | 10.3 | 7.4 |
| 0.20 | 3.53 | 5.84 | 18.5 | 11.3 | 7.91 |
| 0.25 | 12.4 | 11.8 | 16.9 | 10.9 | 8.03 |
| 0.35 | 12.8 | 9.72 | 8.47 | 7.67 | 7.1 |
| 0.50 | 10.4 | 7.13 | 5.34 | 5.35 | 5.36 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ss: libs.tech/combined/sky130.lib.spice section ss.

### sky130_fd_pr__pfet_01v8_hvt, ss 100 C, |Vds| 1.60 V, Vgs 0, per um of width (pA/um)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 4.21 | 3.74 | 3.58 | 3.44 | 3.4 |
| 0.18 | 3.95 | 3.42 | 3.27 | 3.01 | 2.95 |
| 0.20 | 3.92 | 3.36 | 3.29 | 2.93 | 2.86 |
| 0.25 | 3.82 | 3.26 | 3.35 | 2.85 | 2.76 |
| 0.35 | 3.68 | 2.95 | 2.89 | 2.65 | 2.6 |
| 0.50 | 1040000.0 | 2.73 | 2.65 | 2.52 | 2.49 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ss: libs.tech/combined/sky130.lib.spice section ss.

## Parts of the off-current

Channel is the model's drain current (subthreshold), GIDL its gate-induced drain leakage and junction the reverse current of the drain-body diode, all at the drain. The parts add to the drain current within 0.268 % at every finger (the impact-ionisation current is the rest). The nfet's sized agidl is zero at every finger, so the nfet has no GIDL.

### sky130_fd_pr__nfet_01v8, tt 25 C, |Vds| 1.80 V, Vgs 0: channel / GIDL / junction (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 0.0302 / 0 / 0.000521 | 0.0587 / 0 / 0.000581 | 0.0741 / 0 / 0.000619 | 0.0944 / 0 / 0.000657 | 0.113 / 0 / 0.000694 |
| 0.18 | 0.00281 / 0 / 0.000521 | 0.057 / 0 / 0.000581 | 0.239 / 0 / 0.000619 | 0.14 / 0 / 0.000657 | 0.0866 / 0 / 0.000694 |
| 0.20 | 0.0206 / 0 / 0.000521 | 0.117 / 0 / 0.000581 | 0.294 / 0 / 0.000619 | 0.165 / 0 / 0.000657 | 0.102 / 0 / 0.000694 |
| 0.25 | 0.214 / 0 / 0.000521 | 0.245 / 0 / 0.000581 | 0.268 / 0 / 0.000619 | 0.154 / 0 / 0.000657 | 0.102 / 0 / 0.000694 |
| 0.35 | 0.166 / 0 / 0.000521 | 0.138 / 0 / 0.000581 | 0.127 / 0 / 0.000619 | 0.115 / 0 / 0.000657 | 0.107 / 0 / 0.000694 |
| 0.50 | 0.0956 / 0 / 0.000521 | 0.0658 / 0 / 0.000581 | 0.0553 / 0 / 0.000619 | 0.0611 / 0 / 0.000657 | 0.0668 / 0 / 0.000694 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 25 C, |Vds| 1.80 V, Vgs 0: channel / GIDL / junction (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 0.00236 / 2.25 / 0.000453 | 0.00448 / 1.73 / 0.000488 | 0.00556 / 1.41 / 0.00051 | 0.00583 / 1.42 / 0.000527 | 0.00587 / 1.42 / 0.000531 |
| 0.18 | 0.000777 / 1.8 / 0.000453 | 0.000748 / 1.56 / 0.000488 | 0.000692 / 1.41 / 0.00051 | 0.000643 / 1.31 / 0.000527 | 0.000635 / 1.29 / 0.000531 |
| 0.20 | 0.000365 / 1.8 / 0.000453 | 0.000306 / 1.56 / 0.000488 | 0.000267 / 1.41 / 0.00051 | 0.000258 / 1.18 / 0.000527 | 0.000256 / 1.13 / 0.000531 |
| 0.25 | 0.000107 / 1.8 / 0.000453 | 7.15e-5 / 1.56 / 0.000488 | 5.73e-5 / 1.41 / 0.00051 | 5.73e-5 / 0.965 / 0.000527 | 5.72e-5 / 0.881 / 0.000531 |
| 0.35 | 3.67e-5 / 1.13 / 0.000453 | 2.1e-5 / 1.07 / 0.000488 | 1.7e-5 / 1.03 / 0.00051 | 1.36e-5 / 0.842 / 0.000527 | 1.3e-5 / 0.802 / 0.000531 |
| 0.50 | 2.02e-5 / 0.615 / 0.000453 | 9.59e-6 / 0.689 / 0.000488 | 7.86e-6 / 0.735 / 0.00051 | 5.56e-6 / 0.694 / 0.000527 | 5.14e-6 / 0.683 / 0.000531 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, tt 100 C, |Vds| 1.80 V, Vgs 0: channel / GIDL / junction (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 3.06 / 0 / 1.02 | 5.11 / 0 / 1.15 | 6.11 / 0 / 1.22 | 7.35 / 0 / 1.3 | 8.45 / 0 / 1.38 |
| 0.18 | 0.44 / 0 / 1.02 | 4.46 / 0 / 1.15 | 13.6 / 0 / 1.22 | 9.44 / 0 / 1.3 | 6.81 / 0 / 1.38 |
| 0.20 | 1.99 / 0 / 1.02 | 7.58 / 0 / 1.15 | 15.6 / 0 / 1.22 | 10.3 / 0 / 1.3 | 7.31 / 0 / 1.38 |
| 0.25 | 11.8 / 0 / 1.02 | 13 / 0 / 1.15 | 13.9 / 0 / 1.22 | 9.12 / 0 / 1.3 | 6.67 / 0 / 1.38 |
| 0.35 | 8.94 / 0 / 1.02 | 7.71 / 0 / 1.15 | 7.24 / 0 / 1.22 | 6.76 / 0 / 1.3 | 6.46 / 0 / 1.38 |
| 0.50 | 5.29 / 0 / 1.02 | 3.96 / 0 / 1.15 | 3.46 / 0 / 1.22 | 3.77 / 0 / 1.3 | 4.08 / 0 / 1.38 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 100 C, |Vds| 1.80 V, Vgs 0: channel / GIDL / junction (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 1.58 / 2.25 / 1.11 | 3.43 / 1.73 / 1.2 | 4.63 / 1.41 / 1.25 | 5.06 / 1.42 / 1.3 | 5.14 / 1.42 / 1.31 |
| 0.18 | 0.57 / 1.8 / 1.11 | 0.789 / 1.56 / 1.2 | 0.883 / 1.41 / 1.25 | 0.803 / 1.31 / 1.3 | 0.789 / 1.29 / 1.31 |
| 0.20 | 0.31 / 1.8 / 1.11 | 0.385 / 1.56 / 1.2 | 0.411 / 1.41 / 1.25 | 0.384 / 1.18 / 1.3 | 0.378 / 1.13 / 1.31 |
| 0.25 | 0.114 / 1.8 / 1.11 | 0.119 / 1.56 / 1.2 | 0.118 / 1.41 / 1.25 | 0.111 / 0.965 / 1.3 | 0.11 / 0.881 / 1.31 |
| 0.35 | 0.0343 / 1.13 / 1.11 | 0.0269 / 1.07 / 1.2 | 0.0251 / 1.03 / 1.25 | 0.0213 / 0.842 / 1.3 | 0.0205 / 0.802 / 1.31 |
| 0.50 | 0.0159 / 0.615 / 1.11 | 0.00938 / 0.689 / 1.2 | 0.00826 / 0.735 / 1.25 | 0.0068 / 0.694 / 1.3 | 0.00652 / 0.683 / 1.31 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, ss 100 C, |Vds| 1.60 V, Vgs 0: channel / GIDL / junction (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 0.095 / 0 / 1.02 | 0.687 / 0 / 1.15 | 2.86 / 0 / 1.22 | 2.86 / 0 / 1.3 | 2.82 / 0 / 1.38 |
| 0.18 | 0.0548 / 0 / 1.02 | 0.73 / 0 / 1.15 | 7.49 / 0 / 1.22 | 4.9 / 0 / 1.3 | 3.43 / 0 / 1.38 |
| 0.20 | 0.458 / 0 / 1.02 | 1.77 / 0 / 1.15 | 8.94 / 0 / 1.22 | 5.5 / 0 / 1.3 | 3.77 / 0 / 1.38 |
| 0.25 | 4.18 / 0 / 1.02 | 4.73 / 0 / 1.15 | 8.07 / 0 / 1.22 | 5.24 / 0 / 1.3 | 3.84 / 0 / 1.38 |
| 0.35 | 4.36 / 0 / 1.02 | 3.71 / 0 / 1.15 | 3.44 / 0 / 1.22 | 3.3 / 0 / 1.3 | 3.24 / 0 / 1.38 |
| 0.50 | 3.34 / 0 / 1.02 | 2.42 / 0 / 1.15 | 1.71 / 0 / 1.22 | 1.91 / 0 / 1.3 | 2.11 / 0 / 1.38 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ss: libs.tech/combined/sky130.lib.spice section ss.

### sky130_fd_pr__pfet_01v8_hvt, ss 100 C, |Vds| 1.60 V, Vgs 0: channel / GIDL / junction (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 0.068 / 0.594 / 1.11 | 0.195 / 0.478 / 1.2 | 0.352 / 0.365 / 1.25 | 0.376 / 0.354 / 1.3 | 0.381 / 0.351 / 1.31 |
| 0.18 | 0.0487 / 0.5 / 1.11 | 0.0858 / 0.429 / 1.2 | 0.127 / 0.42 / 1.25 | 0.119 / 0.359 / 1.3 | 0.118 / 0.346 / 1.31 |
| 0.20 | 0.0363 / 0.5 / 1.11 | 0.055 / 0.429 / 1.2 | 0.07 / 0.485 / 1.25 | 0.0689 / 0.364 / 1.3 | 0.0685 / 0.341 / 1.31 |
| 0.25 | 0.0223 / 0.471 / 1.11 | 0.0256 / 0.407 / 1.2 | 0.0286 / 0.56 / 1.25 | 0.0274 / 0.357 / 1.3 | 0.027 / 0.321 / 1.31 |
| 0.35 | 0.152 / 0.287 / 1.11 | 0.00946 / 0.269 / 1.2 | 0.0101 / 0.324 / 1.25 | 0.0084 / 0.257 / 1.3 | 0.00806 / 0.243 / 1.31 |
| 0.50 | 439000.0 / 0.147 / 1.11 | 0.00436 / 0.165 / 1.2 | 0.00443 / 0.199 / 1.25 | 0.00332 / 0.187 / 1.3 | 0.00316 / 0.185 / 1.31 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ss: libs.tech/combined/sky130.lib.spice section ss.

### sky130_fd_pr__pfet_01v8_hvt: sized agidl (1e-9)

agidl with its L, W and L W terms at the finger's leff and weff (the card's binunit); BSIM4 gives no GIDL where it or the sized bgidl is not positive.

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 3.66 | 2.37 | 1.76 | 1.64 | 1.62 |
| 0.18 | 2.93 | 2.13 | 1.76 | 1.52 | 1.47 |
| 0.20 | 2.93 | 2.13 | 1.76 | 1.52 | 1.46 |
| 0.25 | 2.93 | 2.13 | 1.76 | 1.5 | 1.45 |
| 0.35 | 1.85 | 1.46 | 1.28 | 1.11 | 1.07 |
| 0.50 | 1 | 0.941 | 0.913 | 0.803 | 0.778 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

## Drive

### sky130_fd_pr__nfet_01v8, tt 25 C, |Vgs| = |Vds| = 1.80 V, on-current per finger (uA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 185 | 221 | 242 | 269 | 296 |
| 0.18 | 165 | 205 | 234 | 254 | 273 |
| 0.20 | 165 | 202 | 227 | 244 | 261 |
| 0.25 | 159 | 187 | 204 | 217 | 230 |
| 0.35 | 126 | 147 | 161 | 174 | 188 |
| 0.50 | 91.8 | 109 | 119 | 131 | 142 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 25 C, |Vgs| = |Vds| = 1.80 V, on-current per finger (uA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 55.4 | 66 | 72.1 | 78 | 79.5 |
| 0.18 | 52.3 | 57.8 | 60.2 | 65.7 | 67.1 |
| 0.20 | 47.7 | 52.3 | 54.4 | 59 | 60.2 |
| 0.25 | 39.5 | 42.7 | 44.2 | 47.1 | 47.8 |
| 0.35 | 27.3 | 30.6 | 32.8 | 34.6 | 35.1 |
| 0.50 | 18.8 | 21.5 | 23.5 | 24.8 | 25.1 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8, tt 25 C, |Vgs| = |Vds| = 0.30 V, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 19.7 | 32.2 | 37.5 | 46.4 | 54.4 |
| 0.18 | 12.3 | 56.8 | 106 | 88.9 | 75.3 |
| 0.20 | 45.1 | 104 | 149 | 120 | 99.6 |
| 0.25 | 185 | 197 | 202 | 160 | 132 |
| 0.35 | 178 | 176 | 177 | 170 | 166 |
| 0.50 | 122 | 119 | 118 | 125 | 133 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt, tt 25 C, |Vgs| = |Vds| = 0.30 V, per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 5.28 | 8.63 | 10.1 | 9.88 | 9.8 |
| 0.18 | 2.47 | 2.06 | 1.79 | 1.9 | 1.92 |
| 0.20 | 1.33 | 0.959 | 0.789 | 0.807 | 0.81 |
| 0.25 | 0.46 | 0.266 | 0.201 | 0.191 | 0.189 |
| 0.35 | 0.0921 | 0.0602 | 0.0494 | 0.0422 | 0.0408 |
| 0.50 | 0.0329 | 0.0238 | 0.021 | 0.0172 | 0.0164 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt.

## Bin edges

Each row takes the two fingers 2 nm either side of a shared bound, one in each bin, carries each to the bound along its own bin's trend (the log slope to the next grid point out) and gives the ratio there, so a model that is continuous at the bound shows about 0 %. Fingers that two bins hold on the other axis as well (W 0.55 um at L 0.18, 0.25 and 0.50 um) are left out. Off is Vgs = 0 with |Vds| at the corner's supply, on |Vgs| = |Vds| = 1.80 V, 0.3 V the low-supply drive.

| device | bound | at | bins | off, tt 25 C | off, tt 100 C | off, ss 100 C | on, tt 25 C | 0.3 V, tt 25 C |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | L 0.18 | W 0.42 | 48 / 47 | +6% | +2% | +4% | +0% | +4% |
| sky130_fd_pr__nfet_01v8 | L 0.25 | W 0.42 | 47 / 46 | -3% | -1% | -25% | -0% | -2% |
| sky130_fd_pr__nfet_01v8 | L 0.50 | W 0.42 | 46 / 45 | +1% | +1% | +2% | +0% | +1% |
| sky130_fd_pr__nfet_01v8 | L 0.18 | W 0.50 | 48 / 47 | +0% | -0% | +35% | +0% | +0% |
| sky130_fd_pr__nfet_01v8 | L 0.25 | W 0.50 | 47 / 46 | -1% | -1% | -14% | -0% | -1% |
| sky130_fd_pr__nfet_01v8 | L 0.50 | W 0.50 | 46 / 45 | +1% | +1% | +2% | +0% | +1% |
| sky130_fd_pr__nfet_01v8 | W 0.55 | L 0.15 | 48 / 40 | -0% | -0% | +47% | +0% | -0% |
| sky130_fd_pr__nfet_01v8 | W 0.55 | L 0.20 | 47 / 39 | -0% | -0% | x2.2 | -0% | -0% |
| sky130_fd_pr__nfet_01v8 | W 0.55 | L 0.35 | 46 / 38 | -0% | -0% | -1% | -0% | -0% |
| sky130_fd_pr__nfet_01v8 | L 0.18 | W 0.60 | 40 / 39 | -2% | -1% | +0% | +0% | -1% |
| sky130_fd_pr__nfet_01v8 | L 0.25 | W 0.60 | 39 / 38 | +0% | +0% | +0% | -0% | +0% |
| sky130_fd_pr__nfet_01v8 | L 0.50 | W 0.60 | 38 / 37 | +1% | +1% | +2% | +0% | +0% |
| sky130_fd_pr__nfet_01v8 | L 0.18 | W 0.65 | 40 / 39 | -1% | -0% | +9% | +0% | -0% |
| sky130_fd_pr__nfet_01v8 | L 0.25 | W 0.65 | 39 / 38 | +1% | +1% | +4% | +0% | +0% |
| sky130_fd_pr__nfet_01v8 | L 0.50 | W 0.65 | 38 / 37 | +0% | +0% | +1% | +0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.18 | W 0.42 | 48 / 47 | +0% | +0% | +2% | -0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.25 | W 0.42 | 47 / 46 | -0% | -0% | -2% | -0% | -0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.50 | W 0.42 | 46 / 45 | +1% | +0% | x3.63e+06 | -0% | -0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.18 | W 0.50 | 48 / 47 | +0% | +1% | +1% | -0% | +1% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.25 | W 0.50 | 47 / 46 | -0% | +0% | -1% | +0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.50 | W 0.50 | 46 / 45 | +1% | +0% | +1% | +0% | -0% |
| sky130_fd_pr__pfet_01v8_hvt | W 0.55 | L 0.15 | 48 / 40 | -0% | +0% | +1% | -0% | -0% |
| sky130_fd_pr__pfet_01v8_hvt | W 0.55 | L 0.20 | 47 / 39 | -0% | -0% | +6% | -0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | W 0.55 | L 0.35 | 46 / 38 | -0% | -0% | +4% | -0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.18 | W 0.59 | 40 / 39 | -0% | +3% | +0% | +0% | +1% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.25 | W 0.59 | 39 / 38 | +0% | +0% | -1% | +0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.50 | W 0.59 | 38 / 37 | +1% | +0% | +1% | +0% | -0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.18 | W 0.60 | 40 / 39 | -0% | +3% | +0% | +0% | +1% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.25 | W 0.60 | 39 / 38 | +0% | +0% | -1% | +0% | +0% |
| sky130_fd_pr__pfet_01v8_hvt | L 0.50 | W 0.60 | 38 / 37 | +1% | +0% | +1% | +0% | -0% |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt; ss: libs.tech/combined/sky130.lib.spice section ss.

## The kit's other ngspice library

$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice loads the kit's original binned models, which the combined library replaces with continuous ones for these devices. The figures of issue 8 at |Vgs| = |Vds| = 0.3 V come from that library at 27 C (ngspice's default temperature):

| finger | issue 8 | combined, 25 C (map) | combined, 27 C | other library, 25 C | other library, 27 C |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 W 0.42 L 0.18 | 14 | 12.3 | 13.7 | 12.3 | 13.7 |
| sky130_fd_pr__nfet_01v8 W 0.42 L 0.50 | 133 | 122 | 133 | 122 | 133 |
| sky130_fd_pr__pfet_01v8_hvt W 0.59 L 0.15 | 29 | 9.88 | 11.7 | 25 | 29 |
| sky130_fd_pr__pfet_01v8_hvt W 0.59 L 0.25 | 0.3 | 0.191 | 0.232 | 0.249 | 0.296 |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt; ref: libs.tech/ngspice/sky130.lib.spice section tt.

### sky130_fd_pr__nfet_01v8 in the other library, tt 25 C, |Vds| 1.80 V, Vgs 0: off-current (GIDL) per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| 0.15 | 0.0307 (0) | 0.0934 (0) | 0.0748 (0) | 0.108 (0) | 0.101 (0) |
| 0.18 | 0.00334 (0) | 0.0278 (0) | 0.0472 (0) | 0.0589 (0) | 0.0702 (0) |
| 0.20 | 0.0059 (0) | 0.0246 (0) | 0.0363 (0) | 0.0438 (0) | 0.0509 (0) |
| 0.25 | 0.0125 (0) | 0.0186 (0) | 0.0222 (0) | 0.0257 (0) | 0.0291 (0) |
| 0.35 | 0.0654 (0) | 0.0558 (0) | 0.0589 (0) | 0.0724 (0) | 0.0811 (0) |
| 0.50 | 0.0962 (0) | 0.0573 (0) | 0.056 (0) | 0.0728 (0) | 0.0814 (0) |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ref: libs.tech/ngspice/sky130.lib.spice section tt.

### sky130_fd_pr__pfet_01v8_hvt in the other library, tt 25 C, |Vds| 1.80 V, Vgs 0: off-current (GIDL) per finger (pA)

| L (um) | W 0.42 | W 0.50 | W 0.55 | W 0.59 | W 0.60 |
|---|---|---|---|---|---|
| 0.15 | 2.56 (2.54) | 0.886 (0.842) | 0.921 (0.861) | 0.488 (0.43) | 0.376 (0.322) |
| 0.18 | 1.8 (1.8) | 1.15 (1.14) | 0.844 (0.833) | 0.905 (0.894) | 0.92 (0.909) |
| 0.20 | 1.8 (1.8) | 0.606 (0.605) | 0.291 (0.29) | 0.312 (0.311) | 0.318 (0.316) |
| 0.25 | 1.8 (1.8) | 0.164 (0.163) | 0.000623 (0) | 0.000633 (0) | 0.000636 (0) |
| 0.35 | 1.14 (1.13) | 0.366 (0.366) | 0.188 (0.188) | 0.202 (0.201) | 0.205 (0.205) |
| 0.50 | 0.615 (0.615) | 0.686 (0.686) | 0.736 (0.735) | 0.789 (0.789) | 0.803 (0.802) |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session ref: libs.tech/ngspice/sky130.lib.spice section tt.

## Findings

| least nfet off-current in L | W 0.42 | W 0.50 | W 0.55 | W 0.60 | W 0.65 |
|---|---|---|---|---|---|
| off, tt 25 C | L 0.18 (0.00334 pA) | L 0.18 (0.0577 pA) | L 0.50 (0.056 pA) | L 0.50 (0.0618 pA) | L 0.50 (0.0676 pA) |
| off, tt 100 C | L 0.18 (1.46 pA) | L 0.50 (5.1 pA) | L 0.50 (4.68 pA) | L 0.50 (5.07 pA) | L 0.50 (5.46 pA) |
| off, ss 100 C | L 0.18 (1.08 pA) | L 0.15 (1.83 pA) | L 0.50 (2.94 pA) | L 0.50 (3.21 pA) | L 0.50 (3.48 pA) |

Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit db19fbc, tree clean (git status --short); session tt: libs.tech/combined/sky130.lib.spice section tt; ss: libs.tech/combined/sky130.lib.spice section ss.

For the 0.42 um nfet finger the off-current is least at L 0.18 um at all three corners of the map: at tt 25 C 0.0307 (L 0.15), 0.00334 (L 0.18), 0.0211 (L 0.20), 0.214 (L 0.25), 0.166 (L 0.35), 0.0962 (L 0.50) pA, so the current at L 0.18 um is 9x below L 0.15 um and 6x below L 0.20 um. At tt 100 C the same finger gives 4.09 (L 0.15), 1.46 (L 0.18), 3.02 (L 0.20), 12.9 (L 0.25), 9.97 (L 0.35), 6.32 (L 0.50) pA. The minimum is not general: for W 0.55, 0.60 and 0.65 um the least tt 25 C off-current lies at L 0.50 um and the current peaks near L 0.20 to 0.25 um (W 0.55: 0.0748 (L 0.15), 0.24 (L 0.18), 0.295 (L 0.20), 0.269 (L 0.25), 0.128 (L 0.35), 0.056 (L 0.50) pA). No bin bound makes it: the bound at L 0.18 um moves the tt 25 C off-current by at most 6 %, so the dip is smooth in L (the model's reverse short-channel effect). The off-current also changes steeply with W (at L 0.18 um, 0.00334 pA at W 0.42, 0.0577 pA at W 0.50, 0.24 pA at W 0.55, 0.141 pA at W 0.60, 0.0875 pA at W 0.65).

The hvt pfet's off-current at tt 25 C is its GIDL term: GIDL carries 99.6 to 100.0 % of it at every finger of the map, 0.615 to 2.25 pA a finger, flat or falling with L. In the combined library it neither jumps nor vanishes: the sized agidl is positive at every finger of the map (the cards' own agidl is negative in bins 37, 39, 40 and 47, and their L and W terms lift it), and no shared bound moves the tt 25 C off-current by more than 1 %. The term has no temperature dependence in this model (the same current at 100 C), so at tt 100 C the channel and the junction take over (sky130_fd_pr__pfet_01v8_hvt W 0.59 L 0.15: 5.06 / 1.42 / 1.3 pA channel / GIDL / junction). The finding of the probe (a GIDL term that jumps 10x or more at bin edges and vanishes in some bins) belongs to the kit's other library, $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, whose hvt pfet has its own cards ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice): there the GIDL is zero at W 0.55 L 0.25 (bins 168, 169, 177, 178), W 0.59 L 0.25 (bins 168, 169), W 0.60 L 0.25 (bins 168, 169) (bins that hold the finger in that library's model file; ngspice's show cuts its longer bin names, so its choice is not read), and where it is not zero it changes by up to 11x between neighbouring grid points (W 0.42 L 0.25 to W 0.50 L 0.25).

The drain junction carries 1.02 to 1.38 pA a finger at tt 100 C (it grows with the drain's area and perimeter, so with W, and not with L), which confirms about 1 pA a finger for the schematics' diffusion. That is 7 to 70 % of the off-current at tt 100 C, most at the fingers whose channel leaks least (sky130_fd_pr__nfet_01v8 W 0.42 L 0.18: 1.02 of 1.46 pA). At 25 C it is 0.453 to 0.694 fA. At ss 100 C (1.60 V) it is the same within 1 %.

At |Vgs| = |Vds| = 0.3 V (tt 25 C) the 0.42 um nfet finger drives 19.7 (L 0.15), 12.3 (L 0.18), 45.1 (L 0.20), 185 (L 0.25), 178 (L 0.35), 122 (L 0.50) pA: the drive rises 15x from L 0.18 to L 0.25 um (reverse short-channel effect) and falls again beyond. The 0.59 um hvt pfet finger drives 9.88 (L 0.15), 1.9 (L 0.18), 0.807 (L 0.20), 0.191 (L 0.25), 0.0422 (L 0.35), 0.0172 (L 0.50) pA, 52x less at L 0.25 than at L 0.15 um. The nfet at L 0.18 and 0.50 um matches the figures of issue 8 (14 and 133 pA) at 27 C, ngspice's default temperature; at 25 C it is 12.3 and 122 pA. The pfet figures of issue 8 (29 and 0.3 pA) come from the other library at 27 C (29 and 0.296 pA); the combined library gives 9.88 and 0.191 pA at 25 C, 2.5x less at L 0.15 than the other library. Both libraries give the same nfet at these two lengths.

The ss corner is not continuous at the bounds: the nfet off-current at ss 100 C steps L 0.25 at W 0.42 (bins 47 to 46) -25%, L 0.18 at W 0.50 (bins 48 to 47) +35%, L 0.25 at W 0.50 (bins 47 to 46) -14%, W 0.55 at L 0.15 (bins 48 to 40) +47%, W 0.55 at L 0.20 (bins 47 to 39) x2.2, L 0.18 at W 0.65 (bins 40 to 39) +9%. The sky130_fd_pr__pfet_01v8_hvt finger W 0.42 L 0.50 (bin 45) has a threshold of -0.18 V at ss 100 C (ngspice's vth; 0.96 V at tt 25 C) and conducts 0.439 uA at Vgs = 0: the bin's fit fails at the ss corner there.

## Physical differences and bin artefacts

A difference is taken as physical when it is smooth in L and W: it holds across neighbouring grid points and the bin edge table shows no step over 5 % at the bounds it crosses. A gain that shows at one bin only is an artefact of the model's fit, and no size should be chosen for it.

Physical, in the combined library:

- The nfet off-current minimum at L 0.18 um for the 0.42 um finger (0.00334 pA at tt 25 C, 1.46 pA at tt 100 C), and its rise towards L 0.25 um.
- The nfet's fall in off-current towards L 0.50 um at W 0.55, 0.60 and 0.65 um.
- The hvt pfet's GIDL and with it its tt 25 C off-current, flat or falling with L (2.25 to 0.615 pA a finger).
- The drain junction's 1.02 to 1.38 pA a finger at 100 C, growing with W.
- The nfet's drive at 0.3 V rising from L 0.18 to L 0.25 um, and the pfet's falling with L.
- On-current falling with L and rising with W for both devices.

Artefacts:

- sky130_fd_pr__nfet_01v8, off, tt 25 C: steps at L 0.18 at W 0.42 (bins 48 to 47) +6%.
- sky130_fd_pr__nfet_01v8, off, ss 100 C: steps at L 0.25 at W 0.42 (bins 47 to 46) -25%, L 0.18 at W 0.50 (bins 48 to 47) +35%, L 0.25 at W 0.50 (bins 47 to 46) -14%, W 0.55 at L 0.15 (bins 48 to 40) +47%, W 0.55 at L 0.20 (bins 47 to 39) x2.2, L 0.18 at W 0.65 (bins 40 to 39) +9%.
- sky130_fd_pr__pfet_01v8_hvt, off, ss 100 C: steps at L 0.50 at W 0.42 (bins 46 to 45) x3.63e+06, W 0.55 at L 0.20 (bins 47 to 39) +6%.
- sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.50 at ss 100 C: threshold -0.18 V in bin 45, 0.439 uA at Vgs = 0.
- In the other library, the hvt pfet's GIDL: zero at W 0.55 L 0.25 (bins 168, 169, 177, 178), W 0.59 L 0.25 (bins 168, 169), W 0.60 L 0.25 (bins 168, 169), and up to 11x between neighbouring grid points. The low off-current at those fingers shows at one bin only.
