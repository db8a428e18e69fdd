package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing ngpipe.tcl]

set dir [file join $root build test ngpipe]
file delete -force $dir
file mkdir $dir
file copy [file join $root tests cases ngpipe undefined_param.cir] $dir
set h [open [file join $dir .spiceinit] w]; puts $h "set ngbehavior=hsa\nset num_threads=1"; close $h

proc session {lines {max 20000}} {
    global dir
    set h [ngpipe::start $dir]
    set rc [catch {ngpipe::run $h $lines $max} r]
    ngpipe::stop $h
    list $rc [string trim [regsub -all {ngspice \d+ -> } $r {}]]
}

test ngpipe-echo {a line's answer, up to the marker} -body {
    lindex [split [lindex [session {{echo hello}}] 1] \n] end-1
} -result hello

test ngpipe-asks {a deck ngspice asks about fails at once, with the question} -body {
    session {{source undefined_param.cir}}
} -result {1 {ngspice asks 'Numparam expansion errors: Run Spice anyway? y/n ?'}}

test ngpipe-max {more lines than the bound fails} -body {
    session {{echo 1} {echo 2} {echo 3} {echo 4}} 3
} -match glob -result {1 {no @@done 1@@ within 3 lines}}

test ngpipe-ended {ngspice that quits before the marker fails} -body {
    session {quit}
} -result {1 {ngspice ended before @@done 1@@}}

cleanupTests
