package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set run [file join $root tests run.tcl]
set summary [file join $root tests summary.tcl]
set fx [file join $root tests cases runner]
set misses [file join $fx misses.txt]
# the runner writes build/test/STAGE.counts under its working directory, so it gets one of its own
set work [file join $root build test tmp runner-[pid]]
file delete -force $work
file mkdir $work

# {exitcode output} of a tclsh script run in $work
proc tcl_in_work {args} {
    set here [pwd]
    cd $::work
    set ch [open |[list [info nameofexecutable] {*}$args 2>@1] r]
    cd $here
    set out [string trimright [read $ch] \n]
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $msg"}]
    }
    return [list $code $out]
}

# {exitcode counts last-line} of the runner on one case folder
proc runner {dir {missfile ""}} {
    if {$missfile eq ""} { set missfile $::misses }
    set stage fx_$dir
    file delete [file join $::work build test $stage.counts]
    lassign [tcl_in_work $::run $stage [file join $::fx $dir] $missfile] code out
    set cf [file join $::work build test $stage.counts]
    if {[file exists $cf]} {
        set f [open $cf r]; set counts [string trim [read $f]]; close $f
    } else {
        set counts MISSING
    }
    return [list $code $counts [lindex [split [string trim $out] \n] end]]
}

proc output_of {dir} {
    return [lindex [tcl_in_work $::run fx_$dir [file join $::fx $dir] $::misses] 1]
}

test runner-pass {all pass: counts 2 0, exit 0} -body {
    runner pass
} -result {0 {2 0} {fx_pass: 2 passed, 0 failed}}
test runner-fail {one fails: counts 1 1, exit 1} -body {
    runner fail
} -result {1 {1 1} {fx_fail: 1 passed, 1 failed}}
test runner-miss {a listed failure is a MISS, not failed: exit 0} -body {
    list [runner miss] [regexp -line {^MISS runner_fx-miss-2 fails on purpose \(test case\)$} \
        [output_of miss]]
} -result {{0 {1 0} {fx_miss: 1 passed, 0 failed}} 1}
test runner-miss-passes {a listed test that passes fails} -body {
    runner misspass
} -result {1 {0 1} {fx_misspass: 0 passed, 1 failed}}
test runner-skip {an unlisted skip fails, a listed one is a MISS} -body {
    runner skip
} -result {1 {0 1} {fx_skip: 0 passed, 1 failed}}
test runner-crash {a file that stops before its summary fails} -body {
    runner crash
} -result {1 {1 2} {fx_crash: 1 passed, 2 failed}}
test runner-no-summary {a file that never calls cleanupTests fails} -body {
    runner nosummary
} -result {1 {1 1} {fx_nosummary: 1 passed, 1 failed}}
test runner-empty-dir {a folder with no .test file fails} -body {
    runner empty
} -result {1 {0 1} {fx_empty: 0 passed, 1 failed}}
test runner-misses-missing {a missing misses file fails} -body {
    runner pass [file join $fx no_such_misses.txt]
} -result {1 {2 1} {fx_pass: 2 passed, 1 failed}}
test runner-misses-garbled {a misses line with no reason fails} -body {
    runner miss [file join $fx misses_noreason.txt]
} -result {1 {1 2} {fx_miss: 1 passed, 2 failed}}
test runner-usage {no DIR: usage error, exit 2} -body {
    lindex [tcl_in_work $run fx_usage] 0
} -result 2

# summary.tcl
proc counts_file {name text} {
    set path [file join $::work $name]
    set f [open $path w]; puts $f $text; close $f
    return $path
}
test summary-sum {sums every stage, exit 0} -body {
    tcl_in_work $summary [counts_file a.counts "3 0"] [counts_file b.counts "4 0"]
} -result {0 {7 passed, 0 failed}}
test summary-failed {a failed stage fails} -body {
    tcl_in_work $summary [counts_file a.counts "3 0"] [counts_file c.counts "1 2"]
} -result {1 {4 passed, 2 failed}}
test summary-missing {a missing counts file counts as 1 failed} -body {
    lassign [tcl_in_work $summary [counts_file a.counts "3 0"] [file join $work none.counts]] code out
    list $code [lindex [split $out \n] end]
} -result {1 {3 passed, 1 failed}}
test summary-garbled {a garbled counts file counts as 1 failed} -body {
    lassign [tcl_in_work $summary [counts_file a.counts "3 0"] [counts_file g.counts "3 x"]] code out
    list $code [lindex [split $out \n] end]
} -result {1 {3 passed, 1 failed}}
test summary-none {no counts file named fails} -body {
    lassign [tcl_in_work $summary] code out
    list $code [lindex [split $out \n] end]
} -result {1 {0 passed, 1 failed}}

file delete -force $work
cleanupTests
