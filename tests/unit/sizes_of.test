package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tmp [file join $root build test sizes_of]
file delete -force $tmp
file mkdir $tmp
source [file join $root sizing limits.tcl]

# copies of sizes_of.tcl and limits.tcl beside a test sizes.tcl (none for "-"), sourced in a
# child interpreter
proc scratch {name sizes} {
    global root tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    foreach f {sizes_of.tcl limits.tcl} {file copy -force [file join $root sizing $f] $dir}
    if {$sizes ne "-"} {
        set h [open [file join $dir sizes.tcl] w]
        puts $h "set SIZES {}\n$sizes"
        close $h
    }
    set i [interp create]
    $i eval [list source [file join $dir sizes_of.tcl]]
    return $i
}
proc um {x} {format %.3f $x}

# committed sizes
source [file join $root sizing sizes_of.tcl]
test sizes_of-inv {the Schmitt inverter's six devices} -body {
    lsort [dict keys [sizes_of sulk_inv_st_1]]
} -result {MN1 MN2 MN3 MP1 MP2 MP3}
test sizes_of-finger-n {one nfet finger is half the nfet W} -body {
    lassign [finger_of sulk_inv_st_1 {MN1 MN2 MN3}] finger l
    expr {$finger == [dict get [sizes_of sulk_inv_st_1] MN1 W] / 2.0 && $l == [dict get [sizes_of sulk_inv_st_1] MN1 L]}
} -result 1
test sizes_of-unknown-cell {an unknown cell is an error} -body {
    sizes_of sulk_nokit_1
} -returnCodes error -match glob -result {*no cell sulk_nokit_1*}
test sizes_of-unknown-device {a device the cell lacks is an error} -body {
    finger_of sulk_inv_st_1 {MN1 MN9}
} -returnCodes error -match glob -result {*has no device MN9*}
test sizes_of-no-device {an empty device list is an error} -body {
    finger_of sulk_inv_st_1 {}
} -returnCodes error -match glob -result {*no device named*}

# the file
test sizes_of-missing {a missing sizes.tcl is an error} -body {
    set i [scratch missing -]
    $i eval {sizes_of sulk_inv_st_1}
} -cleanup {interp delete $i} -returnCodes error -match glob -result {*no file*sizes.tcl}
test sizes_of-own-folder {sizes.tcl is found beside sizes_of.tcl, not in the working folder} -body {
    set i [scratch own {dict set SIZES t MN1 {W 0.90 L 0.15}}]
    set here [pwd]
    cd [file join $root tests]
    set r [$i eval {sizes_of t}]
    cd $here
    set r
} -cleanup {interp delete $i} -result {MN1 {W 0.90 L 0.15}}
test sizes_of-garbled {an entry without L is an error} -body {
    set i [scratch garbled {dict set SIZES t MN1 {W 0.90}}]
    $i eval {sizes_of t}
} -cleanup {interp delete $i} -returnCodes error -match glob -result {*t MN1: no L*}

# unequal devices, both orders
set i [scratch unequal {
    dict set SIZES t MN1 {W 0.84 L 0.15}
    dict set SIZES t MN2 {W 0.86 L 0.15}
    dict set SIZES t MN3 {W 0.84 L 0.18}
    dict set SIZES t MN4 {W 0.84 L 0.15}
    dict set SIZES t XM1 {W 0.84 L 0.15}
}]
test sizes_of-equal {equal devices give one finger} -body {
    $i eval {finger_of t {MN1 MN4}}
} -result {0.42 0.15}
test sizes_of-unequal-w-ab {unequal W, the odd device last} -body {
    $i eval {finger_of t {MN1 MN2}}
} -returnCodes error -match glob -result {*t MN2 draws W 0.86 L 0.15, unlike MN1*}
test sizes_of-unequal-w-ba {unequal W, the odd device first} -body {
    $i eval {finger_of t {MN2 MN1 MN4}}
} -returnCodes error -match glob -result {*t MN1 draws W 0.84 L 0.15, unlike MN2*}
test sizes_of-unequal-l-ab {unequal L, the odd device last} -body {
    $i eval {finger_of t {MN4 MN3}}
} -returnCodes error -match glob -result {*t MN3 draws W 0.84 L 0.18, unlike MN4*}
test sizes_of-unequal-l-ba {unequal L, the odd device first} -body {
    $i eval {finger_of t {MN3 MN4}}
} -returnCodes error -match glob -result {*t MN4 draws W 0.84 L 0.15, unlike MN3*}
test sizes_of-row {groups of one row: one finger W, a length a group} -body {
    $i eval {row_of t {{MN1 MN4} MN3}}
} -result {0.42 {0.15 0.18}}
test sizes_of-row-w-ab {a row whose last group is wider is an error} -body {
    $i eval {row_of t {MN1 MN2}}
} -returnCodes error -match glob -result {*t MN2 has finger W 0.43 um, the row's is 0.42 um*}
test sizes_of-row-w-ba {a row whose first group is wider is an error} -body {
    $i eval {row_of t {MN2 MN1}}
} -returnCodes error -match glob -result {*t MN1 has finger W 0.42 um, the row's is 0.43 um*}
test sizes_of-row-empty {a row with no group is an error} -body {
    $i eval {row_of t {}}
} -returnCodes error -match glob -result {*no group named*}
test sizes_of-not-mos {a device that is neither MN nor MP is an error} -body {
    $i eval {finger_of t {XM1}}
} -returnCodes error -match glob -result {*not an MN or MP device*}
interp delete $i

# each limit of sizing/limits.tcl, at it and just past it
set nleast $limits::NFET_DRAWN_FINGER
set pleast [dict get $limits::RULE_FINGER p]
set nmost [dict get $limits::ROW_FINGER n]
set pmost [dict get $limits::ROW_FINGER p]
set k $limits::FINGERS
set lmin $limits::L_MIN
set lmax $limits::L_MAX
foreach {name dev w l why} [list \
    n-least-at   MN1 [um [expr {$k*$nleast}]]        $lmin {} \
    n-least-past MN1 [um [expr {$k*$nleast - 0.01}]] $lmin {under the least drawn finger} \
    n-row-at     MN1 [um [expr {$k*$nmost}]]         $lmin {} \
    n-row-past   MN1 [um [expr {$k*$nmost + 0.01}]]  $lmin {wider than the row} \
    p-least-at   MP1 [um [expr {$k*$pleast}]]        $lmin {} \
    p-least-past MP1 [um [expr {$k*$pleast - 0.01}]] $lmin {under the least drawn finger} \
    p-row-at     MP1 [um [expr {$k*$pmost}]]         $lmin {} \
    p-row-past   MP1 [um [expr {$k*$pmost + 0.01}]]  $lmin {wider than the row} \
    l-min-past   MN1 [um [expr {$k*$nleast}]] [um [expr {$lmin - 0.005}]] {is outside} \
    l-max-at     MN1 [um [expr {$k*$nleast}]] $lmax {} \
    l-max-past   MN1 [um [expr {$k*$nleast}]] [um [expr {$lmax + 0.005}]] {is outside} \
] {
    test sizes_of-limit-$name "$dev W $w L $l: [expr {$why eq {} ? {taken} : $why}]" -body {
        set i [scratch $name "dict set SIZES t $dev {W $w L $l}"]
        set code [catch {$i eval [list finger_of t $dev]} r]
        interp delete $i
        if {$why eq ""} {
            expr {$code == 0 && [lindex $r 0] == $w / $k && [lindex $r 1] == $l ? "ok" : "$code $r"}
        } else {
            expr {$code == 1 && [string match "finger_of: t $dev: *$why*" $r] ? "ok" : "$code $r"}
        }
    } -result ok
}

cleanupTests
