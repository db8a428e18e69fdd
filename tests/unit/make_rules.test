# a layout script that stops with an error fails `make build/mag/CELL.mag`, even over an old .mag
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]

test make_rules-script-error "a failing layout script fails the build and leaves no .mag" -body {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set dir [file join $root build test make_rules]
    file delete -force $dir
    file mkdir [file join $dir cells sulk_inv_st_1] [file join $dir build mag]
    foreach f {Makefile mk tech sizing} { file copy [file join $root $f] $dir }
    file copy [file join $root tests cases make_rules sulk_inv_st_1.tcl] [file join $dir cells sulk_inv_st_1]
    set mag [file join $dir build mag sulk_inv_st_1.mag]
    set f [open $mag w]; puts $f "magic"; close $f
    file mtime $mag 0
    set failed [catch {exec make -C $dir --no-print-directory build/mag/sulk_inv_st_1.mag 2>@1} out]
    list $failed [file exists $mag] [regexp {stops here} [exec cat [file join $dir build log mag_sulk_inv_st_1.log]]]
} -result {1 0 1}

cleanupTests
