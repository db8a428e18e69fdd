# tests/unit/sizing_measure.test: sizing/measure.tcl (walk, plan, meas lines, parser, figures),
# on made-up ngspice answers.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing measure.tcl]

# A small adder-like node set: two outputs, an XOR/XNOR pair, one static module node.
set NODES {
    sum  {sum   {$a ^ $b ^ $c}                 out}
    cout {cout  {($a & $b) | ($c & ($a ^ $b))} out}
    xo   {x1.xo {$a ^ $b}                      xx}
    xn   {x1.xn {!($a ^ $b)}                   xx}
    nd   {x1.nd {!($a & $b)}                   mod}
}
set MODS {m1 {kind xor nodes {xo xn}} m2 {kind static nodes {nd}} m3 {kind tg nodes {sum}}}
set PLAN [measure::plan $NODES]
set NAMES [lmap m $PLAN {lindex $m 0}]

# Made-up answers: every node crosses at edge + 50 ps + its delay (rise or fall), 10-90 % in
# XX ps, samples at the rails, supply current -10 uA. Options change one thing.
proc answers {args} {
    global PLAN NODES
    set o [dict merge {sum_r 300e-12 sum_f 200e-12 cout_r 250e-12 cout_f 250e-12 xo_r 100e-12 xo_f 100e-12
        xn_r 100e-12 xn_f 100e-12 nd_r 60e-12 nd_f 40e-12 xx 80e-12 skew {} sample {}} $args]
    set v [dict create]
    foreach m $PLAN {
        lassign $m name kind k key
        switch -- $kind {
            iavg {dict set v iavg -1e-5}
            s {
                set e [measure::expect [lindex [dict get $NODES $key] 1] [lindex $measure::WALK $k]]
                set x [expr {$e * 1.8}]
                if {[dict get $o sample] ne "" && [lindex [dict get $o sample] 0] eq $name} {
                    set x [expr {$x + [lindex [dict get $o sample] 1]}]
                }
                dict set v $name $x
            }
            d - l - h {
                set up [measure::expect [lindex [dict get $NODES $key] 1] [lindex $measure::WALK $k]]
                set dl [dict get $o ${key}_[expr {$up ? "r" : "f"}]]
                if {[dict get $o skew] ne "" && [lindex [dict get $o skew] 0] == $k && $key eq "xo"} {
                    set dl [expr {$dl + [lindex [dict get $o skew] 1]}]
                }
                set t [expr {$k * 10e-9 + 50e-12 + $dl}]
                set half [expr {[dict get $o xx] / 2}]
                # rising: 10 % before the 50 % point, 90 % after; falling: the other way
                if {$kind eq "l"} {set t [expr {$up ? $t - $half : $t + $half}]}
                if {$kind eq "h"} {set t [expr {$up ? $t + $half : $t - $half}]}
                dict set v $name $t
            }
        }
    }
    return $v
}
proc text_of {v} {
    set s "ngspice 12 -> meas tran something\n"
    dict for {n x} $v {
        if {$n eq "iavg"} {append s "iavg                =  $x from=  1.000000e-08 to=  5.700000e-07\n"
        } else {append s "$n                  =  $x\n"}
    }
    return $s
}
proc figs {args} {
    global PLAN NODES MODS NAMES
    lassign [measure::parse [text_of [answers {*}$args]] $NAMES] v f
    return [measure::figures $PLAN $NODES $MODS $v $f]
}
proc ps {s} {format %.1f [expr {$s * 1e12}]}

test sizing_measure-walk {57 vectors from 0 to 0, each of the 56 ordered transitions once} -body {
    set w [measure::walk]
    set seen {}
    for {set i 1} {$i < [llength $w]} {incr i} {lappend seen [lindex $w [expr {$i-1}]]>[lindex $w $i]}
    list [llength $w] [lindex $w 0] [lindex $w end] [llength [lsort -unique $seen]] \
        [llength [lmap t $seen {expr {[string index $t 0] eq [string index $t 2] ? $t : [continue]}}]]
} -result {57 0 0 56 0}
test sizing_measure-bits {vector 6 is A=1 B=1 CIN=0; 8 is an error} -body {
    list [measure::bits 6] [catch {measure::bits 8}] [catch {measure::bits -1}]
} -result {{1 1 0} 1 1}
test sizing_measure-expect-garbled {a function that gives no 0/1 is an error} -body {
    measure::expect {$a + 2} 4
} -returnCodes error -match glob -result {*not 0 or 1*}
test sizing_measure-pwl {A's PWL starts at 0 and has two points a change of A} -body {
    set p [measure::pwl 2]
    set n 0
    for {set i 1} {$i < 57} {incr i} {
        if {(([lindex $measure::WALK [expr {$i-1}]] ^ [lindex $measure::WALK $i]) & 4)} {incr n}
    }
    set nums [string map {pwl( "" ) ""} $p]
    list [string range $p 0 3] [lrange $nums 0 1] [expr {([llength $nums] - 2) / 4 == $n}]
} -result {pwl( {0 0.0} 1}
test sizing_measure-plan-role {a node of an unknown role is an error} -body {
    measure::plan {sum {sum {$a} output}}
} -returnCodes error -match glob -result {*out|mod|xx*}
test sizing_measure-meas-lines {a delay, a 10 % crossing, a sample, the supply current} -body {
    set l [measure::meas_lines $PLAN $NODES]
    list [lsearch -inline $l "meas tran d_1_sum *"] [lsearch -inline $l "meas tran l_3_xo *"] \
        [lsearch -inline $l "meas tran s_0_sum *"] [lsearch -inline $l "meas tran h_3_xn *"] [lindex $l end]
} -result {{meas tran d_1_sum when v(sum)=0.9 td=1e-08 cross=1} {meas tran l_3_xo when v(x1.xo)=0.18 td=3e-08 cross=1} {meas tran s_0_sum find v(sum) at=9.5e-09} {meas tran h_3_xn when v(x1.xn)=1.62 td=3e-08 cross=1} {meas tran iavg avg i(vvdd) from=1e-08 to=5.7e-07}}

# ---- parser
test sizing_measure-parse-ok {answers parse; an unasked name is ignored} -body {
    lassign [measure::parse "d_1_sum  =  1.2e-08\nother = 3\niavg = -1e-05 from= 1e-08 to= 5.7e-07\n" {d_1_sum iavg}] v f
    list $v $f
} -result {{d_1_sum 1.2e-08 iavg -1e-05} {}}
test sizing_measure-parse-garbled {a value that is not a number is an error} -body {
    measure::parse "d_1_sum = 1.2e-0x8\n" {d_1_sum}
} -returnCodes error -match glob -result {*not a number*}
test sizing_measure-parse-nan {nan and inf, which Tcl takes for numbers, are errors} -body {
    list [catch {measure::parse "d_1_sum = nan\n" {d_1_sum}} m1] [catch {measure::parse "d_1_sum = -inf\n" {d_1_sum}} m2] \
        [lindex [measure::parse "d_1_sum = -.5e-3\n" {d_1_sum}] 0]
} -result {1 1 {d_1_sum -.5e-3}}
test sizing_measure-parse-garbled-tail {an answer with a garbled tail is an error} -body {
    measure::parse "iavg = -1e-05 frm= 1e-08\n" {iavg}
} -returnCodes error -match glob -result {*garbled*}
test sizing_measure-parse-missing {a needed answer missing is an error, never a zero} -body {
    measure::parse "d_1_sum = 1.2e-08\n" {d_1_sum d_2_sum}
} -returnCodes error -match glob -result {*no answer for 'd_2_sum'*}
test sizing_measure-parse-empty {no answer at all (ngspice said nothing) is an error} -body {
    measure::parse "" {iavg}
} -returnCodes error -match glob -result {*no answer*}
test sizing_measure-parse-twice {an answer given twice is an error} -body {
    measure::parse "d_1_sum = 1.2e-08\nd_1_sum = 1.3e-08\n" {d_1_sum}
} -returnCodes error -match glob -result {*twice*}
test sizing_measure-parse-failed {ngspice's failed measure is listed as failed} -body {
    measure::parse "Error: measure  d_1_sum  when(WHEN) : out of interval\n meas tran d_1_sum when v(sum)=0.9 td=1e-08 cross=1 failed!\n" {d_1_sum}
} -result {{} d_1_sum}
test sizing_measure-figures-failed {a failed measure the step needs: the step does not work, no figure} -body {
    lassign [measure::parse " meas tran d_1_sum when v(sum)=0.9 td=1e-08 cross=1 failed!\n" {d_1_sum}] v f
    measure::figures $PLAN $NODES $MODS $v $f
} -returnCodes error -match glob -result {does not work*d_1_sum*}

# ---- figures
test sizing_measure-figures {worst delay, power, PDP, errors, module metrics, XOR/XNOR margin} -body {
    set r [figs]
    list [ps [dict get $r delay]] [string match "SUM edge *" [dict get $r at]] [format %.1f [expr {[dict get $r power]*1e6}]] \
        [format %.3f [expr {[dict get $r pdp]*1e15}]] [dict get $r errors] [ps [dict get $r m1_metric]] \
        [format %.2f [dict get $r m2_metric]] [format %.2f [dict get $r m3_metric]] \
        [ps [dict get $r xx_worst]] [ps [dict get $r xx_margin]]
} -result {300.0 1 18.0 5.400 0 0.0 0.20 0.20 80.0 8.0}
test sizing_measure-worst-sum {worst delay: SUM slower than COUT} -body {
    dict get [figs sum_r 300e-12 sum_f 300e-12 cout_r 280e-12 cout_f 280e-12] at
} -match glob -result {SUM *}
test sizing_measure-worst-cout {worst delay: COUT slower than SUM (the other order)} -body {
    dict get [figs sum_r 280e-12 sum_f 280e-12 cout_r 300e-12 cout_f 300e-12] at
} -match glob -result {COUT *}
test sizing_measure-imbalance-rise {static module, rise slower than fall} -body {
    format %.3f [dict get [figs nd_r 60e-12 nd_f 40e-12] m2_metric]
} -result 0.200
test sizing_measure-imbalance-fall {static module, fall slower than rise (the other order)} -body {
    format %.3f [dict get [figs nd_r 40e-12 nd_f 60e-12] m2_metric]
} -result 0.200
test sizing_measure-skew-worst {xor module: the worst skew of all edges, xo late on one edge} -body {
    ps [dict get [figs skew {4 25e-12}] m1_metric]
} -result 25.0
test sizing_measure-skew-early {xor module: xo early on one edge counts the same (absolute)} -body {
    ps [dict get [figs skew {4 -25e-12}] m1_metric]
} -result 25.0
test sizing_measure-xx-at-limit {XOR/XNOR 10-90 % of 88 ps: at the limit, margin 0} -body {
    expr {abs([dict get [figs xx 88e-12] xx_margin]) < 1e-16}
} -result 1
test sizing_measure-xx-past {89 ps, just past the limit: margin -1 ps} -body {
    ps [dict get [figs xx 89e-12] xx_margin]
} -result -1.0
test sizing_measure-error-inside {an output 0.17 V off its rail (under 10 %) is no error} -body {
    dict get [figs sample {s_3_sum 0.17}] errors
} -result 0
test sizing_measure-error-past {an output 0.19 V off its rail (just past 10 %) is one error} -body {
    dict get [figs sample {s_3_sum -0.19}] errors
} -result 1
test sizing_measure-crossing-outside {a crossing after the next edge: the step does not work} -body {
    figs sum_r 10e-9
} -returnCodes error -match glob -result {does not work*outside*}
test sizing_measure-figures-missing {a plan's value missing from the answers is an error} -body {
    set v [answers]
    dict unset v iavg
    measure::figures $PLAN $NODES $MODS $v {}
} -returnCodes error -match glob -result {*no value for 'iavg'*}
test sizing_measure-power-sign {a supply current into the supply is an error} -body {
    set v [answers]
    dict set v iavg 1e-5
    measure::figures $PLAN $NODES $MODS $v {}
} -returnCodes error -match glob -result {*not drawn from the supply*}

cleanupTests
