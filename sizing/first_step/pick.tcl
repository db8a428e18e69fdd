# the first P/N step search without a simulator

source [file join [file dirname [file normalize [info script]]] .. limits.tcl]

# every nfet in two fingers of the least drawn width; pfets from twice their least finger to two
# of the widest the row holds, which keeps r inside the HLM4 paper's rule 2 (1.0 to 1.5)
namespace eval firststep {
    variable WN [expr {$limits::FINGERS * $limits::NFET_DRAWN_FINGER}]
    variable WP_FLOOR [expr {$limits::FINGERS * [dict get $limits::RULE_FINGER p]}]
    variable WP_MAX [expr {$limits::FINGERS * [dict get $limits::ROW_FINGER p]}]
}

# The schematic netlist with every pfet W replaced by {wp}.  Every pfet line must carry a W,
# every nfet line must draw W = WN, and there must be at least one of each; otherwise an error.
proc firststep::parametrise {text} {
    variable WN
    set out {}; set n 0; set np 0; set nn 0
    foreach line [split $text \n] {
        if {[regexp {^X\S+ .* sky130_fd_pr__pfet_01v8_hvt } $line]} {
            incr np
            incr n [regsub { W=[0-9.]+ } $line { W={wp} } line]
        } elseif {[regexp {^X\S+ .* sky130_fd_pr__nfet_01v8 } $line]} {
            incr nn
            if {![regexp { W=([0-9.]+) } $line -> wn] || $wn != $WN} {
                error "parametrise: nfet W is not $WN in: $line"
            }
        }
        lappend out $line
    }
    if {$np == 0 || $n != $np} {error "parametrise: $np pfet lines, $n W values replaced"}
    if {$nn == 0} {error "parametrise: no nfet line"}
    return [join $out \n]
}

# Step k is r = k/10.  WP = r*WN = r*0.84 rounded to 0.01 um (so WP/2 is a multiple of
# 0.005 um), never below 0.84.  Integer arithmetic: 84k ends in 0, 2, 4, 6 or 8, never 5, so
# the rounding has no ties.
proc firststep::wp_of {k} {
    if {![string is integer -strict $k] || $k <= 0} {
        error "wp_of: step must be a positive integer (r*10), got '$k'"
    }
    set hundredths [expr {(84 * $k + 5) / 10}]
    if {$hundredths < 84} {set hundredths 84}
    return [format %.2f [expr {$hundredths / 100.0}]]
}

# text: ngspice's output.  keys: the names each STEP line must carry besides k and wp.
# ks: the steps expected, in order.  Returns a list of dicts (k wp and every key).
# A STEP line that does not parse, a value that is not a number, a missing or repeated step,
# or a missing key is an error: a garbled answer never becomes a result.
proc firststep::parse_steps {text keys ks} {
    set rows {}
    set seen {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "STEP *" $line]} continue
        set d {}
        foreach tok [lrange [split [regsub -all {\s+} $line " "] " "] 1 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $tok -> name val]} {
                error "parse_steps: garbled token '$tok' in: $line"
            }
            if {![string is double -strict $val]} {
                error "parse_steps: '$name' is not a number ('$val') in: $line"
            }
            if {[dict exists $d $name]} {error "parse_steps: '$name' twice in: $line"}
            dict set d $name $val
        }
        foreach need [concat k wp $keys] {
            if {![dict exists $d $need]} {error "parse_steps: no '$need' in: $line"}
        }
        set k [dict get $d k]
        if {![string is integer -strict $k]} {error "parse_steps: step k='$k' in: $line"}
        if {$k in $seen} {error "parse_steps: step $k printed twice"}
        lappend seen $k
        lappend rows $d
    }
    if {$seen ne $ks} {
        error "parse_steps: expected steps {$ks}, got {$seen}"
    }
    return $rows
}

# 1 if a pfet W may be picked (WP <= WP_MAX), 0 if it is past the cap.  Compared in
# hundredths of a um, so 1.20 is inside and 1.21 is past.  A W that is not a number is an error.
proc firststep::pickable_wp {wp} {
    variable WP_MAX
    if {![string is double -strict $wp] || $wp <= 0} {
        error "pickable_wp: pfet W must be a number > 0, got '$wp'"
    }
    return [expr {round($wp * 100) <= round($WP_MAX * 100)}]
}

# Distance of the hysteresis window's centre from VDD/2, as a fraction of VDD.
proc firststep::schmitt_imbalance {vtp vtm vdd} {
    foreach v [list $vtp $vtm $vdd] {
        if {![string is double -strict $v]} {error "schmitt_imbalance: not a number: '$v'"}
    }
    if {$vdd <= 0} {error "schmitt_imbalance: vdd must be > 0"}
    if {$vtp <= $vtm} {error "schmitt_imbalance: no hysteresis (VT+ $vtp <= VT- $vtm)"}
    return [expr {abs(($vtp + $vtm) / 2.0 - $vdd / 2.0) / $vdd}]
}

# |rise - fall| / (rise + fall): 0 when the worst rise equals the worst fall.
proc firststep::delay_imbalance {rise fall} {
    foreach v [list $rise $fall] {
        if {![string is double -strict $v]} {error "delay_imbalance: not a number: '$v'"}
        if {$v <= 0} {error "delay_imbalance: delay must be > 0, got $v"}
    }
    return [expr {abs($rise - $fall) / double($rise + $fall)}]
}

# rows: a list of {k imbalance eligible}.  Returns the k of the eligible row with the least
# imbalance; on a tie the smaller k (the smaller pfet).  No eligible row is an error.
proc firststep::pick {rows} {
    set best {}
    foreach row $rows {
        if {[llength $row] != 3} {error "pick: row '$row' is not {k imbalance eligible}"}
        lassign $row k imb ok
        if {![string is integer -strict $k] || ![string is double -strict $imb]
            || ![string is boolean -strict $ok]} {
            error "pick: row '$row' is not {k imbalance eligible}"
        }
        if {!$ok} continue
        if {$best eq "" || $imb < [lindex $best 1]
            || ($imb == [lindex $best 1] && $k < [lindex $best 0])} {
            set best [list $k $imb]
        }
    }
    if {$best eq ""} {error "pick: no eligible step"}
    return [lindex $best 0]
}
