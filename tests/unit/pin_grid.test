package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks pin_grid.tcl]
set fx [file join $root tests cases pin_grid]

proc run {name} {
    if {[catch {check_pin_grid [file join $::fx $name]} r]} {
        return "ERROR: $r"
    }
    return $r
}

# committed cells
set lefs [lsort [glob -nocomplain -directory [file join $root cells] */*.lef]]
test pin_grid-cells-found {cells/*/*.lef finds at least one LEF} -body {
    expr {[llength $lefs] > 0}
} -result 1
foreach f $lefs {
    test pin_grid-cell-[file rootname [file tail $f]] "signal pins on the li1 grid in $f" -body {
        check_pin_grid $f
    } -result {}
}

test pin_grid-on {rects on a track point, at low and high edges, one off and one on in both orders} -body {
    run on_grid.lef
} -result {}
test pin_grid-x-off {x 0.235..0.405, 5 nm right of x 0.23, fails} -body {
    run x_off.lef
} -match glob -result {{*fx_xoff A: no li1 RECT covers a track point*}}
test pin_grid-x-off-low {x 0.055..0.225, 5 nm left of x 0.23, fails} -body {
    run x_off_low.lef
} -match glob -result {{*fx_xofflow A: no li1 RECT covers a track point*}}
test pin_grid-y-off {y 1.195..1.365, 5 nm above y 1.19, fails} -body {
    run y_off.lef
} -match glob -result {{*fx_yoff A: no li1 RECT covers a track point*}}
test pin_grid-met1-only {a signal pin with no li1 rect fails} -body {
    run met1_only.lef
} -match glob -result {{*fx_met1 A: no RECT on li1}}
test pin_grid-covers {the grid arithmetic at k = 0 and past it} -body {
    list [::pin_grid::covers 0.23 0.23 0.23 0.46] [::pin_grid::covers 0.2299995 0.2299995 0.23 0.46] \
        [::pin_grid::covers 0.2299 0.2299 0.23 0.46] [::pin_grid::covers -0.3 0.1 0.23 0.46] \
        [::pin_grid::covers 1.60 1.609 0.23 0.46] [::pin_grid::covers 1.60 1.61 0.23 0.46]
} -result {1 1 0 0 0 1}

foreach {name file pattern} {
    missing   no_such_file.lef {*no such file*}
    rect-word rect_word.lef    {*RECT with a non-number 'abc'*}
    no-macro  no_macro.lef     {*no MACRO*}
    no-end    no_end.lef       {*MACRO fx_open has no END fx_open*}
} {
    test pin_grid-error-$name "$file raises an error" -body {
        list [catch {check_pin_grid [file join $fx $file]} msg] $msg
    } -match glob -result [list 1 $pattern]
}

cleanupTests
