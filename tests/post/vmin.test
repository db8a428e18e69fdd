# sizing/vmin.tcl on ngspice, sulk_xxn2_1 at tt with inputs at 0.1 and 0.9 VDD
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing vmin.tcl]
set cases [file join $root tests cases vmin]

proc readf {f} {set h [open $f]; set s [read $h]; close $h; return $s}

# one ngspice session on a netlist ({} the schematic) in its own run folder; script sees $bench
proc session {name netlist script} {
    global root env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}
    upvar 1 bench bench
    set bench [vmin::bench_of sulk_xxn2_1 $netlist tt 0 $env(PDK_ROOT)]
    set dir [file join $root build test vmin $name]
    file delete -force $dir
    set rc [catch {
        vmin::open_bench $bench $dir $env(PDK_ROOT) [file join $root tech spice_options.spice]
        uplevel 1 $script
    } r opts]
    vmin::close_bench
    return -options $opts $r
}

proc brief {r} {list [dict get $r pass] [format %.2f [dict get $r worst]] [dict get $r at]}

test vmin-post-recovers {the schematic at 1.80 V, vector 01, pair started wrong: both outputs at their rails at 10 us} -body {
    lassign [session recovers {} {brief [vmin::recover_at $bench 1800 1]}] pass worst at
    list $pass [expr {$worst < $vmin::TOL}]
} -result {1 1}

test vmin-post-holds {a core whose feedback outdrives its pass devices holds the wrong state at 1.80 V} -body {
    set file [file join $cases sulk_xxn2_1_holds.cdl]
    set first [lindex [split [readf $file] \n] 0]
    list [string match {* test case: *feedback devices*stronger than its pass devices*holds a wrong state} $first] \
        [session holds $file {brief [vmin::recover_at $bench 1800 1]}]
} -result {1 {0 1.00 r_x}}

test vmin-post-settle {an output held at VDD/2 fails the walk and the recovery, not an error} -body {
    set file [file join $cases sulk_xxn2_1_midrail.cdl]
    session midrail $file {
        list [vmin::walk_at $bench 1800] [brief [vmin::recover_at $bench 1800 1]]
    }
} -result {0 {0 0.50 r_x}}

test vmin-post-garbled {a broken number in an answer stops the verdict} -body {
    set run {starts {0 1} expect {r_x 1 r_x_n 0}}
    vmin::verdict $run [readf [file join $cases rec_garbled.txt]] 1800
} -returnCodes error -result {ngspice: r_x is '1.7996.71e+00', not a number}

cleanupTests
