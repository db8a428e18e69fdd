package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]

# output of make in the repository top; exit 1 is make -q's "not up to date"
proc make_out {args} {
    global root env
    if {[auto_execok make] eq ""} {error "make not found"}

    # an outer make's flags and level would leak into the child
    set saved [array get env]
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {unset -nocomplain env($v)}
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        set env(PDK_ROOT) [file join $root build no_pdk]
    }
    set rc [catch {exec make -C $root {*}$args 2>@1} out opts]
    array unset env
    array set env $saved

    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "make $args failed: $out"
        }
    }
    return $out
}

proc default_goal {out} {
    set goals [regexp -all -inline -line {^\.DEFAULT_GOAL := (\S*)$} $out]
    if {[llength $goals] != 2} {error "[expr {[llength $goals] / 2}] .DEFAULT_GOAL lines in make -p"}
    return [lindex $goals 1]
}

test make_goal-default {make's default goal is all} -body {
    default_goal [make_out -p -q -f Makefile]
} -result all

test make_goal-all-signs-off {make -n all reaches signoff run signoff/sulk.toml} -body {
    regexp -line {^signoff run signoff/sulk\.toml( |$)} [make_out -n all]
} -result 1

test make_goal-bare {a bare make -n reaches signoff run signoff/sulk.toml} -body {
    regexp -line {^signoff run signoff/sulk\.toml( |$)} [make_out -n]
} -result 1

test make_goal-parse {the goal is read from make -p's own line, and a missing line fails} -body {
    list [default_goal "x := 1\n.DEFAULT_GOAL := cdl\ny := 2"] \
        [catch {default_goal "x := 1"} msg] $msg
} -result {cdl 1 {0 .DEFAULT_GOAL lines in make -p}}

cleanupTests
