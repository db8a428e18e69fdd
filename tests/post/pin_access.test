package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests post cells.tcl]
source [file join $root checks pin_access.tcl]

proc sites {survey} {
    expr {[lindex [dict get $survey size] 0] / [lindex [dict get $survey site] 0]}
}

foreach name $cells {
    test pin_access-$name "$name: every signal pin has an access point in R0 and MX" -body {
        set work [file join $root build test pin_access $name]
        file delete -force $work
        set result [::pin_access::check [file join $root build lef $name.lef] $name $work]
        puts [::pin_access::report $result]
        puts "$name: [sites [::pin_access::survey [file join $root build lef $name.lef] $name $work]] sites"

        # beside the kit's nearest cells
        set kit_lef [dict get [::pin_access::platform] kit]
        set cell {}
        source [file join $root cells $name cell.tcl]
        foreach kit_cell [dict get $cell nearest] {
            set survey [::pin_access::survey $kit_lef $kit_cell [file join $work $kit_cell]]
            puts [::pin_access::blockage_line $kit_cell [::pin_access::track_blockage $survey]]
            puts "$kit_cell: [sites $survey] sites"
        }
        dict get $result unreachable
    } -result {}
}
cleanupTests
