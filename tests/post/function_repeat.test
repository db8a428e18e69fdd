# the half adder's function bench at tt, 100 fF, repeated by a plain deck written apart from
# benches/function.tcl, on the netlist that signoff extracted
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set CELL sulk_ha_1
set TOL 0.02

set VDD 1.8
set T_VEC 10e-9
set T_RAMP 100e-12
set T_SAMPLE 0.5e-9
set LOAD 100e-15
set WHERE "tt_025C_1v80 cload=100f"

# vector n = 2A + B
set WALK {0 1 0 2 0 3 1 2 1 3 2 3 0}

proc readf {f} {
    if {![file readable $f]} {error "$f: missing"}
    set h [open $f]; set s [read $h]; close $h
    return $s
}
proc writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

# every ordered pair of the four vectors once, from 0 back to 0
proc walk_ok {walk} {
    if {[llength $walk] != 13} {error "walk: [llength $walk] vectors, want 13"}
    if {[lindex $walk 0] != 0 || [lindex $walk end] != 0} {error "walk: does not start and end at 0"}
    set seen {}
    for {set k 1} {$k < 13} {incr k} {
        set pair [lindex $walk [expr {$k - 1}]]>[lindex $walk $k]
        if {![regexp {^([0-3])>([0-3])$} $pair -> x y] || $x == $y} {error "walk: edge $k is $pair"}
        if {$pair in $seen} {error "walk: $pair twice"}
        lappend seen $pair
    }
    return ok
}

# {sum cout} of vector n
proc half_adder {n} {
    set a [expr {($n >> 1) & 1}]
    set b [expr {$n & 1}]
    return [list [expr {$a ^ $b}] [expr {$a & $b}]]
}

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

# the waveforms, written out by ngspice at every time point; tmax 10 ps at ngspice's default
# tolerances, not the bench's looser transient
proc repeat_deck {walk ports pdk options} {
    global CELL VDD T_VEC LOAD
    set map {A a B b VGND 0 VNB 0 VPB vdd VPWR vdd COUT cout SUM sum}
    set d "* $CELL function repeat, tt, 25 C\n"
    append d ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append d ".include $options\n.temp 25\n.include cell.spice\n"
    append d "vsupply vdd 0 $VDD\n"
    append d "vina a 0 [input_pwl $walk 1]\nvinb b 0 [input_pwl $walk 0]\n"
    append d "x1 [lmap p $ports {dict get $map $p}] $CELL\n"
    append d "cs sum 0 $LOAD\ncc cout 0 $LOAD\n"
    append d ".control\ntran 10p [format %.4e [expr {[llength $walk] * $T_VEC}]] 0 10p\n"
    append d "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(a) v(b) v(sum) v(cout) i(vsupply)\n"
    append d "quit\n.endc\n.end\n"
    return $d
}

# columns of waves.txt: a dict name -> list, every column of numbers and of equal length
proc read_waves {text} {
    set lines [split [string trim $text] \n]
    set names [join [lindex $lines 0]]
    if {$names ne {time v(a) v(b) v(sum) v(cout) i(vsupply)}} {error "waves: header '$names'"}
    set cols [dict create]
    foreach n $names {dict set cols $n {}}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {error "waves: garbled line '$line'"}
        foreach n $names v $line {
            if {![string is double -strict $v]} {error "waves: '$v' is not a number"}
            dict lappend cols $n $v
        }
    }
    if {[llength [dict get $cols time]] < 100} {error "waves: [llength [dict get $cols time]] points"}
    return $cols
}

# value of column y at time t, straight between points
proc at {cols y t} {
    set ts [dict get $cols time]
    set ys [dict get $cols $y]
    set i [lsearch -sorted -real -bisect $ts $t]
    if {$i == [llength $ts] - 1 && $t == [lindex $ts end]} {return [lindex $ys end]}
    if {$i < 0 || $i >= [llength $ts] - 1} {error "at: $t s is outside the run"}
    set t0 [lindex $ts $i]; set t1 [lindex $ts $i+1]
    set y0 [lindex $ys $i]; set y1 [lindex $ys $i+1]
    return [expr {$y0 + double($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# first time after t_from that column y crosses level going up (dir 1) or down (dir -1)
proc crossing {cols y level dir t_from} {
    set ts [dict get $cols time]
    set ys [dict get $cols $y]
    set i [lsearch -sorted -real -bisect $ts $t_from]
    if {$i < 0} {set i 0}
    for {} {$i < [llength $ts] - 1} {incr i} {
        set y0 [expr {$dir * ([lindex $ys $i] - $level)}]
        set y1 [expr {$dir * ([lindex $ys $i+1] - $level)}]
        if {$y0 < 0 && $y1 >= 0} {
            set t0 [lindex $ts $i]; set t1 [lindex $ts $i+1]
            return [expr {$t0 + double($t1 - $t0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "crossing: $y never crosses $level after $t_from s"
}

# mean of column y from t0 to t1, by trapezoids
proc mean {cols y t0 t1} {
    set ts [dict get $cols time]
    set ys [dict get $cols $y]
    set sum 0.0
    set tp $t0
    set yp [at $cols $y $t0]
    foreach t $ts v $ys {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set sum [expr {$sum + ($t - $tp) * ($v + $yp) / 2.0}]
        set tp $t; set yp $v
    }
    set y1 [at $cols $y $t1]
    set sum [expr {$sum + ($t1 - $tp) * ($y1 + $yp) / 2.0}]
    return [expr {$sum / double($t1 - $t0)}]
}

# {errors delay power at}: wrong samples, worst 50 %-50 % delay (s) and where, supply power (W)
proc repeat_figures {walk cols} {
    global VDD T_VEC T_SAMPLE
    set errors 0
    set worst 0
    set where -
    set last [llength $walk]
    for {set k 0} {$k < $last} {incr k} {
        foreach out {sum cout} want [half_adder [lindex $walk $k]] {
            set v [at $cols v($out) [expr {($k + 1) * $T_VEC - $T_SAMPLE}]]
            if {abs($v - $want * $VDD) > 0.1 * $VDD} {incr errors}
        }
        if {$k == 0} continue
        set from [lindex $walk [expr {$k - 1}]]
        set to [lindex $walk $k]
        set moved [expr {$from ^ $to}]
        set bit [expr {$moved & 2 ? 2 : 1}]
        set in [expr {$bit == 2 ? "v(a)" : "v(b)"}]
        set t_edge [expr {$k * $T_VEC}]
        foreach out {sum cout} was [half_adder $from] now [half_adder $to] {
            if {$was == $now} continue
            set t_in [crossing $cols $in [expr {$VDD / 2}] [expr {$to & $bit ? 1 : -1}] $t_edge]
            set delay [expr {[crossing $cols v($out) [expr {$VDD / 2}] [expr {$now ? 1 : -1}] $t_edge] - $t_in}]
            if {$delay <= 0 || $delay > $T_VEC} {error "$out on edge $k: delay $delay s"}
            if {$delay > $worst} {set worst $delay; set where "$out edge $k"}
        }
    }
    set power [expr {-$VDD * [mean $cols i(vsupply) $T_VEC [expr {$last * $T_VEC}]]}]
    if {$power <= 0} {error "power $power W is not drawn from the supply"}
    return [dict create errors $errors delay $worst power $power at $where]
}

# signoff's figure of row at where on the extracted netlist, from spec/values.csv
proc signoff_figure {text row where} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {error "values.csv: header '[lindex $lines 0]'"}
    set found {}
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5} {error "values.csv: garbled line '$line'"}
        if {[lindex $f 0] eq $row && [lindex $f 1] eq $where && [lindex $f 4] eq "layout"} {
            lappend found [lindex $f 2]
        }
    }
    if {[llength $found] != 1} {error "values.csv: [llength $found] values of $row at $where, want 1"}
    set v [lindex $found 0]
    if {![string is double -strict $v] || $v <= 0} {error "values.csv: $row is '$v', not a number above 0"}
    return $v
}

# one simulation, shared by the tests below
proc repeat_run {} {
    global root CELL WALK env repeat
    if {[info exists repeat]} {return $repeat}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}
    walk_ok $WALK
    set net [readf [file join $root build signoff sulk netlists $CELL.spice]]
    if {![regexp -line "^\\.subckt $CELL (.*)\$" $net -> ports]} {error "$CELL.spice: no .subckt $CELL line"}

    set dir [file join $root build test function_repeat]
    file delete -force $dir
    file mkdir $dir
    writef $dir/cell.spice $net
    writef $dir/.spiceinit "set num_threads=1\n"
    writef $dir/deck.cir [repeat_deck $WALK $ports $env(PDK_ROOT) [file join $root tech spice_options.spice]]
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $here
    if {$rc} {error "ngspice failed: $err (see $dir/ngspice.log)"}
    set repeat [repeat_figures $WALK [read_waves [readf $dir/waves.txt]]]
    return $repeat
}

proc apart {a b} {expr {abs($a - $b) / abs($b)}}

proc values {} {
    global root
    readf [file join $root build signoff sulk spec values.csv]
}

test function_repeat-walk {the walk takes every ordered pair of the 4 vectors once; a repeat or a gap fails} -body {
    list [walk_ok $WALK] [catch {walk_ok [lreplace $WALK 2 2 1]} m1] $m1 \
        [catch {walk_ok [lrange $WALK 0 end-1]} m2] $m2
} -result {ok 1 {walk: edge 2 is 1>1} 1 {walk: 12 vectors, want 13}}

test function_repeat-reader {a missing, repeated or garbled figure in values.csv fails} -body {
    set head "row,where,value,unit,netlist\n"
    set good "${head}ha_1_delay_100f,$WHERE,779.801,ps,layout\nha_1_delay_100f,$WHERE,900,ps,schematic\n"
    list [signoff_figure $good ha_1_delay_100f $WHERE] \
        [catch {signoff_figure $head ha_1_delay_100f $WHERE}] \
        [catch {signoff_figure "$good[lindex [split $good \n] 1]\n" ha_1_delay_100f $WHERE}] \
        [catch {signoff_figure [string map {779.801 77x} $good] ha_1_delay_100f $WHERE}] \
        [catch {signoff_figure [string map {,ps, ,} $good] ha_1_delay_100f $WHERE}] \
        [catch {signoff_figure "x\n" ha_1_delay_100f $WHERE}]
} -result {779.801 1 1 1 1 1}

# columns sampled at the union of their corners; each column a list of {time value} corners
proc made_up {corners} {
    set ts {}
    dict for {name pairs} $corners { foreach {t v} $pairs { lappend ts $t } }
    set ts [lsort -real -unique $ts]
    set cols [dict create time $ts]
    dict for {name pairs} $corners {
        set one [dict create time [dict keys $pairs] y [dict values $pairs]]
        dict set cols $name [lmap t $ts {expr {$t >= [lindex $pairs end-1] ? [lindex $pairs end] : [at $one y $t]}}]
    }
    return $cols
}

test function_repeat-crossing {crossings, a sample and a mean on a made-up waveform; a missing crossing fails} -body {
    set cols [dict create time {0 1 2 3 4} y {0 0 2 2 0}]
    list [crossing $cols y 1 1 0] [crossing $cols y 1 -1 0] [at $cols y 1.25] [mean $cols y 0 4] \
        [catch {crossing $cols y 3 1 0}] [catch {at $cols y 5}]
} -result {1.5 3.5 0.5 1.0 1 1}

test function_repeat-worst {the worst of two delays is the larger, in either order} -body {
    lmap delays {{2e-10 3e-10} {3e-10 2e-10}} {
        lassign $delays d1 d2
        # walk 0 2 0: A rises on edge 1 and falls on edge 2, SUM follows d1 and d2 after A's 50 %
        set cols [made_up [dict create \
            v(a) {0 0 10e-9 0 10.1e-9 1.8 20e-9 1.8 20.1e-9 0 31e-9 0} \
            v(b) {0 0 31e-9 0} \
            v(sum) [list 0 0 [expr {10.05e-9 + $d1 - 5e-12}] 0 [expr {10.05e-9 + $d1 + 5e-12}] 1.8 \
                [expr {20.05e-9 + $d2 - 5e-12}] 1.8 [expr {20.05e-9 + $d2 + 5e-12}] 0 31e-9 0] \
            v(cout) {0 0 31e-9 0} \
            i(vsupply) {0 -1e-6 31e-9 -1e-6}]]
        set r [repeat_figures {0 2 0} $cols]
        list [format %.3g [dict get $r delay]] [dict get $r at] [dict get $r errors]
    }
} -result {{3e-10 {sum edge 2} 0} {3e-10 {sum edge 1} 0}}

test function_repeat-errors "the repeat computes every vector of the walk" -body {
    dict get [repeat_run] errors
} -result 0

test function_repeat-delay "signoff's worst delay of function_ha_1 at $WHERE, repeated within 2 %" -body {
    set r [repeat_run]
    set delay [expr {[dict get $r delay] * 1e12}]
    set want [signoff_figure [values] ha_1_delay_100f $WHERE]
    puts "function_repeat: delay [format %.1f $delay] ps ([dict get $r at]) against $want ps"
    expr {[apart $delay $want] <= $TOL}
} -result 1

test function_repeat-power "signoff's supply power of function_ha_1 at $WHERE, repeated within 2 %" -body {
    set r [repeat_run]
    set power [expr {[dict get $r power] * 1e6}]
    set want [signoff_figure [values] ha_1_power_100f $WHERE]
    puts "function_repeat: power [format %.3f $power] uW against $want uW"
    expr {[apart $power $want] <= $TOL}
} -result 1

test function_repeat-pdp "signoff's PDP at $WHERE is its delay times its power, and the repeat's within 2 %" -body {
    set r [repeat_run]
    set text [values]
    set delay [signoff_figure $text ha_1_delay_100f $WHERE]
    set power [signoff_figure $text ha_1_power_100f $WHERE]
    set pdp [signoff_figure $text ha_1_pdp $WHERE]
    set hand [expr {$delay * $power * 1e-3}]
    set again [expr {[dict get $r delay] * [dict get $r power] * 1e15}]
    puts "function_repeat: PDP $pdp fJ, by hand [format %.4f $hand] fJ, repeated [format %.4f $again] fJ"
    list [expr {[apart $hand $pdp] <= 1e-4}] [expr {[apart $again $pdp] <= $TOL}]
} -result {1 1}

test function_repeat-decks {the committed decks and sulk.toml's may_fail lists are what benches/function.tcl writes now} -body {
    set dir [file join $root build test function_repeat decks]
    file delete -force $dir
    set lists [exec tclsh [file join $root benches function.tcl] $dir]
    set toml [readf [file join $root signoff sulk.toml]]
    set stale {}
    foreach bench {function_ha_1 function_fa_hlm4_1 function_fa_hyb_1 pdp_compare} {
        if {[readf [file join $dir $bench.sp]] ne [readf [file join $root benches $bench.sp]]} {
            lappend stale benches/$bench.sp
        }
        if {![regexp "(?n)^$bench\n(may_fail = \\\[\n(?:    .*\n)*\\\])" "$lists\n" -> block]} {
            error "no may_fail list of $bench in the generator's output"
        }
        if {[string first "deck = \"benches/$bench.sp\"\n$block\n" $toml] < 0} {
            lappend stale "may_fail of $bench"
        }
    }
    set stale
} -result {}

cleanupTests
