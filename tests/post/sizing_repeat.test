package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing modules.tcl]
set ADDER hlm4
set STAGE final
set TOL 0.02

# the function bench's definition, written out here apart from sizing/measure.tcl
set VDD 1.8
set T_VEC 10e-9
set T_RAMP 100e-12
set T_SAMPLE 0.5e-9
set LOAD 100f

proc readf {f} {set h [open $f]; set s [read $h]; close $h; return $s}

# the study's walk is the one thing taken from sizing/measure.tcl: its vector list, read as text
proc study_walk {file} {
    if {![regexp {variable WALK \{([0-9\s]+)\}} [readf $file] -> walk]} {
        error "$file: no WALK list"
    }
    return [string trim [regsub -all {\s+} $walk " "]]
}

# every ordered pair of distinct vectors exactly once, from 0 back to 0
proc walk_ok {walk} {
    if {[llength $walk] != 57} {error "walk: [llength $walk] vectors, want 57"}
    if {[lindex $walk 0] != 0 || [lindex $walk end] != 0} {error "walk: does not start and end at 0"}
    set seen [dict create]
    for {set k 1} {$k < 57} {incr k} {
        set pair [lindex $walk [expr {$k - 1}]]>[lindex $walk $k]
        if {![regexp {^[0-7]>[0-7]$} $pair] || [string index $pair 0] == [string index $pair 2]} {
            error "walk: edge $k is $pair"
        }
        if {[dict exists $seen $pair]} {error "walk: $pair twice"}
        dict set seen $pair $k
    }
    return ok
}

# {sum cout} of vector n = 4A + 2B + CIN
proc adder_out {n} {
    set ones [expr {(($n >> 2) & 1) + (($n >> 1) & 1) + ($n & 1)}]
    return [list [expr {$ones % 2}] [expr {$ones >= 2}]]
}

# input bit 2 (A), 1 (B) or 0 (CIN) along the walk, ramps starting at each edge
proc input_pwl {walk bit} {
    global VDD T_VEC T_RAMP
    set level [expr {([lindex $walk 0] >> $bit) & 1}]
    set points [list 0 [expr {$level * $VDD}]]
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set next [expr {([lindex $walk $k] >> $bit) & 1}]
        if {$next == $level} continue
        lappend points [format %.4e [expr {$k * $T_VEC}]] [expr {$level * $VDD}]
        lappend points [format %.4e [expr {$k * $T_VEC + $T_RAMP}]] [expr {$next * $VDD}]
        set level $next
    }
    return "pwl([join $points])"
}

# {params delay_ps power_uw pdp_fj} of the one row of adder and stage
proc the_row {csvfile adder stage} {
    if {![file readable $csvfile]} {error "$csvfile: missing"}
    set lines [split [string trim [readf $csvfile]] \n]
    if {![string match "# *" [lindex $lines 0]]} {error "$csvfile: first line does not name its command"}
    set head [split [lindex $lines 1] ,]
    set cols {adder stage params delay_ps power_uw pdp_fj}
    foreach c $cols {
        set col($c) [lsearch -exact $head $c]
        if {$col($c) < 0} {error "$csvfile: no column $c"}
    }
    set found {}
    foreach l [lrange $lines 2 end] {
        set f [split $l ,]
        if {[lindex $f $col(adder)] eq $adder && [lindex $f $col(stage)] eq $stage} {
            lappend found [lmap c [lrange $cols 2 end] {lindex $f $col($c)}]
        }
    }
    if {[llength $found] != 1} {error "$csvfile: [llength $found] rows of $adder $stage, want 1"}
    set row [lindex $found 0]
    foreach v [lrange $row 1 end] {
        if {![string is double -strict $v] || $v <= 0} {error "$csvfile: '$v' is not a number > 0"}
    }
    return $row
}

# the committed netlist with each device's W from the row's wn_M / wp_M, at the study's one
# length (sizing/README.md); step 5 chooses the committed lengths later
set STUDY_L 0.15
proc plain_netlist {text entry params} {
    global STUDY_L
    set p [dict create]
    foreach kv $params {
        if {![regexp {^(w[np]_[a-z0-9]+)=([0-9.]+)$} $kv -> k v]} {error "row: garbled parameter '$kv'"}
        dict set p $k $v
    }
    set n 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s} $line -> dev]} {
            if {![dict exists $entry devices $dev]} {error "netlist device $dev not in modules.tcl"}
            lassign [dict get $entry devices $dev] m t
            if {![dict exists $p w${t}_$m]} {error "row has no w${t}_$m"}
            if {![regsub { W=[0-9.]+ } $line " W=[dict get $p w${t}_$m] " line]} {error "no W on $dev"}
            if {![regsub { L=[0-9.]+ } $line " L=$STUDY_L " line]} {error "no L on $dev"}
            incr n
        }
        lappend out $line
    }
    if {$n != [dict size [dict get $entry devices]]} {
        error "netlist: $n devices, modules.tcl has [dict size [dict get $entry devices]]"
    }
    return [join $out \n]
}

# {deck names}: names are the values the deck prints
proc repeat_deck {walk cell ports pdk options} {
    global VDD T_VEC T_SAMPLE LOAD
    set map {A a B b CIN cin VGND 0 VNB 0 VPB vdd VPWR vdd COUT cout SUM sum}
    set half [expr {$VDD / 2}]
    set last [llength $walk]

    set d "* repeat of one sizing point, $cell, tt, 25 C\n"
    append d ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append d ".include $options\n.temp 25\n.include cell.spice\n"
    append d "vvdd vdd 0 $VDD\n"
    foreach {src node bit} {va a 2 vb b 1 vc cin 0} {append d "$src $node 0 [input_pwl $walk $bit]\n"}
    append d "x1 [lmap p $ports {dict get $map $p}] $cell\n"
    append d "csum sum 0 $LOAD\nccout cout 0 $LOAD\n"

    # tmax 10 ps and ngspice's own tolerances, not the study's faster transient
    append d ".control\ntran 10p [format %.4e [expr {($last + 0.5) * $T_VEC}]] 0 10p\n"

    set delays {}
    set names {}
    for {set k 1} {$k < $last} {incr k} {
        set from [lindex $walk [expr {$k - 1}]]
        set to [lindex $walk $k]
        set t0 [format %.4e [expr {$k * $T_VEC}]]
        set moved [expr {$from ^ $to}]
        set in [expr {$moved & 4 ? "a" : $moved & 2 ? "b" : "cin"}]
        foreach out {sum cout} was [adder_out $from] now [adder_out $to] {
            if {$was == $now} continue
            set name d_${k}_$out
            append d "meas tran $name trig v($in) val=$half td=$t0 cross=1"
            append d " targ v($out) val=$half td=$t0 cross=1\n"
            lappend delays $name
        }
    }
    for {set k 0} {$k < $last} {incr k} {
        foreach out {sum cout} {
            set name s_${k}_$out
            append d "meas tran $name find v($out) at=[format %.4e [expr {($k + 1) * $T_VEC - $T_SAMPLE}]]\n"
            lappend names $name
        }
    }

    # supply charge over the 56 vectors after the first edge; the inputs have sources of their own
    set span [expr {($last - 1) * $T_VEC}]
    append d "meas tran q_supply integ i(vvdd) from=[format %.4e $T_VEC] to=[format %.4e [expr {$last * $T_VEC}]]\n"
    append d "let power = -q_supply * $VDD / [format %.4e $span]\n"
    append d "let dly = vector([llength $delays])\n"
    set i 0
    foreach name $delays {append d "let dly\[$i\] = $name\n"; incr i}
    append d "let delay = vecmax(dly)\nlet pdp = delay * power\n"

    append d "set numdgt=15\necho repeat values follow\n"
    foreach name [concat $delays $names {q_supply power delay pdp}] {append d "print $name\n"}
    append d "echo repeat values end\nquit\n.endc\n.end\n"
    return [list $d [concat $delays $names {q_supply power delay pdp}]]
}

# name -> value from the lines between the deck's two echo lines; every name once, nothing failed
proc repeat_values {text names} {
    if {[regexp -line {^.*failed!\s*$} $text line]} {error "ngspice: $line"}
    if {![regexp {\nrepeat values follow\n(.*)\nrepeat values end\n} $text -> body]} {
        error "ngspice output: no block of values"
    }
    set values [dict create]
    foreach line [split $body \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {error "ngspice output: garbled line '$line'"}
        if {$name ni $names} {error "ngspice output: unasked value '$name'"}
        if {[dict exists $values $name]} {error "ngspice output: '$name' twice"}
        if {![string is double -strict $value]} {error "ngspice output: '$name' is '$value'"}
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {error "ngspice output: no value for '$name'"}
    }
    return $values
}

# the figures of one run, each checked against the walk
proc repeat_figures {walk values} {
    global VDD T_VEC T_RAMP
    set worst 0
    set errors 0
    dict for {name value} $values {
        if {[regexp {^d_([0-9]+)_} $name -> k]} {
            if {$value <= 0 || $value > $T_VEC - $T_RAMP / 2} {error "$name = $value s, outside its vector"}
            if {$value > $worst} {set worst $value}
        } elseif {[regexp {^s_([0-9]+)_(sum|cout)$} $name -> k out]} {
            set want [lindex [adder_out [lindex $walk $k]] [expr {$out eq "cout"}]]
            if {abs($value - $want * $VDD) > 0.1 * $VDD} {incr errors}
        }
    }
    if {[dict get $values power] <= 0} {error "power [dict get $values power] W is not drawn from the supply"}
    return [dict create worst $worst errors $errors delay [dict get $values delay] \
        power [dict get $values power] pdp [dict get $values pdp]]
}

# one simulation, shared by the tests below
proc repeat_run {} {
    global root ADDER STAGE env repeat
    if {[info exists repeat]} {return $repeat}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}

    set walk [study_walk [file join $root sizing measure.tcl]]
    walk_ok $walk
    set entry [modules::ready $ADDER]
    set cell [dict get $entry cell]
    lassign [the_row [file join $root sizing results.csv] $ADDER $STAGE] params delay_ps power_uw pdp_fj
    set cdl [file join $root cells $cell $cell.cdl]
    if {![file readable $cdl]} {error "$cdl: missing"}
    set net [plain_netlist [readf $cdl] $entry $params]
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $net -> ports]} {error "$cdl: no .subckt line"}

    set dir [file join $root build test sizing_repeat]
    file delete -force $dir
    file mkdir $dir
    set h [open $dir/cell.spice w]; puts $h $net; close $h
    set h [open $dir/.spiceinit w]; puts $h "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $h
    lassign [repeat_deck $walk $cell $ports $env(PDK_ROOT) [file join $root tech spice_options.spice]] deck names
    set h [open $dir/deck.cir w]; puts -nonewline $h $deck; close $h

    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $here
    if {$rc} {error "ngspice failed: $err (see $dir/ngspice.log)"}

    set repeat [repeat_figures $walk [repeat_values [readf $dir/ngspice.log] $names]]
    dict set repeat row [list $delay_ps $power_uw $pdp_fj]
    return $repeat
}

proc apart {a b} {expr {abs($a - $b) / abs($b)}}

test sizing_repeat-walk-bad {a walk that takes one transition twice or lacks one fails} -body {
    set good {0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7
              3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0}
    list [walk_ok $good] [catch {walk_ok [lreplace $good 2 2 1]} m1] $m1 \
        [catch {walk_ok [lrange $good 0 end-1]} m2] $m2
} -result {ok 1 {walk: edge 2 is 1>1} 1 {walk: 56 vectors, want 57}}

test sizing_repeat-values-bad {a failed, missing, repeated or garbled value fails} -body {
    set ok "x\nrepeat values follow\ndelay = 8.79e-10\npower = 2.1e-05\nrepeat values end\n"
    lappend r [repeat_values $ok {delay power}]
    foreach text [list \
            "meas tran d_1_sum ... failed!\n$ok" \
            [string map {"power = 2.1e-05\n" ""} $ok] \
            [string map {"power = 2.1e-05\n" "power = 2.1e-05\npower = 2.1e-05\n"} $ok] \
            [string map {"2.1e-05" "2.1e-0x"} $ok] \
            [string map {"repeat values end" ""} $ok]] {
        lappend r [catch {repeat_values $text {delay power}}]
    }
    set r
} -result {{delay 8.79e-10 power 2.1e-05} 1 1 1 1 1}

test sizing_repeat-worst {the worst delay is the largest in either order} -body {
    set walk {0 1}
    lmap order {{d_1_sum 2e-10 d_2_sum 3e-10} {d_1_sum 3e-10 d_2_sum 2e-10}} {
        dict get [repeat_figures $walk [dict merge $order {power 1 delay 0 pdp 0}]] worst
    }
} -result {3e-10 3e-10}

test sizing_repeat-errors "the $ADDER $STAGE point computes every vector of the walk" -body {
    dict get [repeat_run] errors
} -result 0

test sizing_repeat-final-pdp "a plain deck repeats the $ADDER $STAGE PDP of sizing/results.csv within 2 %" -body {
    set r [repeat_run]
    lassign [dict get $r row] delay_ps power_uw pdp_fj
    set pdp [expr {[dict get $r pdp] * 1e15}]
    set delay [expr {[dict get $r delay] * 1e12}]
    set power [expr {[dict get $r power] * 1e6}]
    puts "sizing_repeat: delay [format %.1f $delay] ps against $delay_ps, power [format %.3f $power] uW\
        against $power_uw, PDP [format %.3f $pdp] fJ against $pdp_fj"
    if {[apart $pdp $pdp_fj] > $TOL} {
        error "PDP [format %.3f $pdp] fJ against $pdp_fj fJ: [format %.2f [expr {[apart $pdp $pdp_fj] * 100}]] % apart"
    }
    list ok
} -result ok

test sizing_repeat-hand {the deck's PDP is its printed worst delay times its printed power} -body {
    set r [repeat_run]
    list [expr {[dict get $r worst] == [dict get $r delay]}] \
        [expr {[apart [expr {[dict get $r delay] * [dict get $r power]}] [dict get $r pdp]] < 1e-9}]
} -result {1 1}

cleanupTests
