package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks lef_ports.tcl]
set fx [file join $root tests cases lef_ports]
set inv {name fix_inv ports {A VGND VNB VPB VPWR Y} inputs A functions {Y !A}}

test lef_ports-cells-found "the committed cells have LEF views to check" -body {
    llength [glob -nocomplain [file join $root cells * *.lef]]
} -match regexp -result {^[1-9][0-9]*$}

foreach lef [lsort [glob -nocomplain [file join $root cells * *.lef]]] {
    set name [file rootname [file tail $lef]]
    test lef_ports-$name "$name: LEF pins are its ports, with the kit's classes" -body {
        set cell {}
        source [file join $root cells $name cell.tcl]
        check_lef_ports $lef $cell
    } -result {}
}

test lef_ports-ok "a right LEF passes" -body { check_lef_ports $fx/inv_ok.lef $inv } -result {}
test lef_ports-vnb-power "VNB as POWER fails" -body {
    llength [check_lef_ports $fx/vnb_power.lef $inv]
} -result 1
test lef_ports-y-inout "an output written INOUT fails" -body {
    llength [check_lef_ports $fx/y_inout.lef $inv]
} -result 1
test lef_ports-extra-port "a port the LEF lacks fails" -body {
    check_lef_ports $fx/inv_ok.lef {name fix_inv ports {A B VGND VNB VPB VPWR Y} inputs {A B} functions {Y !A}}
} -result {{fix_inv: port B has no LEF pin}}
test lef_ports-no-use "a pin with no USE is an error" -body {
    check_lef_ports $fx/no_use.lef $inv
} -returnCodes error -match glob -result "*no DIRECTION or no USE*"
test lef_ports-missing "a missing LEF is an error" -body {
    check_lef_ports $fx/none.lef $inv
} -returnCodes error -match glob -result "*no such file*"
test lef_ports-wrong-macro "a LEF without the macro is an error" -body {
    check_lef_ports $fx/inv_ok.lef {name nokit_inv ports {A} inputs A functions {}}
} -returnCodes error -match glob -result "*no MACRO*"
cleanupTests
