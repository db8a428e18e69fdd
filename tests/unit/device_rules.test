package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks device_rules.tcl]
set fx [file join $root tests cases device_rules]

# violations, or "ERROR: message" when the check raises one
proc run {procname name} {
    if {[catch {$procname [file join $::fx $name]} r]} {
        return "ERROR: $r"
    }
    return $r
}
proc count {procname name} {
    set r [run $procname $name]
    if {[string match "ERROR: *" $r]} { return $r }
    return [llength $r]
}

# committed cells
set cdls [lsort [glob -nocomplain -directory [file join $root cells] */*.cdl]]
test device_rules-cells-found {cells/*/*.cdl finds at least one netlist} -body {
    expr {[llength $cdls] > 0}
} -result 1
foreach f $cdls {
    test device_rules-cell-[file rootname [file tail $f]] "device rules hold in $f" -body {
        check_devices $f
    } -result {}
}

# limits, just past and just on
test device_rules-ok-inv {nfet W 0.72, pfet W 0.84, L 0.15 pass} -body {
    run check_devices ok_inv.cdl
} -result {}
test device_rules-ok-forms {quoted expressions, continuation, u suffix, nf and m} -body {
    run check_devices ok_forms.cdl
} -result {}
test device_rules-nfet-total-0p715 {nfet total W 0.715 fails} -body {
    run check_devices nfet_total_0p715.cdl
} -match glob -result {{*nfet total W 0.715 um (W\*m) < 0.72 um}}
test device_rules-pfet-total-0p835 {pfet total W 0.835 fails} -body {
    run check_devices pfet_total_0p835.cdl
} -match glob -result {{*pfet total W 0.835 um (W\*m) < 0.84 um}}
test device_rules-nfet-finger-0p355 {nfet W 0.355 a device fails though m=3} -body {
    run check_devices nfet_finger_0p355.cdl
} -match glob -result {{*nfet finger W 0.355 um (W/nf) < 0.36 um}}
test device_rules-nfet-nf-0p355 {nfet W 0.71 nf=2: finger 0.355 and total 0.71 fail} -body {
    count check_devices nfet_nf_0p355.cdl
} -result 2
test device_rules-pfet-finger-0p415 {pfet W 0.415 a device fails though m=3} -body {
    run check_devices pfet_finger_0p415.cdl
} -match glob -result {{*pfet finger W 0.415 um (W/nf) < 0.42 um}}
test device_rules-l-0p145 {L 0.145 fails} -body {
    run check_devices l_0p145.cdl
} -match glob -result {{*nfet L 0.145 um < 0.15 um}}
test device_rules-lvt {an lvt nfet fails} -body {
    run check_devices lvt.cdl
} -match glob -result {{*model sky130_fd_pr__nfet_01v8_lvt is not allowed*}}
test device_rules-resistor {a kit resistor and a plain R fail} -body {
    count check_devices resistor.cdl
} -result 2
test device_rules-body {an nfet body off VNB fails} -body {
    run check_devices body_wrong.cdl
} -match glob -result {{*nfet body on VGND, not VNB}}
test device_rules-hierarchy {a subcircuit call is no device; an undefined cell fails} -body {
    run check_devices hierarchy.cdl
} -match glob -result {{*model nokit_inv_1 is not allowed*}}

# inputs it cannot judge raise an error, never an empty list
foreach {name file pattern} {
    missing  no_such_file.cdl {*no such file*}
    w-abc    w_abc.cdl        {*not a length in um: abc*}
    w-expr   w_expr.cdl       {*not a length in um: {2\*0.36}*}
    no-w     no_w.cdl         {*no W*}
    nosubckt no_subckt.cdl    {*no .subckt*}
    empty    empty.cdl        {*empty netlist*}
    unparsed unparsed.cdl     {*cannot parse*}
} {
    test device_rules-error-$name "$file raises an error" -body {
        list [catch {check_devices [file join $fx $file]} msg] $msg
    } -match glob -result [list 1 $pattern]
}

# flat extracted netlists
test device_rules-flat-ok {parallel fingers 0.36+0.36 and 0.42+0.42 merge and pass} -body {
    run check_devices_flat flat_ok.spice
} -result {}
test device_rules-flat-wirecap {Magic's two-node wiring capacitors are parasitics, not devices} -body {
    run check_devices_flat flat_wirecap.spice
} -result {}
test device_rules-flat-realcap {a capacitor with a model is a device, and not an allowed one} -body {
    llength [run check_devices_flat flat_realcap.spice]
} -result 1
test device_rules-flat-short {fingers 0.36+0.355 (nfet) and 0.415+0.42 (pfet)} -body {
    set r [run check_devices_flat flat_short.spice]
    set hits {}
    foreach pat {
        {*X1: nfet finger W 0.355 um (W/nf) < 0.36 um}
        {*X2: pfet finger W 0.415 um (W/nf) < 0.42 um}
        {*X0,X1: nfet gate A between VGND and Y: total W 0.715 um < 0.72 um}
        {*X2,X3: pfet gate A between VPWR and Y: total W 0.835 um < 0.84 um}
    } {
        lappend hits [llength [lsearch -all -glob $r $pat]]
    }
    list [llength $r] $hits
} -result {4 {1 1 1 1}}
test device_rules-flat-unmerged {fingers on different gates are not merged} -body {
    count check_devices_flat flat_unmerged.spice
} -result 2
test device_rules-flat-kit-units {w=720000u with no scale is 0.72 um} -body {
    run check_devices_flat flat_kit_units.spice
} -result {}
test device_rules-flat-scale {.option scale=5e-9: w=144 passes, l=29 (0.145 um) fails} -body {
    run check_devices_flat flat_scale.spice
} -match glob -result {{*nfet L 0.145 um < 0.15 um}}
foreach {name file pattern} {
    missing   no_such_file.spice  {*no such file*}
    unit-slip flat_unit_slip.spice {*unit slip*}
    hier      flat_hier.spice     {*should be flat*}
    w-abc     w_abc.cdl           {*not a number: abc*}
} {
    test device_rules-flat-error-$name "$file raises an error" -body {
        list [catch {check_devices_flat [file join $fx $file]} msg] $msg
    } -match glob -result [list 1 $pattern]
}

cleanupTests
