# device sizes of sizing/sizes.tcl for the layout scripts

source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval sizes_of {
    variable FILE [file join [file dirname [file normalize [info script]]] sizes.tcl]
    variable TOL 1e-9
}

# device -> {W w L l} of one cell
proc sizes_of {cell} {
    set file $::sizes_of::FILE
    if {![file isfile $file]} {error "sizes_of: no file $file"}
    set SIZES {}
    source $file
    if {![dict exists $SIZES $cell]} {error "sizes_of: no cell $cell in $file"}
    set devices [dict get $SIZES $cell]
    dict for {dev wl} $devices {
        foreach key {W L} {
            if {[catch {dict get $wl $key} v] || ![string is double -strict $v] || $v <= 0} {
                error "sizes_of: $cell $dev: no $key in {$wl}"
            }
        }
    }
    return $devices
}

# {W/2 L} of devices drawn in two equal fingers, all of one size
proc finger_of {cell devices} {
    set tol $::sizes_of::TOL
    if {![llength $devices]} {error "finger_of: $cell: no device named"}
    set sizes [sizes_of $cell]
    set first [lindex $devices 0]
    foreach dev $devices {
        if {![dict exists $sizes $dev]} {error "finger_of: $cell has no device $dev"}
        switch -glob -- $dev {
            MN* {set type n}
            MP* {set type p}
            default {error "finger_of: $cell $dev: not an MN or MP device"}
        }
        set w [dict get $sizes $dev W]
        set l [dict get $sizes $dev L]
        if {$dev eq $first} {
            set w0 $w
            set l0 $l
        } elseif {$w != $w0 || $l != $l0} {
            error "finger_of: $cell $dev draws W $w L $l, unlike $first (W $w0 L $l0)"
        }

        set finger [expr {$w / double($limits::FINGERS)}]
        set least [expr {$type eq "n" ? $limits::NFET_DRAWN_FINGER : [dict get $limits::RULE_FINGER p]}]
        set most [dict get $limits::ROW_FINGER $type]
        if {$finger < $least - $tol} {
            error "finger_of: $cell $dev: finger W $finger um is under the least drawn finger $least um"
        }
        if {$finger > $most + $tol} {
            error "finger_of: $cell $dev: finger W $finger um is wider than the row's $most um"
        }
        if {$l < $limits::L_MIN - $tol || $l > $limits::L_MAX + $tol} {
            error "finger_of: $cell $dev: L $l um is outside $limits::L_MIN to $limits::L_MAX um"
        }
    }
    return [list $finger $l0]
}

# {W/2 {L ...}} of device groups drawn in one diffusion row: every device the same W, each group
# one L
proc row_of {cell groups} {
    set w ""
    set lengths {}
    foreach group $groups {
        lassign [finger_of $cell $group] wf l
        if {$w ne "" && $wf != $w} {
            error "row_of: $cell [lindex $group 0] has finger W $wf um, the row's is $w um"
        }
        set w $wf
        lappend lengths $l
    }
    if {$w eq ""} { error "row_of: $cell: no group named" }
    return [list $w $lengths]
}
