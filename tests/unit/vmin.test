# sizing/vmin.tcl, no simulator
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing vmin.tcl]
source [file join $root sizing measure.tcl]

proc readf {f} {set h [open $f]; set s [read $h]; close $h; return $s}

set KIT {* made-up kit CDL
.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__inv_1
}
set LOAD [vmin::kit_subckt $KIT sky130_fd_sc_hd__inv_1]

set INV_INFO {name sulk_inv_st_1 ports {A VGND VNB VPB VPWR Y} inputs A functions {Y {!A}}}
set INV_NET {* made-up Schmitt inverter
.subckt sulk_inv_st_1 A VGND VNB
+ VPB VPWR Y
XMN1 nx A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18
XMN2 Y A nx VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
.ends
}
set XXN [vmin::cell_info [file join $root cells sulk_xxn2_1 cell.tcl]]
set XXN_NET [readf [file join $root cells sulk_xxn2_1 sulk_xxn2_1.cdl]]

# every ordered pair of distinct vectors once, 0 first and last
proc walk_ok {walk count} {
    set seen [dict create]
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set pair [lindex $walk [expr {$k - 1}]]>[lindex $walk $k]
        if {[dict exists $seen $pair]} {return "twice $pair"}
        dict set seen $pair 1
    }
    list [dict size $seen] [expr {$count * ($count - 1)}] [lindex $walk 0] [lindex $walk end]
}

test vmin-walk-pairs {the walk takes every ordered transition once, for 2, 4 and 8 vectors} -body {
    list [walk_ok [vmin::walk 2] 2] [walk_ok [vmin::walk 4] 4] [walk_ok [vmin::walk 8] 8]
} -result {{2 2 0 0} {12 12 0 0} {56 56 0 0}}

test vmin-walk-same {the walk of 4 and 8 vectors is the first step's and the study's} -body {
    list [expr {[vmin::walk 4] eq {0 1 0 2 0 3 1 2 1 3 2 3 0}}] [expr {[vmin::walk 8] eq [lrange [measure::walk] 0 end]}]
} -result {1 1}

test vmin-walk-bad {fewer than two vectors is an error} -body {
    vmin::walk 1
} -returnCodes error -result {walk: 1 vectors}

test vmin-value {cell.tcl functions of sulk_xxn2_1, A the most significant input} -body {
    set f [dict get $XXN functions]
    lmap n {0 1 2 3} {list [vmin::bits {A B} $n] [vmin::value [dict get $f X] {A B} $n] [vmin::value [dict get $f X_N] {A B} $n]}
} -result {{{0 0} 0 1} {{0 1} 1 0} {{1 0} 1 0} {{1 1} 0 1}}

test vmin-value-adder {a carry of three inputs} -body {
    lmap n {0 1 2 3 4 5 6 7} {vmin::value {(A & B) | (CIN & (A ^ B))} {A B CIN} $n}
} -result {0 0 0 1 0 1 1 1}

test vmin-value-bad {a function with an unknown name, or a vector out of range, is an error} -body {
    list [catch {vmin::value {A & C} {A B} 1} m1] $m1 [catch {vmin::bits {A B} 4} m2] $m2
} -result {1 {function 'A & C' gives no 0 or 1 for vector 1} 1 {vector '4' is not 0..3}}

test vmin-subckt {ports across a continuation line, body without the .ends} -body {
    set s [vmin::subckt $INV_NET sulk_inv_st_1]
    list [dict get $s ports] [llength [dict get $s body]] [vmin::has_net [dict get $s body] nx] \
        [vmin::has_net [dict get $s body] xo]
} -result {{A VGND VNB VPB VPWR Y} 3 1 0}

test vmin-subckt-bad {no such subcircuit, or no .ends, is an error} -body {
    list [catch {vmin::subckt $INV_NET sulk_ha_1} m1] $m1 \
        [catch {vmin::subckt [string map {.ends {}} $INV_NET] sulk_inv_st_1} m2] $m2
} -result {1 {no .subckt sulk_ha_1} 1 {.subckt sulk_inv_st_1 has no .ends}}

test vmin-kit {the kit's M lines become instances of the model library's subcircuits} -body {
    dict get $LOAD text
} -result {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends sky130_fd_sc_hd__inv_1
}

test vmin-kit-bad {an unknown model or parameter is an error} -body {
    list [catch {vmin::kit_subckt [string map {nfet_01v8 nfet_01v8_lvt} $KIT] sky130_fd_sc_hd__inv_1} m1] $m1 \
        [catch {vmin::kit_subckt [string map {topography nrd} $KIT] sky130_fd_sc_hd__inv_1} m2] $m2
} -result {1 {sky130_fd_sc_hd__inv_1: MMIN1 has model nfet_01v8_lvt} 1 {sky130_fd_sc_hd__inv_1: parameter nrd on MMIN1}}

test vmin-deck {the deck of a one-input cell whose output is its bistable node} -body {
    set b [vmin::bench $INV_INFO $INV_NET $LOAD tt 0]
    vmin::deck $b {lib PDK/sky130A/libs.tech/combined/sky130.lib.spice options OPT cell cell.spice load load.spice}
} -result {* lowest supply bench: sulk_inv_st_1, tt, inputs at 0.1 and 0.9 VDD (sizing/vmin.tcl)
.lib PDK/sky130A/libs.tech/combined/sky130.lib.spice tt
.include OPT
.temp 25
.param vdd=1.80
.param lv_a0=0.1 lv_a1=0.9
.param st_1=1
.include cell.spice
.include load.spice
vvdd vdd 0 {vdd}
vin_a a 0 dc {vdd*lv_a0} pwl(0 {vdd*lv_a0} 1e-05 {vdd*lv_a0} 1.0001e-05 {vdd*lv_a1} 2e-05 {vdd*lv_a1} 2.0001e-05 {vdd*lv_a0})
x1 a 0 0 vdd vdd y sulk_inv_st_1
xload_y y 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1
.ic v(y)={vdd*st_1}
.end
}

test vmin-deck-xxn2 {sulk_xxn2_1 at ss with inputs at the rails: corner, levels, pair and loads} -body {
    set b [vmin::bench $XXN $XXN_NET $LOAD ss 1]
    set d [vmin::deck $b {lib LIB options OPT cell cell.spice load load.spice}]
    lmap re {{^\.lib LIB ss$} {^\.temp 100$} {^\.param lv_a0=0.0 lv_a1=1.0 lv_b0=0.0 lv_b1=1.0$}
            {^\.param st_1=0 st_2=1$} {^x1 a b 0 0 vdd vdd x x_n sulk_xxn2_1$}
            {^xload_x_n x_n 0 0 vdd vdd load_x_n sky130_fd_sc_hd__inv_1$}
            {^\.ic v\(x1\.xo\)=\{vdd\*st_1\} v\(x1\.xn\)=\{vdd\*st_2\}$}} {regexp -line $re $d}
} -result {1 1 1 1 1 1 1}

test vmin-bench-bad {ports unlike cell.tcl's, a missing pair node, an unknown port, an unlisted cell} -body {
    set r {}
    lappend r [catch {vmin::bench $XXN [string map {X_N XN} $XXN_NET] $LOAD tt 0} m] $m
    lappend r [catch {vmin::bench $XXN [string map {xo xq} $XXN_NET] $LOAD tt 0} m] $m
    lappend r [catch {vmin::bench [dict replace $XXN ports {A B VGND VNB VPB VPWR X X_N Z}] \
        [string map {X_N {X_N Z}} $XXN_NET] $LOAD tt 0} m] $m
    lappend r [catch {vmin::bench [dict replace $INV_INFO name sulk_buf_st_1] \
        [string map {sulk_inv_st_1 sulk_buf_st_1} $INV_NET] $LOAD tt 0} m] $m
    lappend r [catch {vmin::bench $XXN $XXN_NET $LOAD ff 0} m] $m
} -match glob -result {1 {sulk_xxn2_1: the netlist's ports * are not cell.tcl's *} 1 {sulk_xxn2_1: the netlist has no node xo} 1 {sulk_xxn2_1: port Z is no supply, input or output} 1 {sulk_buf_st_1: no bistable pairs listed in sizing/vmin.tcl} 1 {corner 'ff' is not tt or ss}}

test vmin-rec-run {the recovery run of vector 01: inputs static, the pair started at the wrong rails} -body {
    set b [vmin::bench $XXN $XXN_NET $LOAD tt 0]
    set r [vmin::rec_run $b 600 1]
    list [dict get $r starts] [dict get $r expect] [join [dict get $r lines] \n]
} -result {{0 1} {r_x 1 r_x_n 0} {alterparam vdd=0.60
alterparam lv_a0=0.1
alterparam lv_a1=0.1
alterparam lv_b0=0.9
alterparam lv_b1=0.9
alterparam st_1=0
alterparam st_2=1
destroy all
reset
tran 1e-08 1e-05 0 2e-08
meas tran s_1 find v(x1.xo) at=0
meas tran s_2 find v(x1.xn) at=0
meas tran r_x find v(x) at=1e-05
meas tran r_x_n find v(x_n) at=1e-05}}

test vmin-walk-run {the walk: levels switched by the PWL, the pair started right, each vector sampled} -body {
    set b [vmin::bench $XXN $XXN_NET $LOAD tt 1]
    set r [vmin::walk_run $b 250]
    set l [dict get $r lines]
    list [dict get $r starts] [dict size [dict get $r expect]] [lrange $l 0 5] [lsearch -inline $l {tran *}] \
        [lsearch -inline $l {* w_5_x_n *}] [dict get $r expect w_5_x_n]
} -result {{0 1} 26 {{alterparam vdd=0.25} {alterparam lv_a0=0.0} {alterparam lv_a1=1.0} {alterparam lv_b0=0.0} {alterparam lv_b1=1.0} {alterparam st_1=0}} {tran 1e-08 0.00013 0 2e-08} {meas tran w_5_x_n find v(x_n) at=5.999e-05} 1}

test vmin-dc-run {the operating point of vector 10 prints both outputs} -body {
    set b [vmin::bench $XXN $XXN_NET $LOAD tt 0]
    set r [vmin::dc_run $b 190 2]
    list [lrange [dict get $r lines] end-2 end] [dict get $r expect] [dict get $r starts]
} -result {{op {print v(x)} {print v(x_n)}} {v(x) 1 v(x_n) 0} {}}

set ANSWER "ngspice 169 -> meas tran s_1 find v(x1.xo) at=0
s_1                 =  0.000000e+00
ngspice 170 -> meas tran s_2 find v(x1.xn) at=0
s_2                 =  6.000000e-01
ngspice 171 -> meas tran r_x find v(x) at=1e-05
r_x                 =  5.996710e-01
ngspice 172 -> meas tran r_x_n find v(x_n) at=1e-05
r_x_n               =  2.145499e-04
"
set REC {starts {0 1} expect {r_x 1 r_x_n 0}}

test vmin-values {values of asked names; the prompt, the table and unasked names pass by} -body {
    vmin::values "ngspice 3 -> print v(x)\nv(x) = 1.800000e+00\nx1.xo    1.8\nzz = 4\n" {v(x)}
} -result {v(x) 1.800000e+00}

test vmin-values-bad {a garbled number, a missing value, a value twice, a failed measure, an error line} -body {
    set r {}
    foreach {text names} [list \
            "r_x = 1.79.9e+00\n" r_x \
            "r_x = 1.8\n" {r_x r_x_n} \
            "r_x = 1.8\nr_x = 1.7\n" r_x \
            "r_x = 1.8\n meas tran r_x_n find v(x_n) at=1e-05 failed!\n" {r_x r_x_n} \
            "Error: no such vector as v(y).\nr_x = 1.8\n" r_x \
            "r_x = nan\n" r_x] {
        lappend r [catch {vmin::values $text $names} m] $m
    }
    set r
} -result {1 {ngspice: r_x is '1.79.9e+00', not a number} 1 {ngspice: no value for r_x_n} 1 {ngspice: r_x answered twice} 1 {ngspice: meas tran r_x_n find v(x_n) at=1e-05 failed!} 1 {ngspice: Error: no such vector as v(y).} 1 {ngspice: r_x is 'nan', not a number}}

test vmin-verdict-pass {both outputs at their rails at 10 us: recovered} -body {
    dict get [vmin::verdict $REC $ANSWER 600] pass
} -result 1

test vmin-verdict-settle {an output left mid-rail fails} -body {
    set r [vmin::verdict $REC [string map {5.996710e-01 3.000000e-01} $ANSWER] 600]
    list [dict get $r pass] [format %.3f [dict get $r worst]] [dict get $r at]
} -result {0 0.500 r_x}

test vmin-verdict-edge {10 % of VDD from the rail passes, more fails} -body {
    list [dict get [vmin::verdict $REC [string map {5.996710e-01 5.400000e-01} $ANSWER] 600] pass] \
        [dict get [vmin::verdict $REC [string map {5.996710e-01 5.390000e-01} $ANSWER] 600] pass]
} -result {1 0}

test vmin-verdict-start {a pair that did not start where it was put is an error, not a verdict} -body {
    vmin::verdict $REC [string map {6.000000e-01 2.000000e-01} $ANSWER] 600
} -returnCodes error -match glob -result {start node 2 is at 2.000000e-01 V at t = 0*}

test vmin-verdict-missing {an answer without one output's value is an error} -body {
    vmin::verdict $REC [join [lrange [split $ANSWER \n] 0 5] \n] 600
} -returnCodes error -result {ngspice: no value for r_x_n}

test vmin-verdict-garbled {the hand-written answer with a broken number (tests/cases/vmin) is an error} -body {
    vmin::verdict {starts {0 1} expect {r_x 1 r_x_n 0}} [readf [file join $root tests cases vmin rec_garbled.txt]] 1800
} -returnCodes error -result {ngspice: r_x is '1.7996.71e+00', not a number}

# made-up cells: pass from a threshold up, or inside bands; calls counted
proc above {limit mv} {incr ::calls; expr {$mv >= $limit}}
proc bands {pairs mv} {incr ::calls; foreach {lo hi} $pairs {if {$mv >= $lo && $mv <= $hi} {return 1}}; return 0}
proc counted {script} {set ::calls 0; set r [uplevel 1 $script]; list $r $::calls}

test vmin-dc-search {bisection from 1.80 V finds the step on the grid in at most nine runs} -body {
    list [counted {vmin::dc_search {above 190}}] [counted {vmin::dc_search {above 970}}] \
        [counted {vmin::dc_search {above 10}}] [counted {vmin::dc_search {above 1800}}]
} -result {{{value 190 runs 9 status ok} 9} {{value 970 runs 9 status ok} 9} {{value 10 runs 8 status ok} 8} {{value 1800 runs 9 status ok} 9}}

test vmin-dc-search-out {a cell failing at 1.80 V, and a search past its step limit, report no value} -body {
    set r [list [counted {vmin::dc_search {above 1810}}]]
    set keep $vmin::DC_STEPS
    set vmin::DC_STEPS 4
    lappend r [counted {vmin::dc_search {above 190}}]
    set vmin::DC_STEPS $keep
    set r
} -result {{{value {} runs 1 status {fails at 1.80 V}} 1} {{value {} runs 4 status {ran out after 4 runs between 0.00 and 0.22 V}} 4}}

test vmin-walk-search {up until it passes, down while it passes, never more than five runs} -body {
    list [counted {vmin::walk_search {above 210} 190}] [counted {vmin::walk_search {above 170} 190}] \
        [counted {vmin::walk_search {above 100} 190}] [counted {vmin::walk_search {above 600} 190}] \
        [counted {vmin::walk_search {above 1800} 1790}]
} -result {{{value 210 runs 3 status ok} 3} {{value 170 runs 4 status ok} 4} {{value 150 runs 5 status {still passing at the last of 5 runs}} 5} {{value 600 runs 13 status ok} 13} {{value 1800 runs 2 status ok} 2}}

test vmin-walk-search-bisect {the last step up, and just past it a bisection that finds the first passing supply either side of a grid midpoint} -body {
    list [counted {vmin::walk_search {above 1010} 190}] [counted {vmin::walk_search {above 1000} 190}] \
        [counted {vmin::walk_search {above 230} 190}] [counted {vmin::walk_search {above 240} 190}]
} -result {{{value 1010 runs 14 status ok} 14} {{value 1000 runs 14 status ok} 14} {{value 230 runs 5 status ok} 5} {{value 240 runs 13 status ok} 13}}

test vmin-walk-search-never {a walk that fails at the top supply gives no value} -body {
    counted {vmin::walk_search {above 1900} 190}
} -result {{value {} runs 6 status {fails from 0.19 V up to the top, 1.80 V}} 6}

test vmin-walk-search-top {the walk never steps above 1.80 V} -body {
    counted {vmin::walk_search {above 1900} 1780}
} -result {{value {} runs 3 status {ran out: fails from 1.78 to 1.80 V}} 3}

test vmin-rec-sweep {every failing supply from the top down to the lowest, highest first, in both band orders} -body {
    list [counted {vmin::rec_sweep {above 500} 560 500}] [counted {vmin::rec_sweep {bands {510 530 550 560}} 560 500}] \
        [counted {vmin::rec_sweep {bands {500 520 540 560}} 560 500}] [catch {vmin::rec_sweep {above 500} 500 510}]
} -result {{{fails {} runs 7} 7} {{fails {540 500} runs 7} 7} {{fails 530 runs 7} 7} 1}

test vmin-rec-search {up 10 mV a step until every vector recovers; no value once out of steps or past 1.80 V} -body {
    set r [list [counted {vmin::rec_search {above 600} 190}] [counted {vmin::rec_search {above 100} 190}] \
        [counted {vmin::rec_search {bands {300 400 600 1800}} 190}] [counted {vmin::rec_search {above 1900} 1700}]]
    set keep $vmin::REC_STEPS
    set vmin::REC_STEPS 3
    lappend r [counted {vmin::rec_search {above 600} 190}]
    set vmin::REC_STEPS $keep
    set r
} -result {{{value 600 steps 41 status ok} 42} {{value 190 steps 0 status ok} 1} {{value 300 steps 11 status ok} 12} {{value {} steps 10 status {ran out: fails from 1.70 to 1.80 V}} 11} {{value {} steps 3 status {ran out: fails from 0.19 to 0.22 V}} 4}}

test vmin-largest {the largest of three unequal values in each of the six orders} -body {
    set r {}
    foreach order {{0.19 0.60 0.97} {0.19 0.97 0.60} {0.60 0.19 0.97} {0.60 0.97 0.19} {0.97 0.19 0.60} {0.97 0.60 0.19}} {
        lappend r [vmin::largest {*}$order]
    }
    set r
} -result {0.97 0.97 0.97 0.97 0.97 0.97}

test vmin-largest-ties {two equal values and one apart, the apart one smallest or largest} -body {
    list [vmin::largest 0.60 0.60 0.19] [vmin::largest 0.19 0.60 0.19] [vmin::largest 0.10 1.00 0.99]
} -result {0.60 0.60 1.00}

test vmin-largest-bad {a missing or non-numeric value, or a count other than three, is an error} -body {
    list [catch {vmin::largest 0.19 {} 0.60} m1] $m1 [catch {vmin::largest 0.19 0.6O 0.60} m2] $m2 \
        [catch {vmin::largest 0.19 0.60} m3] $m3
} -result {1 {largest: '' is not a number} 1 {largest: '0.6O' is not a number} 1 {largest: want three values, got 2}}

test vmin-gmin {the floor the session must show is tech/spice_options.spice's} -body {
    set f [makeFile "* no floor here\n.option reltol=1e-3\n" nofloor.spice]
    list [vmin::gmin_of [file join $root tech spice_options.spice]] [catch {vmin::gmin_of $f} m] [string match *no*gmin* $m]
} -cleanup {removeFile nofloor.spice} -result {1e-17 1 1}

test vmin-pairs {every listed cell with a cell.tcl names nodes its schematic has} -body {
    set r {}
    dict for {cell pairs} $vmin::PAIRS {
        set info [vmin::cell_info [file join $root cells $cell cell.tcl]]
        set b [vmin::bench $info [readf [file join $root cells $cell $cell.cdl]] $LOAD tt 0]
        lappend r $cell [dict get $b pairs]
    }
    set r
} -result {sulk_xxn2_1 {x1.xo {A ^ B} x1.xn {!(A ^ B)}} sulk_ha_1 {x1.xo {A ^ B} x1.xn {!(A ^ B)}} sulk_fa_hlm4_1 {x1.xo {A ^ B} x1.xn {!(A ^ B)}} sulk_fa_hyb_1 {x1.xo {A ^ B} x1.xn {!(A ^ B)}} sulk_inv_st_1 {y !A}}

test vmin-usage {a bad command line is a usage error} -body {
    list [vmin::main {}] [vmin::main {sulk_xxn2_1 -corner}] [vmin::main {sulk_xxn2_1 -walk-runs 1}] \
        [vmin::main {sulk_xxn2_1 -fast}]
} -match glob -result {2 2 2 2} -errorOutput {usage: tclsh sizing/vmin.tcl CELL *}

cleanupTests
