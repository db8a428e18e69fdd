# ratios and scales are in tenths (15 is 1.5), widths in um on the 0.01 um grid

source [file join [file dirname [info script]] limits.tcl]

namespace eval search {
    # floors and caps in hundredths of a um
    variable FLOOR_N [expr {round($limits::FINGERS * $limits::NFET_DRAWN_FINGER * 100)}]
    variable FLOOR_P [expr {round($limits::FINGERS * [dict get $limits::RULE_FINGER p] * 100)}]
    variable WN_MAX [expr {round($limits::FINGERS * [dict get $limits::ROW_FINGER n] * 100)}]
    variable WP_MAX [expr {round($limits::FINGERS * [dict get $limits::ROW_FINGER p] * 100)}]

    variable NARROW {10 15}
    variable WIDE {5 40}
    variable SCALES {10 12 14 16 18 20}
}

proc search::int10 {k what} {
    if {![string is integer -strict $k] || $k <= 0} {error "$what: '$k' is not a positive integer (tenths)"}
    return $k
}

# num / den rounded half up, both positive
proc search::rdiv {num den} {return [expr {(2*$num + $den) / (2*$den)}]}

proc search::hundredths {w} {
    if {![string is double -strict $w] || $w <= 0} {error "not a width: '$w'"}
    set h [expr {round($w * 100)}]
    if {abs($h - $w*100) > 1e-6} {error "width $w is not on the 0.01 um grid"}
    return $h
}
proc search::um {h} {return [format %.2f [expr {$h / 100.0}]]}

proc search::ratios {lo hi} {
    int10 $lo ratios; int10 $hi ratios
    if {$hi < $lo} {error "ratios: the last step $hi is below the first $lo"}
    set l {}
    for {set k $lo} {$k <= $hi} {incr k} {lappend l $k}
    return $l
}

# step K: the nfet at its floor and the pfet K/10 times that; where the pfet would fall under
# its own floor it stays there and the nfet grows instead
proc search::draw {k} {
    variable FLOOR_N
    variable FLOOR_P
    int10 $k draw
    set wp [rdiv [expr {$FLOOR_N * $k}] 10]
    if {$wp >= $FLOOR_P} {
        return [list [um $FLOOR_N] [um $wp] "nfet [um $FLOOR_N], pfet r x [um $FLOOR_N]"]
    }
    set wn [rdiv [expr {$FLOOR_P * 10}] $k]
    return [list [um $wn] [um $FLOOR_P] "pfet at its floor [um $FLOOR_P], nfet [um $FLOOR_P] / r"]
}

proc search::scale {w s} {
    int10 $s scale
    return [um [rdiv [expr {[hundredths $w] * $s}] 10]]
}

proc search::eligible {wn wp} {
    variable WN_MAX; variable WP_MAX
    return [expr {[hundredths $wn] <= $WN_MAX && [hundredths $wp] <= $WP_MAX}]
}

# least figure among eligible rows {key figure eligible}; a tie goes to the first row
proc search::best {rows} {
    set best {}
    foreach row $rows {
        if {[llength $row] != 3} {error "best: row '$row' is not {key figure eligible}"}
        lassign $row key fig ok
        if {![string is double -strict $fig] || ![string is boolean -strict $ok]} {
            error "best: row '$row' is not {key figure eligible}"
        }
        if {!$ok} continue
        if {$best eq "" || $fig < [lindex $best 1]} {set best [list $key $fig]}
    }
    if {$best eq ""} {error "best: no eligible row"}
    return [lindex $best 0]
}

proc search::edge {k} {
    variable NARROW
    int10 $k edge
    lassign $NARROW lo hi
    if {$k == $lo || $k == $hi} {return edge}
    if {$k > $lo && $k < $hi} {return inside}
    error "edge: r = [expr {$k/10.0}] is outside 1.0 .. 1.5"
}
