# one leakage figure of sizing step 5 repeated by a plain deck, at gmin 1e-17 and 1e-19
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cell sulk_inv_st_1
set tol 0.02

proc readf {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# the chosen point's mean supply leakage at tt 100 C from the cell's step-5 answers
proc reported {text cell} {
    set at [string first "\n### $cell\n" $text]
    if {$at < 0} { error "no step-5 answers of $cell in sizing/report.md" }
    set rest [string range $text $at end]
    if {![regexp {\n\| mean supply leakage, tt 100 C \(pA\) \| ([^ |]+) \|} $rest -> v]} {
        error "no leakage row for $cell"
    }
    if {![string is double -strict $v] || $v <= 0} { error "leakage '$v' is not a number above 0" }
    return $v
}

# the schematic with each device in its two drawn fingers
proc fingers {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^X} $line]} {
            if {![regsub { nf=1 } $line { nf=2 } line]} { error "no nf=1 on: $line" }
            incr n
        }
        lappend out $line
    }
    if {$n == 0} { error "no device" }
    return [join $out \n]
}

# mean of I(VPWR) + I(VPB) over A = 0 and A = VDD, tt 100 C, 1.80 V
proc leakage {dir gmin} {
    global env cell root
    set deck "* $cell leakage, plain deck\n"
    append deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck ".option gmin=$gmin abstol=1e-16\n.temp 100\n.include cell.spice\n"
    append deck "vpwr pwr 0 1.8\nvpb pb 0 1.8\nva a 0 0\n"
    append deck "x1 a 0 0 pb pwr y $cell\n"
    append deck ".control\nset num_threads=1\nop\nprint i(vpwr) i(vpb)\nalter va dc=1.8\nop\nprint i(vpwr) i(vpb)\nquit\n.endc\n.end\n"
    set f [open [file join $dir deck.cir] w]; puts -nonewline $f $deck; close $f
    # the schematic's ad, as, pd and ps read the instance's own W and nf, as in HSPICE
    set f [open [file join $dir .spiceinit] w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck"; close $f
    set old [pwd]; cd $dir
    set rc [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $old
    if {$rc} { error "ngspice failed: $err (see $dir/ngspice.log)" }
    set got [regexp -all -inline -line {^i\((vpwr|vpb)\) = (\S+)$} [readf [file join $dir ngspice.log]]]
    if {[llength $got] != 12} { error "want 4 currents, found [expr {[llength $got] / 3}] (see $dir/ngspice.log)" }
    set sum 0.0
    foreach {- - i} $got {
        if {![string is double -strict $i]} { error "current '$i' is not a number" }
        set sum [expr {$sum - $i}]
    }
    return [expr {$sum / 2.0 * 1e12}]
}

foreach gmin {1e-17 1e-19} {
    test step5_repeat-leakage-$gmin "$cell's mean leakage at tt 100 C, step 5's chosen point, within 2 % at gmin $gmin" -body {
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        set want [reported [readf [file join $root sizing report.md]] $cell]
        set dir [file join $root build test step5_repeat $gmin]
        file delete -force $dir; file mkdir $dir
        set f [open [file join $dir cell.spice] w]
        puts $f [fingers [readf [file join $root cells $cell $cell.cdl]]]
        close $f
        set got [leakage $dir $gmin]
        puts "$cell: [format %.3f $got] pA against [format %.3f $want] pA in the report"
        expr {abs($got - $want) / $want <= $tol}
    } -result 1
}

test step5_repeat-reader {a report without the cell, or with a garbled figure, is an error} -body {
    list [catch {reported "## x\n" $cell}] \
         [catch {reported "\n### $cell\n\n| mean supply leakage, tt 100 C (pA) | 1.2.3 | 4 |\n" $cell}] \
         [reported "\n### $cell\n\n| mean supply leakage, tt 100 C (pA) | 19.4 | 24.6 |\n" $cell]
} -result {1 1 19.4}

cleanupTests
