package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing step5.tcl]

set KIT {pdp 20e-15 delay 500e-12}
proc pt {id pdp delay vmin leak} {
    dict create id $id pdp $pdp delay $delay vmin_mv $vmin leak100 $leak
}

# rule
test step5-rule-pdp {a point just past the kit's PDP is left out, however low its supply} -body {
    set a [pt a 20.0001e-15 400e-12 300 1e-12]
    set b [pt b 19e-15 400e-12 600 9e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] pick]
} -result {b b}

test step5-rule-delay {a point just past the kit's delay is left out} -body {
    set a [pt a 10e-15 500.001e-12 300 1e-12]
    set b [pt b 19e-15 500e-12 600 9e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] met]
} -result {b 1}

test step5-rule-step {10 mV apart counts as equal and falls to leakage, in both orders} -body {
    set a [pt a 10e-15 400e-12 600 9e-12]
    set b [pt b 10e-15 400e-12 610 2e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] pick] \
        [lsort [dict get [step5::rule [list $a $b] $KIT] band]]
} -result {b b {a b}}

test step5-rule-two-steps {20 mV apart is not equal: the lower supply wins, in both orders} -body {
    set a [pt a 10e-15 400e-12 600 9e-12]
    set b [pt b 10e-15 400e-12 620 2e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] pick]
} -result {a a}

test step5-rule-band {the band is anchored at the least supply, not chained} -body {
    set a [pt a 10e-15 400e-12 600 9e-12]
    set b [pt b 10e-15 400e-12 610 5e-12]
    set c [pt c 10e-15 400e-12 620 1e-12]
    list [dict get [step5::rule [list $a $b $c] $KIT] pick] [dict get [step5::rule [list $c $b $a] $KIT] pick]
} -result {b b}

test step5-rule-leakage {unequal leakage at one supply: the least, in both orders} -body {
    set a [pt a 10e-15 400e-12 600 3e-12]
    set b [pt b 10e-15 400e-12 600 4e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] pick]
} -result {a a}

test step5-rule-supply {unequal supplies: the least, in both orders} -body {
    set a [pt a 10e-15 400e-12 700 1e-12]
    set b [pt b 10e-15 400e-12 500 9e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] pick]
} -result {b b}

test step5-rule-none {no point meets the kit: met 0 and the rest of the rule over every point} -body {
    set a [pt a 30e-15 400e-12 700 1e-12]
    set b [pt b 25e-15 600e-12 500 9e-12]
    set r [step5::rule [list $a $b] $KIT]
    list [dict get $r met] [dict get $r pick]
} -result {0 b}

test step5-rule-out {a search that ran out ranks after every supply found} -body {
    set a [pt a 10e-15 400e-12 {} 1e-12]
    set b [pt b 10e-15 400e-12 900 9e-12]
    list [dict get [step5::rule [list $a $b] $KIT] pick] [dict get [step5::rule [list $b $a] $KIT] pick]
} -result {b b}

test step5-rule-garbled {a point without a figure, or with a figure that is no number, is an error} -body {
    list [catch {step5::rule [list [dict create id a pdp 1 delay 1 leak100 1]] $KIT} m1] $m1 \
        [catch {step5::rule [list [pt a x 1 600 1]] $KIT} m2] $m2 \
        [catch {step5::rule [list [pt a 1 1 0.6 1]] $KIT} m3] $m3
} -result {1 {rule: a point without vmin_mv} 1 {rule: a: pdp 'x'} 1 {rule: a: vmin_mv '0.6'}}

# bins
set BINS {
    {48 0.15 0.18 0.42 0.55} {47 0.18 0.25 0.42 0.55} {46 0.25 0.5 0.42 0.55}
    {40 0.15 0.18 0.55 1.0} {39 0.18 0.25 0.55 1.0}
}
test step5-interior-inside {a finger 0.01 um inside every bound passes} -body {
    list [dict get [step5::interior $BINS 0.16 0.48] ok] [dict get [step5::interior $BINS 0.17 0.43] ok] \
        [dict get [step5::interior $BINS 0.20 0.54] bin] [dict get [step5::interior $BINS 0.24 0.59] ok]
} -result {1 1 47 1}

test step5-interior-bound {a finger on a bound fails: L 0.15, W 0.42, and a bound two bins share} -body {
    list [dict get [step5::interior $BINS 0.15 0.48] ok] [dict get [step5::interior $BINS 0.20 0.42] ok] \
        [dict get [step5::interior $BINS 0.18 0.48] ok] [dict get [step5::interior $BINS 0.18 0.48] why] \
        [dict get [step5::interior $BINS 0.20 0.55] ok]
} -result {0 0 0 {on a bound of bins 48, 47} 0}

test step5-interior-near {a finger less than 0.01 um inside fails} -body {
    list [dict get [step5::interior $BINS 0.155 0.48] ok] [dict get [step5::interior $BINS 0.20 0.545] ok] \
        [dict get [step5::interior $BINS 0.155 0.48] why]
} -result {0 0 {L 0.155 is 0.005 um above the bin's 0.15}}

test step5-interior-none {a finger no bin holds is an error} -body {
    step5::interior $BINS 0.60 0.48
} -returnCodes error -result {interior: no bin holds L 0.60 W 0.48}

test step5-inside-axis {one axis: inside, on a shared bound, within 0.01 um} -body {
    list [step5::inside_axis $BINS l 0.20] [step5::inside_axis $BINS l 0.25] [step5::inside_axis $BINS l 0.15] \
        [step5::inside_axis $BINS l 0.16] [step5::inside_axis $BINS w 0.48] [step5::inside_axis $BINS w 0.55] \
        [step5::inside_axis $BINS w 0.42]
} -result {1 0 0 1 1 0 0}

# physical or artefact
test step5-monotone {one way, equal steps allowed; both ways, too short or a missing value is not} -body {
    list [step5::monotone {5 4 4 3}] [step5::monotone {1 2 2 3}] [step5::monotone {5 3 4}] \
        [step5::monotone {1 2}] [step5::monotone {1 {} 3}]
} -result {1 1 0 0 0}

test step5-verdict {two bins, one bin on a trend, one bin against it, bounds only, none} -body {
    list [step5::verdict {47 48} 0 0] [step5::verdict 47 0 1] [step5::verdict 47 1 0] \
        [step5::verdict {} 1 1] [step5::verdict {} 0 0]
} -result {{bins 47, 48: physical} {bin 47, and one way over the whole scan: physical} {bin 47 only: artefact} {only at bin bounds: artefact} {no gain}}

# front
test step5-front {a dominated point drops, equal points both stay, a point without a supply is left out} -body {
    set ps [list [pt a 1 1 600 5e-12] [pt b 1 1 600 5e-12] [pt c 1 1 650 6e-12] [pt d 1 1 500 9e-12] \
        [pt e 1 1 700 1e-12] [pt f 1 1 {} 1e-15]]
    step5::front $ps
} -result {a b d e}

test step5-front-order {the front does not depend on the order} -body {
    set ps [list [pt e 1 1 700 1e-12] [pt c 1 1 650 6e-12] [pt a 1 1 600 5e-12] [pt d 1 1 500 9e-12]]
    lsort [step5::front $ps]
} -result {a d e}

test step5-front-tie-one-axis {same supply, more leakage: dropped; same leakage, higher supply: dropped} -body {
    step5::front [list [pt a 1 1 600 5e-12] [pt b 1 1 600 6e-12] [pt c 1 1 610 5e-12]]
} -result {a}

# answers
set GOOD "ngspice 12 -> print q0_s q0_a\nq0_s = 1.234000e-12\nq0_a = -5.000000e-15\n"
test step5-answer {values after the prompt} -body {
    step5::answer $GOOD {q0_s q0_a}
} -result {q0_s 1.234000e-12 q0_a -5.000000e-15}

test step5-answer-garbled {a garbled value fails} -body {
    list [catch {step5::answer "q0_s = 1.2e-12 pA\nq0_a = 1\n" {q0_s q0_a}} m1] $m1 \
        [catch {step5::answer "q0_s = nan\nq0_a = 1\n" {q0_s q0_a}} m2] $m2 \
        [catch {step5::answer "q0_s =\nq0_a = 1\n" {q0_s q0_a}} m3] $m3
} -result {1 {ngspice: garbled value of q0_s: q0_s = 1.2e-12 pA} 1 {ngspice: garbled value of q0_s: q0_s = nan} 1 {ngspice: garbled value of q0_s: q0_s =}}

test step5-answer-missing {a missing value fails} -body {
    step5::answer "q0_s = 1.0e-12\n" {q0_s q0_a}
} -returnCodes error -result {ngspice: no value for q0_a}

test step5-answer-twice {a value given twice fails} -body {
    step5::answer "q0_s = 1.0e-12\nq0_s = 2.0e-12\n" {q0_s}
} -returnCodes error -result {ngspice: q0_s answered twice}

test step5-answer-error {an ngspice error line fails} -body {
    step5::answer "Error: no such vector q0_s\nq0_s = 1.0e-12\n" {q0_s}
} -returnCodes error -match glob -result {ngspice: Error*}

test step5-temp {one analysis and its temperature; none is an error} -body {
    list [step5::temp_of "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n"] \
        [catch {step5::temp_of "q = 1\n"} m] $m
} -result {100.000000 1 {ngspice: 0 analyses where one was asked}}

# PDP of one cell of the transient
set NODES {c0x {c0_x {$a ^ $b} out} c1y {c1_y {$a ^ $b} out}}
set measure::WALK {0 2 0}
set PLAN [measure::plan $NODES]
set VALUES {d_1_c0x 1.03e-8 s_0_c0x 0.0 s_1_c0x 1.8 s_2_c0x 0.0 d_2_c0x 2.04e-8
            d_1_c1y 1.05e-8 s_0_c1y 0.0 s_1_c1y 1.8 s_2_c1y 0.0 d_2_c1y 2.02e-8 iavg -1e-5 iavg1 -2e-5}
test step5-figures-of {each cell's delay and its own supply's power} -body {
    set a [step5::figures_of $PLAN $NODES c0x iavg $VALUES {}]
    set b [step5::figures_of $PLAN $NODES c1y iavg1 $VALUES {}]
    list [format %.0f [expr {[dict get $a delay] * 1e12}]] [format %.0f [expr {[dict get $a power] * 1e6}]] \
        [format %.0f [expr {[dict get $b delay] * 1e12}]] [format %.0f [expr {[dict get $b power] * 1e6}]]
} -result {350 18 450 36}

test step5-figures-of-missing {a missing supply current or measure fails} -body {
    list [catch {step5::figures_of $PLAN $NODES c1y iavg2 $VALUES {}} m1] $m1 \
        [catch {step5::figures_of $PLAN $NODES c1y iavg1 [dict remove $VALUES d_2_c1y] {}} m2] $m2
} -result {1 {figures_of: no value for iavg2} 1 {figures: no value for 'd_2_c1y'}}

test step5-figures-of-failed {a failed measure of the cell makes it not work, one of another cell does not} -body {
    list [catch {step5::figures_of $PLAN $NODES c1y iavg1 $VALUES d_2_c1y} m] [string match "does not work*" $m] \
        [catch {step5::figures_of $PLAN $NODES c0x iavg $VALUES d_2_c1y}]
} -result {1 1 0}

test step5-pair {the kit pair: the worse delay, power summed} -body {
    set p [step5::pair [list {delay 3e-10 power 1e-5 errors 0 at X} {delay 4e-10 power 2e-5 errors 0 at Y}]]
    list [dict get $p delay] [format %.3g [dict get $p power]] [format %.3g [dict get $p pdp]] [dict get $p at]
} -result {4e-10 3e-05 1.2e-14 Y}

set measure::WALK [measure::walk]

# netlists
set NET {.subckt c A Y VPWR VGND
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18 nf=1 ad='W'
+ ps='2*W'
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W'
.ends}
test step5-rewrite {W, L and nf of every device} -body {
    set t [step5::rewrite $NET {MP1 {1.00 0.20 2} MN1 {0.96 0.30 2}}]
    list [regexp {XMP1 .* L=0.20 W=1.00 nf=2 } $t] [regexp {XMN1 .* L=0.30 W=0.96 nf=2 } $t] [step5::sizes_in $t]
} -result {1 1 {MP1 {1.00 0.20} MN1 {0.96 0.30}}}

test step5-rewrite-bad {a device without a size, or a size without a device, is an error} -body {
    list [catch {step5::rewrite $NET {MP1 {1 0.2 2}}} m1] $m1 [catch {step5::rewrite $NET {MP1 {1 0.2 2} MN1 {1 0.2 2} MN9 {1 0.2 2}}} m2] $m2
} -result {1 {device MN1 has no size} 1 {device MN9 is not in the netlist}}

test step5-sizes-of {a point's W (two fingers) and L a role} -body {
    step5::sizes_of {main {n MN1 p MP1}} {fw_n 0.48 fw_p 0.59 l_main_n 0.30 l_main_p 0.20 fingers 2}
} -result {MN1 {0.96 0.30 2} MP1 {1.18 0.20 2}}

test step5-roles-bad {a device in two roles, or an nfet named as a pfet, is an error} -body {
    list [catch {step5::device_roles {a {n MN1 p MP1} b {n MN1 p MP2}}} m1] $m1 \
        [catch {step5::device_roles {a {n MP1 p MP2}}} m2] $m2
} -result {1 {MN1 in two roles} 1 {MP1 is not an nfet name}}

test step5-near {later passes: the neighbours in the list} -body {
    list [step5::near $step5::L_N 0.20 1] [step5::near $step5::L_N 0.15 1] [step5::near $step5::L_P 0.25 1] \
        [llength [step5::near $step5::L_N 0.20 all]]
} -result {{0.18 0.20 0.22} {0.15 0.16} {0.22 0.25} 10}

test step5-walk3 {the walks of two inputs and one input as measure.tcl's vectors} -body {
    list [step5::walk3 2] [step5::walk3 1]
} -result {{0 2 0 4 0 6 2 4 2 6 4 6 0} {0 4 0}}

test step5-candidates {the brief's lengths are all candidates, and every candidate is drawable} -body {
    set bad {}
    foreach l {0.15 0.18 0.20 0.25 0.35 0.50 0.16 0.22 0.30 0.45} {if {$l ni $step5::L_N} {lappend bad n$l}}
    foreach l {0.15 0.18 0.20 0.25 0.16 0.22} {if {$l ni $step5::L_P} {lappend bad p$l}}
    foreach l [concat $step5::L_N $step5::L_P] {if {$l < $limits::L_MIN || $l > $limits::L_MAX} {lappend bad L$l}}
    foreach w $step5::W_N {if {$w < $limits::NFET_DRAWN_FINGER || $w > [dict get $limits::ROW_FINGER n]} {lappend bad n$w}}
    foreach w $step5::W_P {if {$w < [dict get $limits::RULE_FINGER p] || $w > [dict get $limits::ROW_FINGER p]} {lappend bad p$w}}
    set bad
} -result {}

test step5-candidates-cells {a cell's own lengths hold the brief's and are drawable} -body {
    set bad {}
    dict for {cell spec} $step5::CELLS {
        if {![dict exists $spec lengths]} continue
        foreach l {0.15 0.18 0.20 0.25 0.35 0.50} {if {$l ni [dict get $spec lengths n]} {lappend bad $cell:n$l}}
        foreach l {0.15 0.18 0.20 0.25} {if {$l ni [dict get $spec lengths p]} {lappend bad $cell:p$l}}
        foreach l [concat [dict get $spec lengths n] [dict get $spec lengths p]] {
            if {$l < $limits::L_MIN || $l > $limits::L_MAX} {lappend bad $cell:L$l}
        }
    }
    set bad
} -result {}

test step5-roles-cover {the roles of each cell name every device of its schematic netlist once} -body {
    set bad {}
    dict for {cell spec} $step5::CELLS {
        set devs [lsort [dict keys [step5::device_roles [dict get $spec roles]]]]
        set f [file join $root cells $cell $cell.cdl]
        set h [open $f]; set t [read $h]; close $h
        set net [lsort [lmap {a b} [regexp -all -inline -line -- {^X(M\S+)} $t] {set b}]]
        if {$devs ne $net} {lappend bad "$cell: roles {$devs}, netlist {$net}"}
    }
    set bad
} -result {}

proc start_of {roles fixed widths core} {
    set step5::S(roles) $roles
    set step5::S(fixed) $fixed
    set step5::S(widths) $widths
    step5::start_point $core
}
set CORE {MN1 {W 0.96 L 0.16} MN3 {W 0.96 L 0.20} MP1 {W 1.18 L 0.22}}
test step5-start {free roles at the study's length and widths; fixed roles and the row width from the core} -body {
    list [start_of {main {n MN1 p MP1}} {} 1 {}] \
        [start_of {core {n MN1 p MP1} out {n MN9 p MP9}} core 0 $CORE]
} -result {{fw_n 0.42 fw_p 0.59 l_main_n 0.15 l_main_p 0.15 fingers 2} {fw_n 0.48 fw_p 0.59 l_core_n 0.16 l_core_p 0.22 l_out_n 0.15 l_out_p 0.15 fingers 2}}

test step5-start-bad {a core of two nfet widths, two lengths in a fixed role, or without a device is an error} -body {
    list [catch {start_of {core {n MN1 p MP1}} core 0 [dict replace $CORE MN3 {W 0.84 L 0.16}]} m1] $m1 \
        [catch {start_of {core {n {MN1 MN3} p MP1}} core 0 $CORE} m2] $m2 \
        [catch {start_of {core {n MN2 p MP1}} core 0 $CORE} m3] $m3
} -result {1 {sulk_xxn2_1 nfets of W {0.84 0.96}: one finger width a row is drawn} 1 {core nfets of L {0.16 0.20}: one length a role is drawn} 1 {sulk_xxn2_1 has no MN2}}

set GOOD {vmin_dc_v 0.19 vmin_tran_v 0.57 vmin_rec_v 0.57 vmin_v 0.57 status ok seconds 138.2}
test step5-job-answer {a worker's last line is its answer} -body {
    step5::job_answer "x\n@@vmin $GOOD\n" 0 {}
} -result $GOOD

set OPEN "@@vmin \{vmin_v 0.5"
test step5-job-answer-bad {a worker that failed, or answered garbled or short, gives an error status} -body {
    lmap {text rc} [list "vmin.tcl: no bin\n" 1 "$OPEN\n" 0 "@@vmin [dict remove $GOOD seconds]\n" 0 "" 0] {
        dict get [step5::job_answer $text $rc {child process exited abnormally}] status
    }
} -result [list {error: vmin.tcl: no bin} "error: garbled answer '$OPEN'" {error: garbled answer '@@vmin vmin_dc_v 0.19 vmin_tran_v 0.57 vmin_rec_v 0.57 vmin_v 0.57 status ok'} {error: garbled answer ''}]

test step5-job-main-usage {the worker refuses a wrong argument list} -body {
    list [step5::job_main {-vmin cell}] [step5::job_main {-x a b c d e f g h}]
} -output "usage: tclsh sizing/step5.tcl -vmin MODE NAME NETLIST CORNER RAILS DIR PDK OPTIONS\nusage: tclsh sizing/step5.tcl -vmin MODE NAME NETLIST CORNER RAILS DIR PDK OPTIONS\n" -result {2 2}

test step5-vmin-job-mode {a search of another mode is an error} -body {
    step5::vmin_job nokit sulk_xxn2_1 {} tt 0 [file join $root build test step5_mode] /nowhere /nowhere
} -returnCodes error -result {vmin_job: mode 'nokit'}

test step5-kit-report {one row a kit cell, in pA, pW, ps, uW and fJ, the four supplies in order} -body {
    set f {delay 1.3035e-9 power 20.555e-6 pdp 26.79e-15}
    set lk {25 {supply 4.83e-12 power 8.7e-12} 100 {supply 131e-12 power 235e-12}}
    set v [lmap x {0.13 0.31 0.12 0.28} {dict create vmin_dc_v 0.1 vmin_tran_v $x vmin_rec_v $x vmin_v $x status ok seconds 1}]
    lindex [split [step5::kit_report {k} [list [list k $f $lk]] $v] \n] end-3
} -result {| k | 4.83 | 8.7 | 131 | 235 | 1303.5 | 20.6 | 26.79 | 0.13 (0.1 / 0.13 / 0.13) | 0.31 (0.1 / 0.31 / 0.31) | 0.12 (0.1 / 0.12 / 0.12) | 0.28 (0.1 / 0.28 / 0.28) |}

set VALS "row,where,value,unit,netlist
fa_hlm4_1_pdp,tt_025C_1v80 cload=100f,24.3931,fJ,layout
fa_hyb_1_pdp,tt_025C_1v80 cload=100f,30.2467,fJ,layout
hlm4_vs_hyb_pdp,tt_025C_1v80 cload=100f,0.804662,ratio,layout
fa_hlm4_1_pdp,tt_025C_1v80 cload=50f,9.1,fJ,layout
fa_hlm4_1_pdp,ss_100C_1v60 cload=100f,29.6455,fJ,layout
fa_hyb_1_pdp,ss_100C_1v60 cload=100f,35.6964,fJ,layout
hlm4_vs_hyb_pdp,ss_100C_1v60 cload=100f,0.829824,ratio,layout"
set STUDY "a,stage\nhlm4,final,final,p,1,ok,879.0,21.578,18.97\nhyb,final,final,p,1,ok,920.0,21.727,19.99"
set S5 [list sulk_fa_hlm4_1 "x\n| PDP (fJ) | 20.29 | 19.28 |" sulk_fa_hyb_1 "x\n| PDP (fJ) | 25.25 | 20.61 |"]
test step5-pdp-section {the three netlists' PDPs at 100 fF and their ratios, other loads left out} -body {
    set t [step5::pdp_section $VALS $STUDY $S5]
    list [regexp {one finger a device\) \| tt \| 18.97 \| 19.99 \| 0.949 \|} $t] [regexp {\| 20.29 \| 25.25 \| 0.804 \|} $t] \
        [regexp {\| ss_100C_1v60 \| 29.65 \| 35.70 \| 0.830 \|} $t] [regexp {9.1} $t]
} -result {1 1 1 0}

test step5-pdp-section-bad {a garbled line, a schematic value or a missing corner is an error} -body {
    list [catch {step5::pdp_section "$VALS\nfa_hlm4_1_pdp,tt_025C_1v80 cload=100f" $STUDY $S5} m1] $m1 \
        [catch {step5::pdp_section [string map {0.804662,ratio,layout 0.8,ratio,schematic} $VALS] $STUDY $S5} m2] $m2 \
        [catch {step5::pdp_section [join [lrange [split $VALS \n] 0 4] \n] $STUDY $S5} m3] $m3
} -result {1 {garbled line: fa_hlm4_1_pdp,tt_025C_1v80 cload=100f} 1 {row hlm4_vs_hyb_pdp at tt_025C_1v80 cload=100f: '0.8' (schematic)} 1 {pdp rows at 1 corners, want 2}}

set CDL {.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__inv_1
}
test step5-kit-text {the kit cell with the schematics' drain areas, and bare under its own name} -body {
    list [regexp {XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 .* ad=0.1885 as=0.1885 pd=1.8800 ps=1.8800} [step5::kit_text $CDL sky130_fd_sc_hd__inv_1 0]] \
        [regexp {^\.subckt sky130_fd_sc_hd__inv_1__bare .*\n\.ends sky130_fd_sc_hd__inv_1__bare} [step5::kit_text $CDL sky130_fd_sc_hd__inv_1 1]] \
        [regexp {ad=} [step5::kit_text $CDL sky130_fd_sc_hd__inv_1 1]]
} -result {1 1 0}

# the merge's fold
set SIZES_TEXT {# made by: x
set SIZES {}
dict set SIZES sulk_fa_hlm4_1 MP1 {W 1.18 L 0.15}
dict set SIZES sulk_fa_hlm4_1 MP21 {W 1.18 L 0.15}
dict set SIZES sulk_xxn2_1 MP1 {W 1.18 L 0.15}
dict set SIZES sulk_xxn2_1 MP6 {W 1.18 L 0.15}
dict set SIZES sulk_ha_1 MN1 {W 0.84 L 0.15}
dict set SIZES sulk_inv_st_1 MN1 {W 0.84 L 0.15}
}
proc part {cell l} {
    set s "# part\n"
    foreach d [concat $step5::CORE_DEVICES MP6] {append s "dict set SIZES $cell $d {W 1.00 L $l}\n"}
    return $s
}
proc read_sizes {text} {set SIZES {}; eval $text; return $SIZES}
test step5-fold {a part replaces its cell; the core goes to the half adder and the adders of the text, their other devices stay} -body {
    set s [read_sizes [step5::fold_sizes $SIZES_TEXT [dict create sulk_xxn2_1 [part sulk_xxn2_1 0.30]]]]
    list [dict get $s sulk_xxn2_1 MP6] [dict get $s sulk_fa_hlm4_1 MP1] [dict get $s sulk_fa_hlm4_1 MP21] \
        [dict get $s sulk_ha_1 MN1] [dict exists $s sulk_fa_hyb_1] [dict get $s sulk_inv_st_1 MN1]
} -result {{W 1.00 L 0.30} {W 1.00 L 0.30} {W 1.18 L 0.15} {W 1.00 L 0.30} 0 {W 0.84 L 0.15}}

test step5-fold-adder {an adder's part replaces it whole; one made with another core is an error} -body {
    set s [read_sizes [step5::fold_sizes $SIZES_TEXT [dict create sulk_xxn2_1 [part sulk_xxn2_1 0.30] \
        sulk_fa_hlm4_1 "[part sulk_fa_hlm4_1 0.30]dict set SIZES sulk_fa_hlm4_1 MP21 {W 1.18 L 0.25}\n"]]]
    list [dict get $s sulk_fa_hlm4_1 MP1] [dict get $s sulk_fa_hlm4_1 MP21] \
        [catch {step5::fold_sizes $SIZES_TEXT [dict create sulk_xxn2_1 [part sulk_xxn2_1 0.30] sulk_fa_hlm4_1 [part sulk_fa_hlm4_1 0.20]]} m] $m
} -result {{W 1.00 L 0.30} {W 1.18 L 0.25} 1 {the step-5 part of sulk_fa_hlm4_1 was made with another core than sulk_xxn2_1's (MP1)}}

test step5-fold-one-line {a device's old line goes, so each device has one line} -body {
    set t [step5::fold_sizes $SIZES_TEXT [dict create sulk_xxn2_1 [part sulk_xxn2_1 0.30]]]
    llength [regexp -all -inline -line {^dict set SIZES sulk_fa_hlm4_1 MP1 .*$} $t]
} -result 1

test step5-fold-comment {a comment over sizes that all went goes with them, others stay} -body {
    set text "# head\nset SIZES {}\n# old inv\ndict set SIZES sulk_inv_st_1 MN1 {W 0.84 L 0.15}\n# adder\ndict set SIZES sulk_fa_hlm4_1 MP21 {W 1.18 L 0.15}\n"
    set t [step5::fold_sizes $text [dict create sulk_inv_st_1 "dict set SIZES sulk_inv_st_1 MN1 {W 0.96 L 0.20}\n"]]
    list [regexp {# old inv} $t] [regexp {# head} $t] [regexp {# adder\ndict set SIZES sulk_fa_hlm4_1 MP21} $t] [regexp {# step 5: sulk_inv_st_1\ndict set SIZES sulk_inv_st_1 MN1 \{W 0.96 L 0.20\}} $t]
} -result {0 1 1 1}

test step5-fold-core {a half-adder part made with another core, or without the core's part, is an error} -body {
    list [catch {step5::fold_sizes $SIZES_TEXT [dict create sulk_xxn2_1 [part sulk_xxn2_1 0.30] sulk_ha_1 [part sulk_ha_1 0.20]]} m1] $m1 \
        [catch {step5::fold_sizes $SIZES_TEXT [dict create sulk_ha_1 [part sulk_ha_1 0.20]]} m2] $m2
} -result {1 {the step-5 part of sulk_ha_1 was made with another core than sulk_xxn2_1's (MP1)} 1 {a step-5 part of sulk_ha_1 and none of sulk_xxn2_1, whose core it takes}}

test step5-fold-garbled {a garbled part line is an error} -body {
    step5::fold_sizes $SIZES_TEXT [dict create sulk_inv_st_1 "dict set SIZES sulk_inv_st_1 MN1 {W x L 0.2}\n"]
} -returnCodes error -match glob -result {step-5 part of sulk_inv_st_1: unparsed line*}

test step5-answers {the answers of a report: the chosen point, the figures table, the misses} -body {
    set r "# x\n\n## Chosen point\n\nPoint p004, by the rule.\n\n| role |\n|---|\n\n| figure | chosen |\n|---|---|\n| a | 1 |\n\n## Misses\n\n- one\n- two\n\n## Next\n"
    list [string match "Point p004*| a | 1 |*- two*" [step5::answers_of $r x]] \
        [catch {step5::answers_of "## Chosen point\n\nx\n" x} m] $m
} -result {1 1 {step-5 report of x: no figures table}}

cleanupTests
