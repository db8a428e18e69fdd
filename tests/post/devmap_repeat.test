package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set run [file join $root build test devmap_repeat]
set TOL 0.02

# the point, written out here apart from sizing/devmap.tcl: a 0.42 um nfet finger at L 0.18 um,
# drain and source areas as the schematics give them
set W 0.42
set L 0.18
set AREA [expr {$W * 0.29}]
set PERIMETER [expr {2 * ($W + 0.29)}]

proc readf {f} {
    if {![file readable $f]} {error "$f: missing"}
    set h [open $f]; set s [read $h]; close $h; return $s
}

# one cell of a table of the committed report, found by its heading
proc report_cell {text heading l w} {
    set lines [split $text \n]
    set k [lsearch -exact $lines "### $heading"]
    if {$k < 0} {error "sizing/devices.md: no table '$heading'"}
    set rows {}
    foreach line [lrange $lines $k+1 end] {
        if {[string match "#*" $line]} break
        if {[string match "|*" $line]} {lappend rows [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]}
    }
    if {[llength $rows] < 3} {error "sizing/devices.md: table '$heading' has no rows"}
    set col [lsearch -exact [lindex $rows 0] "W $w"]
    if {$col < 0} {error "sizing/devices.md: table '$heading' has no column W $w"}
    set found [lsearch -all -inline -index 0 [lrange $rows 2 end] $l]
    if {[llength $found] != 1} {error "sizing/devices.md: table '$heading' has [llength $found] rows L $l"}
    set v [lindex $found 0 $col]
    if {![string is double -strict $v] || $v <= 0} {error "sizing/devices.md: '$heading' L $l W $w is '$v'"}
    return $v
}

# measured values between the deck's echo lines, each once; the option listing's gmin in each part
proc repeat_values {text} {
    if {[regexp -line {^(Error.*|.*failed.*)$} $text line]} {error "ngspice: $line"}
    set values [dict create]
    foreach part {1 2} {
        if {![regexp "part $part begins\n(.*?)\npart $part ends\n" $text -> body]} {error "ngspice output: no part $part"}
        if {![regexp -line {^gmin\s+\(devices\)\s*=\s*(\S+)\s*$} $body -> g]} {error "ngspice output: no gmin in part $part"}
        dict set values gmin$part $g
        foreach {- name value} [regexp -all -inline -line {^(rep_[a-z0-9]+)\s+=\s+(\S+)$} $body] {
            if {[dict exists $values $name]} {error "ngspice output: '$name' twice"}
            if {![string is double -strict $value]} {error "ngspice output: '$name' is '$value'"}
            dict set values $name $value
        }
    }
    foreach name {rep_off rep_low rep_off19 rep_low19} {
        if {![dict exists $values $name]} {error "ngspice output: no value for '$name'"}
    }
    return $values
}

test devmap-repeat {a plain deck repeats the map's nfet point: off-current at tt 100 C and drive at 0.3 V, within 2 %, at the floor and at gmin 1e-19} -body {
    global env root run W L AREA PERIMETER TOL
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}
    set report [readf [file join $root sizing devices.md]]
    set map_off [report_cell $report "sky130_fd_pr__nfet_01v8, tt 100 C, |Vds| 1.80 V, Vgs 0, per finger (pA)" $L $W]
    set map_low [report_cell $report "sky130_fd_pr__nfet_01v8, tt 25 C, |Vgs| = |Vds| = 0.30 V, per finger (pA)" $L $W]
    set options [file join $root tech spice_options.spice]
    if {![regexp -line {^\.options?\s+gmin=(\S+)\s*$} [readf $options] -> floor]} {error "$options: no gmin line"}

    set geom "l=$L w=$W nf=1 ad=$AREA as=$AREA pd=$PERIMETER ps=$PERIMETER"
    set d "* repeat of one device map point\n"
    append d ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include $options\n"
    append d "xoff doff 0 0 0 sky130_fd_pr__nfet_01v8 $geom\nvoff doff 0 1.8\n"
    append d "xlow dlow glow 0 0 sky130_fd_pr__nfet_01v8 $geom\nvlow dlow 0 0.3\nvglow glow 0 0.3\n"
    append d ".control\n"
    foreach {part gmin sfx} [list 1 "" "" 2 1e-19 19] {
        if {$gmin ne ""} {append d "option gmin=$gmin\n"}
        append d "echo part $part begins\ndc temp 25 100 75\n"
        append d "meas dc rep_off$sfx find i(voff) at=100\nmeas dc rep_low$sfx find i(vlow) at=25\noption\necho part $part ends\n"
    }
    append d "quit\n.endc\n.end\n"

    file delete -force $run
    file mkdir $run
    set h [open $run/deck.cir w]; puts -nonewline $h $d; close $h
    set h [open $run/.spiceinit w]; puts $h "set ngbehavior=hsa\nset num_threads=1"; close $h
    set env(OMP_NUM_THREADS) 1
    set old [pwd]
    cd $run
    set rc [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $old
    if {$rc} {error "ngspice failed ($err); see $run/ngspice.log"}
    set v [repeat_values [readf $run/ngspice.log]]
    if {[dict get $v gmin1] != $floor || [dict get $v gmin2] != 1e-19} {
        error "ngspice ran at gmin [dict get $v gmin1] and [dict get $v gmin2]"
    }

    set out {}
    foreach {name map} [list rep_off $map_off rep_low $map_low rep_off19 $map_off rep_low19 $map_low] {
        set got [expr {abs([dict get $v $name]) * 1e12}]
        set dev [expr {abs($got / $map - 1)}]
        if {$dev > $TOL} {lappend out "$name: [format %.4g $got] pA, the map gives $map pA"}
    }
    return $out
} -result {}

cleanupTests
