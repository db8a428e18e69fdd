package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks pin_access.tcl]
set cases [file join $root tests cases pin_access]
set work [file join $root build test pin_access_unit]
file delete -force $work
file mkdir $work

proc case {name} { return [file join $::cases $name] }

proc kit_lef {} { return [dict get [::pin_access::platform] kit] }

# the check's command line under another PATH: {exit_code output}
proc cli {path args} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set code 0
    try {
        set script [file join $::root checks pin_access.tcl]
        set out [exec [info nameofexecutable] $script {*}$args 2>@1]
    } trap CHILDSTATUS {out opts} {
        set code [lindex [dict get $opts -errorcode] 2]
    } finally {
        set ::env(PATH) $saved
    }
    return [list $code $out]
}

# a folder holding one stub openroad that runs the given shell line
proc stub {name line} {
    set dir [file join $::work stub_$name]
    file mkdir $dir
    set f [open [file join $dir openroad] w]
    puts $f "#!/bin/sh\n$line"
    close $f
    file attributes [file join $dir openroad] -permissions 0755
    return $dir
}

proc counts {result} {
    set rows {}
    dict for {pin by_orient} [dict get $result pins] {
        dict for {orient r} $by_orient { lappend rows [list $pin $orient [dict get $r count]] }
    }
    return $rows
}

proc near {got want} {
    foreach g $got w $want {
        if {$g eq "" || $w eq "" || abs($g - $w) > 1e-6} { return "$got differs from $want" }
    }
    return ok
}

# cases
test pin_access-xxn2-before {the pre-redraw sulk_xxn2_1 fails on X and X_N in both rows} -body {
    lassign [cli $env(PATH) [case sulk_xxn2_1_before.lef] sulk_xxn2_1 [file join $work xxn2]] \
        code out
    list $code [regexp -all -inline -line {^sulk_xxn2_1 \S+ \S+: (?:\d+|no) access.*$|FAIL.*$} \
        $out]
} -match glob -result {1 {{sulk_xxn2_1 A R0: 1 access*} {sulk_xxn2_1 A MX: 1 access*}\
    {sulk_xxn2_1 B R0: 1 access*} {sulk_xxn2_1 B MX: 1 access*}\
    {sulk_xxn2_1 X R0: no access point (DRT-0073)} {sulk_xxn2_1 X MX: no access point (DRT-0073)}\
    {sulk_xxn2_1 X_N R0: no access point (DRT-0073)} {sulk_xxn2_1 X_N MX: no access point (DRT-0073)}\
    {FAIL: no access point for X R0, X MX, X_N R0, X_N MX}}}

test pin_access-kit-xor2 {the kit's xor2_1, read from the merged LEF, passes and blocks no track} -body {
    set r [::pin_access::check [kit_lef] sky130_fd_sc_hd__xor2_1 [file join $work xor2_1]]
    list [dict get $r unreachable] [counts $r] [dict values [dict get $r shares]]
} -result {{} {{A R0 1} {A MX 1} {B R0 1} {B MX 1} {X R0 1} {X MX 1}} {0.0 0.0 0.0 0.0 0.0 0.0}}

test pin_access-one {a pin with exactly one access point in each row passes} -body {
    lassign [cli $env(PATH) [case one_access.lef] fx_one [file join $work one]] code out
    list $code [regexp -all -inline -line {^fx_one A.*$|PASS.*$} $out]
} -result {0 {{fx_one A R0: 1 access point(s) (candidates 1, valid via 1, valid planar 0)}\
    {fx_one A MX: 1 access point(s) (candidates 1, valid via 1, valid planar 0)}\
    {PASS: every signal pin has an access point in R0 and MX}}}

test pin_access-unreachable {one access point passes, none fails, in either row} -body {
    lmap pair {{1 1} {1 0} {0 1} {2 1}} {
        lassign $pair r0 mx
        ::pin_access::unreachable [dict create A [dict create R0 [dict create count $r0] \
            MX [dict create count $mx]]]
    }
} -result {{} {{A MX}} {{A R0}} {}}

# blockage
test pin_access-blockage-hand {the pre-redraw sulk_xxn2_1's track blockage against a hand count} -body {
    set survey [::pin_access::survey [case sulk_xxn2_1_before.lef] sulk_xxn2_1 \
        [file join $work blockage]]
    set shares [::pin_access::track_blockage $survey]
    # cell 0 to 8.28; a shape counts when its y-range meets (y - 0.21, y + 0.21), its x-range grown
    # by 0.14 and clipped to 0..8.28
    # 0.51: obs 0.135-2.825 and 2.995-7.525 (y 0.38-0.61) give 0-2.965 and 2.855-7.665, the rest
    #   lies inside, so 7.665
    # 0.85: B 1.975-2.265 and obs 2.535-3.745 give 1.835-3.885 (2.05), obs 5.295-5.585 0.57
    # 1.19: B 0.595-6.605 gives 0.455-6.745 (6.29), A 7.235-7.525 gives 7.095-7.665 (0.57)
    # 1.53: A 0.135-7.525 (y 1.525-1.755) gives 0-7.665
    # 1.87: the same A strap, 7.665
    # 2.21: obs 0.135-2.265 and 2.995-6.605 (y 2.11-2.34) give 0-2.405 and 2.855-6.745 (3.89)
    set hand [list [expr {7.665 / 8.28}] [expr {(2.05 + 0.57) / 8.28}] \
        [expr {(6.29 + 0.57) / 8.28}] [expr {7.665 / 8.28}] [expr {7.665 / 8.28}] \
        [expr {(2.405 + 3.89) / 8.28}]]
    list [dict keys $shares] [near [dict values $shares] $hand] \
        [near [lindex [::pin_access::greatest $shares] 1] [expr {7.665 / 8.28}]]
} -result {{0.51 0.85 1.19 1.53 1.87 2.21} ok ok}

test pin_access-blockage-edge {a shape edge at y + 0.21 leaves the track free, 1 nm inside blocks} -body {
    # track 0.51 in a 0.92 um cell; the shape's x 0 to 0.1 grows to 0 to 0.24
    list [dict get [::pin_access::blockage 920 {{0 720 100 800}} 1000] 0.51] \
        [dict get [::pin_access::blockage 920 {{0 719 100 800}} 1000] 0.51] \
        [dict get [::pin_access::blockage 920 {{0 220 100 300}} 1000] 0.51] \
        [dict get [::pin_access::blockage 920 {{0 220 100 301}} 1000] 0.51]
} -result [list 0.0 [expr {240 / 920.0}] 0.0 [expr {240 / 920.0}]]

test pin_access-greatest {the greatest share is picked in either order} -body {
    list [::pin_access::greatest {0.51 0.2 0.85 0.7}] [::pin_access::greatest {0.51 0.7 0.85 0.2}]
} -result {{0.85 0.7} {0.51 0.7}}

# errors
foreach {name file macro pattern} {
    missing-lef  no_such_file.lef   fx_one                 {*no such file*}
    no-macro     no_macro.lef       fx_one                 {*no MACRO fx_one in*}
    other-macro  one_access.lef     fx_two                 {*no MACRO fx_two in*}
    garbled      garbled.lef        fx_garbled             {*ERROR ODB-0292*garbled.lef*}
    kit-name     kit_name.lef       sky130_fd_sc_hd__inv_1 {*is also a kit cell*}
} {
    test pin_access-error-$name "$file, macro $macro, is an error" -body {
        list [catch {::pin_access::check [case $file] $macro [file join $work $name]} msg] $msg
    } -match glob -result [list 1 $pattern]
}

test pin_access-error-no-openroad {with no openroad on PATH the command line exits 2} -body {
    set path [lmap dir [split $env(PATH) :] {
        if {[file executable [file join $dir openroad]]} { continue }
        set dir
    }]
    cli [join $path :] [case one_access.lef] fx_one [file join $work no_openroad]
} -match glob -result {2 {*openroad is not on PATH*}}

foreach {name line pattern} {
    crash  {kill -KILL $$}   {2 {*openroad ended with signal SIGKILL in the survey*}}
    silent {exit 0}          {2 {*survey gives no dbu*}}
} {
    test pin_access-error-openroad-$name "an openroad that runs '$line' is an error" -body {
        cli [stub $name $line]:$env(PATH) [case one_access.lef] fx_one [file join $work $name]
    } -match glob -result $pattern
}

test pin_access-error-flow-home {FLOW_HOME unset is an error} -body {
    set saved $env(FLOW_HOME)
    unset env(FLOW_HOME)
    try {
        list [catch {::pin_access::check [case one_access.lef] fx_one [file join $work flow]} msg] $msg
    } finally {
        set env(FLOW_HOME) $saved
    }
} -result {1 {pin_access: FLOW_HOME is not set}}

test pin_access-read-access {a DRT-0073 on another terminal, or no count line, is an error} -body {
    list [catch {::pin_access::read_access "exit 1" \
            "\[ERROR DRT-0073\] No access point for u1/X (fx).\n" u0 X} msg] $msg \
        [catch {::pin_access::read_access 0 "#stdCellPinCnt = 1\n" u0 X} msg] $msg \
        [::pin_access::read_access "exit 1" "\[ERROR DRT-0073\] No access point for u0/X (fx).\n" u0 X]
} -result [list 1 {pin_access: openroad ended with exit 1 on u0/X: [ERROR DRT-0073] No access point\
    for u1/X (fx).} 1 {pin_access: no single PA_ACCESS line for u0/X} {count 0}]

cleanupTests
