# signoff's [spice] options and tech/spice_options.spice give one gmin floor
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]

proc text_of {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}
# gmin of a TOML [spice] options line and of a deck's .option line; none, or two, is an error
proc toml_gmin {text} {
    set hits [regexp -all -inline -line {^options\s*=\s*"[^"]*\mgmin=(\S+?)(?:\s[^"]*)?"\s*$} $text]
    if {[llength $hits] != 2} { error "want one options line with gmin, found [expr {[llength $hits] / 2}]" }
    return [lindex $hits 1]
}
proc deck_gmin {text} {
    set hits [regexp -all -inline -line {^\.options?\s+gmin=(\S+)\s*$} $text]
    if {[llength $hits] != 2} { error "want one .option gmin line, found [expr {[llength $hits] / 2}]" }
    return [lindex $hits 1]
}

test spice_floor-agree {both files give gmin 1e-17} -body {
    set a [toml_gmin [text_of [file join $root signoff sulk.toml]]]
    set b [deck_gmin [text_of [file join $root tech spice_options.spice]]]
    list [expr {$a == $b}] [expr {$a == 1e-17}]
} -result {1 1}
test spice_floor-differ {unequal floors are told apart in both orders} -body {
    list [expr {[toml_gmin {options = "gmin=1e-15"}] == [deck_gmin ".option gmin=1e-17"]}] \
         [expr {[toml_gmin {options = "gmin=1e-17"}] == [deck_gmin ".option gmin=1e-15"]}]
} -result {0 0}
test spice_floor-missing {no gmin line is an error} -body {
    deck_gmin "* nothing\n"
} -returnCodes error -match glob -result {*found 0*}
test spice_floor-twice {two gmin lines are an error} -body {
    deck_gmin ".option gmin=1e-17\n.option gmin=1e-15\n"
} -returnCodes error -match glob -result {*found 2*}

source [file join $root sizing ngpipe.tcl]
test spice_floor-reader {the drivers' reader gives the deck's floor; no line or no file is an error} -body {
    set dir [file join $root build test spice_floor]
    file mkdir $dir
    set f [open [file join $dir none.spice] w]; puts $f "* nothing"; close $f
    list [ngpipe::floor [file join $root tech spice_options.spice]] \
        [catch {ngpipe::floor [file join $dir none.spice]}] [catch {ngpipe::floor [file join $dir missing.spice]}]
} -result {1e-17 1 1}

cleanupTests
