namespace eval measure {
    variable VDD 1.8
    variable T_VEC 10e-9           ;# one vector
    variable T_RAMP 100e-12        ;# linear input ramp, 0 to 100 %
    variable T_SAMPLE 0.5e-9       ;# outputs are sampled this long before the next edge
    variable TSTOP 575e-9
    # tmax 1 ns with tighter charge and truncation-error control runs about ten times faster than
    # tmax 10 ps at the same PDP within 0.1 %
    variable TRAN "tran 10p 575n 0 1n"
    variable ACCURACY ".option chgtol=1e-15 trtol=3"
    variable XX_IN_1090 80e-12     ;# 10-90 % time of the 100 ps input ramp
    variable XX_LIMIT 1.1          ;# an xo/xn 10-90 % may be 10 % longer than the input's
    # vector n = 4A + 2B + CIN; each of the 56 ordered transitions once, greedy from 0
    variable WALK {0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7
                   3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0}
}

proc measure::walk {} {variable WALK; return $WALK}

# {A B CIN} of vector n
proc measure::bits {n} {
    if {![string is integer -strict $n] || $n < 0 || $n > 7} {error "bits: vector '$n' is not 0..7"}
    return [list [expr {($n >> 2) & 1}] [expr {($n >> 1) & 1}] [expr {$n & 1}]]
}

# The value (0 or 1) of a node whose function is a Tcl expression in $a $b $c (A B CIN).
proc measure::expect {func n} {
    lassign [bits $n] a b c
    if {[catch {expr $func} v] || ($v ne "0" && $v ne "1")} {
        error "expect: function '$func' gives '$v' for vector $n, not 0 or 1"
    }
    return $v
}

# The PWL of input bit (2 = A, 1 = B, 0 = CIN) along the walk.
proc measure::pwl {bit} {
    variable WALK; variable T_VEC; variable T_RAMP; variable VDD
    return [pwl_walk $WALK $bit $T_VEC $T_RAMP $VDD]
}

# The PWL of bit `bit` of the vectors of `walk`, t_vec a vector, t_ramp linear ramps, 0 or vdd;
# a point only where the bit changes. Shared with the first step search (sizing/first_step).
proc measure::pwl_walk {walk bit t_vec t_ramp vdd} {
    set v0 [expr {(([lindex $walk 0] >> $bit) & 1) * $vdd}]
    set p "0 $v0"
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set va [expr {(([lindex $walk [expr {$k-1}]] >> $bit) & 1) * $vdd}]
        set vb [expr {(([lindex $walk $k] >> $bit) & 1) * $vdd}]
        if {$va == $vb} continue
        append p " [format %.6g [expr {$k*$t_vec}]] $va [format %.6g [expr {$k*$t_vec + $t_ramp}]] $vb"
    }
    return "pwl($p)"
}

# Edge K (1..56) starts at K*T_VEC. Which of A, B changed on edge K.
proc measure::ab_changed {k} {
    variable WALK
    set x [expr {[lindex $WALK [expr {$k-1}]] ^ [lindex $WALK $k]}]
    return [expr {($x & 6) != 0}]
}

# nodes: a dict key -> {probe function role}
#   role out: a cell output (delay, errors); mod: a module output node (module metrics);
#   xx: an XOR/XNOR node (0.9 crossing, 10 % and 90 % crossings).
# Returns the plan: a list of {name kind K key}, kind one of
#   d  time the node crosses VDD/2 after edge K (only where the node toggles on edge K)
#   l h  time it crosses 10 % / 90 % after edge K (xx nodes, where they toggle)
#   s  its value T_SAMPLE before the end of vector K (outputs, K = 0..56)
#   iavg (once): mean supply current from the first edge to the last vector's end
proc measure::plan {nodes} {
    variable WALK
    set p {}
    set nv [llength $WALK]
    dict for {key spec} $nodes {
        if {[llength $spec] != 3 || [lindex $spec 2] ni {out mod xx}} {
            error "plan: node '$key': want {probe function out|mod|xx}, got '$spec'"
        }
        if {![regexp {^[a-z][a-z0-9]*$} $key]} {error "plan: node key '$key' is not lower-case a-z0-9"}
        lassign $spec probe func role
        for {set k 0} {$k < $nv} {incr k} {
            if {$k > 0} {
                set e0 [expect $func [lindex $WALK [expr {$k-1}]]]
                set e1 [expect $func [lindex $WALK $k]]
                if {$e0 != $e1} {
                    lappend p [list d_${k}_$key d $k $key]
                    if {$role eq "xx"} {
                        lappend p [list l_${k}_$key l $k $key] [list h_${k}_$key h $k $key]
                    }
                }
            }
            if {$role eq "out"} {lappend p [list s_${k}_$key s $k $key]}
        }
    }
    lappend p [list iavg iavg 0 {}]
    return $p
}

proc measure::meas_lines {plan nodes} {
    variable T_VEC; variable T_SAMPLE; variable VDD; variable WALK
    set out {}
    foreach m $plan {
        lassign $m name kind k key
        if {$kind ne "iavg"} {set probe [lindex [dict get $nodes $key] 0]}
        set td [format %.6g [expr {$k * $T_VEC}]]
        switch -- $kind {
            d {lappend out "meas tran $name when v($probe)=[expr {$VDD/2}] td=$td cross=1"}
            l {lappend out "meas tran $name when v($probe)=[format %.4g [expr {0.1*$VDD}]] td=$td cross=1"}
            h {lappend out "meas tran $name when v($probe)=[format %.4g [expr {0.9*$VDD}]] td=$td cross=1"}
            s {lappend out "meas tran $name find v($probe) at=[format %.6g [expr {($k+1)*$T_VEC - $T_SAMPLE}]]"}
            iavg {
                set to [format %.6g [expr {[llength $WALK] * $T_VEC}]]
                lappend out "meas tran iavg avg i(vvdd) from=[format %.6g $T_VEC] to=$to"
            }
            default {error "meas_lines: kind '$kind'"}
        }
    }
    return $out
}

# text: what ngspice printed for one step. names: every measure the step needs.
# Answers are `name = value ...` lines (ngspice's meas print); a failed measure is ngspice's
# `meas tran NAME ... failed!` line. Returns {values failed}: a dict name -> value and the
# list of failed names. An answer line whose value is not a number, a name answered twice,
# an answer for a name nobody asked, or a needed name with neither an answer nor a failure
# line is an error.
proc measure::parse {text names} {
    set values [dict create]; set failed {}
    set want [dict create]
    foreach n $names {dict set want [string tolower $n] 1}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^meas\s+tran\s+(\S+)\s.*\sfailed!$} $line -> name]} {
            set name [string tolower $name]
            if {![dict exists $want $name]} {error "parse: failure of an unasked measure '$name'"}
            if {$name in $failed || [dict exists $values $name]} {error "parse: '$name' answered twice"}
            lappend failed $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s*(\S*)(.*)$} $line -> name val rest]} continue
        set name [string tolower $name]
        if {![dict exists $want $name]} continue   ;# not ours (e.g. the echo of a let)
        # a plain decimal: Tcl's own test would take nan and inf too
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $val]} {error "parse: '$name' is not a number ('$val')"}
        if {$rest ne "" && ![regexp {^\s+from=\s*\S+\s+to=\s*\S+\s*$} $rest]} {
            error "parse: garbled answer for '$name': $line"
        }
        if {$name in $failed || [dict exists $values $name]} {error "parse: '$name' answered twice"}
        dict set values $name $val
    }
    foreach n [dict keys $want] {
        if {![dict exists $values $n] && $n ni $failed} {error "parse: no answer for '$n'"}
    }
    return [list $values $failed]
}

# plan, nodes, modules: as above; modules a dict name -> {kind KIND nodes {key ...}} (kinds
# xor, static, tg). values: parse's dict. Returns a dict:
#   delay (s) worst 50 %-50 % delay over every toggling output; at: "KEY edge K (from->to)"
#   power (W) VDD x mean supply current; pdp (J) = delay x power
#   errors: samples further than 10 % of VDD from the expected rail
#   for each module M: M_metric (xor: worst |t(xo) - t(xn)| in s; static, tg: |r-f|/(r+f)),
#     and for static/tg M_rise, M_fall (worst delays, s)
#   xx_worst (s) worst xo/xn 10-90 % time on an edge where A or B moved; xx_margin (s) =
#     1.1 x 80 ps - xx_worst; xx_at
# A needed measure that failed is an error ("does not work"), as is a crossing outside its
# vector or an output with no toggling edge.
proc measure::figures {plan nodes modules values failed} {
    variable VDD; variable T_VEC; variable T_RAMP; variable WALK; variable XX_IN_1090; variable XX_LIMIT
    if {[llength $failed] > 0} {
        error "does not work: [llength $failed] measure(s) failed, first [lindex $failed 0]"
    }
    set r [dict create errors 0 delay 0 at -]
    set t [dict create]
    set bad {}
    foreach m $plan {
        lassign $m name kind k key
        if {![dict exists $values $name]} {error "figures: no value for '$name'"}
        set v [dict get $values $name]
        switch -- $kind {
            iavg {
                if {$v >= 0} {error "figures: supply current $v A is not drawn from the supply"}
                dict set r power [expr {-$v * $VDD}]
            }
            s {
                set e [expect [lindex [dict get $nodes $key] 1] [lindex $WALK $k]]
                if {abs($v - $e*$VDD) > 0.1*$VDD} {
                    dict incr r errors
                    lappend bad "$key in vector $k"
                }
            }
            d - l - h {
                set t0 [expr {$k * $T_VEC}]
                if {$v < $t0 || $v > $t0 + $T_VEC} {
                    error "does not work: $name at [format %.4g $v] s, outside edge $k's vector"
                }
                dict set t $kind,$k,$key $v
            }
        }
    }
    if {![dict exists $r power]} {error "figures: no iavg in the plan"}
    # delays from the input's 50 % point
    set rise [dict create]; set fall [dict create]
    dict for {kk tv} $t {
        lassign [split $kk ,] kind k key
        if {$kind ne "d"} continue
        set role [lindex [dict get $nodes $key] 2]
        set dl [expr {$tv - ($k*$T_VEC + $T_RAMP/2)}]
        set up [expect [lindex [dict get $nodes $key] 1] [lindex $WALK $k]]
        if {$role eq "out" && $dl > [dict get $r delay]} {
            dict set r delay $dl
            dict set r at "[string toupper $key] edge $k ([lindex $WALK [expr {$k-1}]]->[lindex $WALK $k])"
        }
        set d [expr {$up ? "rise" : "fall"}]
        if {![dict exists [set $d] $key] || $dl > [dict get [set $d] $key]} {dict set $d $key $dl}
    }
    if {[dict get $r delay] <= 0} {error "does not work: no output delay > 0"}
    dict set r pdp [expr {[dict get $r delay] * [dict get $r power]}]
    dict set r bad $bad
    # module metrics
    dict for {mod spec} $modules {
        set kind [dict get $spec kind]
        set keys [dict get $spec nodes]
        foreach key $keys {
            if {![dict exists $nodes $key]} {error "figures: module $mod node '$key' not probed"}
        }
        switch -- $kind {
            xor {
                lassign $keys xo xn
                set worst -1
                for {set k 1} {$k < [llength $WALK]} {incr k} {
                    set a [dict exists $t d,$k,$xo]; set b [dict exists $t d,$k,$xn]
                    if {$a != $b} {error "figures: $xo and $xn do not toggle together on edge $k"}
                    if {!$a} continue
                    set s [expr {abs([dict get $t d,$k,$xo] - [dict get $t d,$k,$xn])}]
                    if {$s > $worst} {set worst $s}
                }
                if {$worst < 0} {error "figures: module $mod: $xo, $xn never toggle"}
                dict set r ${mod}_metric $worst
            }
            static - tg {
                set wr -1; set wf -1
                foreach key $keys {
                    if {[dict exists $rise $key] && [dict get $rise $key] > $wr} {set wr [dict get $rise $key]}
                    if {[dict exists $fall $key] && [dict get $fall $key] > $wf} {set wf [dict get $fall $key]}
                }
                if {$wr <= 0 || $wf <= 0} {error "does not work: module $mod has no rise or no fall delay > 0"}
                dict set r ${mod}_rise $wr
                dict set r ${mod}_fall $wf
                dict set r ${mod}_metric [expr {abs($wr - $wf) / ($wr + $wf)}]
            }
            default {error "figures: module $mod: kind '$kind' is not xor, static or tg"}
        }
    }
    # XOR/XNOR transition criterion: edges where A or B moved
    set worst -1; set at -
    dict for {kk tv} $t {
        lassign [split $kk ,] kind k key
        if {$kind ne "l" || ![ab_changed $k]} continue
        if {![dict exists $t h,$k,$key]} {error "figures: no 90 % crossing of $key on edge $k"}
        set tt [expr {abs([dict get $t h,$k,$key] - $tv)}]
        if {$tt > $worst} {set worst $tt; set at "[string toupper $key] edge $k ([lindex $WALK [expr {$k-1}]]->[lindex $WALK $k])"}
    }
    if {$worst >= 0} {
        dict set r xx_worst $worst
        dict set r xx_margin [expr {$XX_LIMIT * $XX_IN_1090 - $worst}]
        dict set r xx_at $at
    }
    return $r
}
