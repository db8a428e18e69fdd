package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set file [file join $root sizing limits.tcl]
set tmp [file join $root build test limits]
file delete -force $tmp
file mkdir $tmp
set names {FINGERS L_MAX L_MIN NFET_DRAWN_FINGER ROW_FINGER RULE_FINGER RULE_TOTAL_FINGERS}

test limits-reads {the file reads and holds exactly its limits, each a number} -body {
    set i [interp create]
    $i eval [list source $file]
    set got [lsort [$i eval {info vars ::limits::*}]]
    set bad {}
    foreach v $got {
        set value [$i eval [list set $v]]
        set numbers [expr {[llength $value] == 1 ? $value : [dict values $value]}]
        foreach x $numbers {if {![string is double -strict $x] || $x <= 0} {lappend bad "$v $value"}}
    }
    interp delete $i
    list [lmap v $got {namespace tail $v}] $bad
} -result [list $names {}]

test limits-once {each limit is set once in the file} -body {
    set h [open $file]; set text [read $h]; close $h
    lmap v $names {
        set n [regexp -all -line "^\\s*variable\\s+$v\\s" $text]
        expr {$n == 1 ? [continue] : "$v $n"}
    }
} -result {}

source $file
source [file join $root sizing search.tcl]
source [file join $root checks device_rules.tcl]

# no limit, nor a width made of one, is spelled in the code that reads them
proc spelled {path} {
    set values [list $limits::NFET_DRAWN_FINGER $limits::L_MIN $limits::L_MAX]
    foreach t {n p} {
        lappend values [dict get $limits::RULE_FINGER $t] [dict get $limits::ROW_FINGER $t]
        lappend values [expr {$limits::RULE_TOTAL_FINGERS * [dict get $limits::RULE_FINGER $t]}]
        lappend values [expr {$limits::FINGERS * [dict get $limits::ROW_FINGER $t]}]
    }
    lappend values [expr {$limits::FINGERS * $limits::NFET_DRAWN_FINGER}]
    set h [open $path]; set text [read $h]; close $h
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        regsub {;#.*$} $line {} line
        foreach x [lsort -unique [lmap v $values {format %g $v}]] {
            set re "(?:^|\[^0-9.\])[string map {. \\.} $x]0*(?!\[0-9\])"
            if {[regexp $re $line]} {lappend found "[file tail $path]:$n: $x"}
        }
    }
    return $found
}
foreach f {sizing/search.tcl checks/device_rules.tcl sizing/sizes_of.tcl} {
    test limits-spelled-[file tail $f] "$f spells no limit of its own" -body {
        spelled [file join $root $f]
    } -result {}
}

# device rules, at each limit and just past it
proc cdl {name lines} {
    global tmp
    set path [file join $tmp $name.cdl]
    set h [open $path w]
    puts $h ".subckt t A Y VGND VNB VPB VPWR\n[join $lines \n]\n.ends"
    close $h
    return [check_devices $path]
}
proc mos {type w l nf m} {
    if {$type eq "n"} {return "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=$l W=$w nf=$nf m=$m"}
    return "XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=$l W=$w nf=$nf m=$m"
}
set l $limits::L_MIN
foreach t {n p} {
    set finger [dict get $limits::RULE_FINGER $t]
    set total [expr {$limits::RULE_TOTAL_FINGERS * $finger}]
    test limits-rule-finger-$t "${t}fet finger $finger passes, [expr {$finger - 0.005}] fails" -body {
        list [cdl f$t [list [mos $t $finger $l 1 3]]] \
            [llength [cdl fp$t [list [mos $t [expr {$finger - 0.005}] $l 1 3]]]]
    } -result {{} 1}
    test limits-rule-total-$t "${t}fet total $total passes, [expr {$total - 0.005}] fails" -body {
        list [cdl t$t [list [mos $t $total $l 1 1]]] \
            [lindex [cdl tp$t [list [mos $t [expr {$total - 0.005}] $l 1 1]]] 0]
    } -match glob -result "{} {*total W [expr {$total - 0.005}] um*}"
}
test limits-rule-l {L at the least passes, 0.005 um under fails} -body {
    set w [expr {$limits::RULE_TOTAL_FINGERS * [dict get $limits::RULE_FINGER n]}]
    list [cdl l [list [mos n $w $l 1 1]]] [lindex [cdl lp [list [mos n $w [expr {$l - 0.005}] 1 1]]] 0]
} -match glob -result {{} {*nfet L * um < * um}}

# the search's floors and caps
set nmax [format %.2f [expr {$limits::FINGERS * [dict get $limits::ROW_FINGER n]}]]
set pmax [format %.2f [expr {$limits::FINGERS * [dict get $limits::ROW_FINGER p]}]]
set nfloor [format %.2f [expr {$limits::FINGERS * $limits::NFET_DRAWN_FINGER}]]
set pfloor [format %.2f [expr {$limits::FINGERS * [dict get $limits::RULE_FINGER p]}]]
set npast [format %.2f [expr {$nmax + 0.01}]]
set ppast [format %.2f [expr {$pmax + 0.01}]]
test limits-eligible "nfet $nmax and pfet $pmax are taken, 0.01 um more is not" -body {
    list [search::eligible $nmax $pmax] [search::eligible $npast $pmax] [search::eligible $nmax $ppast]
} -result {1 0 0}
test limits-best-n {an nfet past the cap is never picked, first or last} -body {
    set past [search::eligible $npast $pmax]
    set at [search::eligible $nmax $pmax]
    list [search::best [list [list past 1.0 $past] [list at 2.0 $at]]] \
        [search::best [list [list at 2.0 $at] [list past 1.0 $past]]]
} -result {at at}
test limits-best-p {a pfet past the cap is never picked, first or last} -body {
    set past [search::eligible $nmax $ppast]
    set at [search::eligible $nmax $pmax]
    list [search::best [list [list past 1.0 $past] [list at 2.0 $at]]] \
        [search::best [list [list at 2.0 $at] [list past 1.0 $past]]]
} -result {at at}
test limits-floors {no step draws under the floors, and r = 1.0 draws both at them} -body {
    set under {}
    foreach k [search::ratios {*}$search::WIDE] {
        lassign [search::draw $k] wn wp
        if {$wn < $nfloor || $wp < $pfloor} {lappend under "$k: $wn $wp"}
    }
    list $under [lrange [search::draw 10] 0 1]
} -result [list {} [list $nfloor $pfloor]]

cleanupTests
