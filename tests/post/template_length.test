# sulk_inv_st_1 redrawn at other gate lengths: Magic's full DRC and the pin-access check
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks pin_access.tcl]

set cell sulk_inv_st_1
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set magic [list magic -dnull -noconsole -rcfile $rc]
# a lone cell has no taps: these rules are the kit's, judged by signoff's drc with taps placed
set tap_rules {nwell.4 LU.2 LU.3}

# a scratch tree whose sizes give the cell's devices the lengths of l: one length, or device -> L
proc tree {cell l {name ""}} {
    global root
    set dir [file join $root build test length [expr {$name eq "" ? $l : $name}]]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach d {tech sizing} { file copy [file join $root $d] $dir }
    file copy [file join $root cells $cell] [file join $dir cells]
    set path [file join $dir sizing sizes.tcl]
    set f [open $path]; set text [read $f]; close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp "^dict set SIZES $cell (M\[NP\]\\d+) \\{W (\[0-9.\]+) L \[0-9.\]+\\}$" $line -> dev w]} {
            set len [expr {[llength $l] == 1 ? $l : ([dict exists $l $dev] ? [dict get $l $dev] : "")}]
            if {$len ne ""} { set line "dict set SIZES $cell $dev {W $w L $len}"; incr n }
        }
        lappend out $line
    }
    if {$n == 0} { error "no $cell device in $path" }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
    return $dir
}

proc draw {dir {cell sulk_inv_st_1}} {
    global magic
    set old [pwd]; cd $dir
    set r [catch {exec {*}$magic cells/$cell/$cell.tcl > draw.log 2>@1} msg]
    cd $old
    if {$r || ![file exists [file join $dir build mag $cell.mag]]} { error "drawing failed: see $dir/draw.log" }
}

# rule -> count of Magic's full DRC, from tech/drc_count.tcl; no total line is an error
proc drc {dir {cell sulk_inv_st_1}} {
    global magic root
    set r [catch {exec env CELL=$cell MAGDIR=[file join $dir build mag] {*}$magic [file join $root tech drc_count.tcl] 2>@1} out]
    if {![regexp -line "^DRC_TOTAL $cell (\\d+)$" $out -> total]} { error "no DRC total: $out" }
    set rules {}
    set sum 0
    foreach {- why n} [regexp -all -inline -line {^DRC: (.*) \((\d+)\) first at} $out] {
        regexp {\(([^()]+)\)\s*$} $why -> rule
        dict incr rules $rule $n
        incr sum $n
    }
    if {$sum != $total} { error "DRC lines add to $sum, total $total" }
    return $rules
}

proc lef {dir {cell sulk_inv_st_1}} {
    global magic root
    file copy -force [file join $dir build mag $cell.mag] [file join $dir cells $cell]
    set old [pwd]; cd $dir
    set r [catch {exec env CELL=$cell {*}$magic tech/lef_write.tcl > lef.log 2>@1}]
    cd $old
    set path [file join $dir build lef $cell.lef]
    if {$r || ![file exists $path]} { error "no LEF: see $dir/lef.log" }
    return $path
}

foreach l {0.20 0.50} {
    test template_length-$l "$cell drawn at L $l: no DRC fault but the lone cell's taps, every pin reached" -body {
        set dir [tree $cell $l]
        draw $dir
        set bad [dict filter [drc $dir] script {rule n} { expr {$rule ni $::tap_rules} }]
        set r [::pin_access::check [lef $dir] $cell [file join $dir pa]]
        puts [::pin_access::report $r]
        list $bad [dict get $r unreachable]
    } -result {{} {}}
}

# the XOR core a length a role: pass, stack, feedback and inverters apart
set roles {MN4 0.5 MN5 0.5 MN3 0.18 MP5 0.25 MN1 0.25 MN2 0.35 MP3 0.20 MP4 0.20 MN6 0.18 MP7 0.18}
test template_length-roles "sulk_xxn2_1 with a length a role: no DRC fault but the taps, every pin reached" -body {
    set dir [tree sulk_xxn2_1 $roles roles]
    draw $dir sulk_xxn2_1
    set bad [dict filter [drc $dir sulk_xxn2_1] script {rule n} { expr {$rule ni $::tap_rules} }]
    set r [::pin_access::check [lef $dir sulk_xxn2_1] sulk_xxn2_1 [file join $dir pa]]
    puts [::pin_access::report $r]
    list $bad [dict get $r unreachable]
} -result {{} {}}

test template_length-past {L 0.51 and 0.145 are refused for their length} -body {
    set out {}
    foreach l {0.51 0.145} {
        set dir [tree $cell $l]
        set refused [catch {draw $dir}]
        set f [open [file join $dir draw.log]]; set log [read $f]; close $f
        lappend out $refused [regexp "L $l um is outside" $log]
    }
    set out
} -result {1 1 1 1}

cleanupTests
