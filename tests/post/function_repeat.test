# the function benches of the half adder and the HLM4 full adder at tt, 100 fF, repeated by a
# plain deck written apart from benches/function.tcl, on the netlists that signoff extracted
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set TOL 0.02

set VDD 1.8
set T_VEC 10e-9
set T_RAMP 100e-12
set T_SAMPLE 0.5e-9
set LOAD 100e-15
set WHERE "tt_025C_1v80 cload=100f"

# vector n = 2A + B, or 4A + 2B + CIN; the full adder walks the sizing study's vector list
proc study_walk {file} {
    if {![regexp {variable WALK \{([0-9\s]+)\}} [readf $file] -> walk]} {error "$file: no WALK list"}
    return [string trim [regsub -all {\s+} $walk " "]]
}

proc readf {f} {
    if {![file readable $f]} {error "$f: missing"}
    set h [open $f]; set s [read $h]; close $h
    return $s
}
proc writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

# every ordered pair of the n vectors once, from 0 back to 0
proc walk_ok {walk n} {
    set len [expr {$n * ($n - 1) + 1}]
    if {[llength $walk] != $len} {error "walk: [llength $walk] vectors, want $len"}
    if {[lindex $walk 0] != 0 || [lindex $walk end] != 0} {error "walk: does not start and end at 0"}
    set seen {}
    for {set k 1} {$k < $len} {incr k} {
        set x [lindex $walk [expr {$k - 1}]]
        set y [lindex $walk $k]
        if {![string is integer -strict $x] || ![string is integer -strict $y] || $x == $y ||
                $x < 0 || $y < 0 || $x >= $n || $y >= $n} {error "walk: edge $k is $x>$y"}
        if {"$x>$y" in $seen} {error "walk: $x>$y twice"}
        lappend seen $x>$y
    }
    return ok
}

# {sum cout} of vector n with k inputs: the sum and carry of its bits
proc adder {k n} {
    set ones 0
    for {set i 0} {$i < $k} {incr i} {incr ones [expr {($n >> $i) & 1}]}
    return [list [expr {$ones & 1}] [expr {$ones >= 2}]]
}

# the cases: cell, inputs from the top bit down, the walk and the rows' prefix in sulk.toml
set CASES [list \
    [dict create cell sulk_ha_1 inputs {a b} walk {0 1 0 2 0 3 1 2 1 3 2 3 0} row ha_1] \
    [dict create cell sulk_fa_hlm4_1 inputs {a b cin} walk [study_walk [file join $root sizing measure.tcl]] row fa_hlm4_1]]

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
proc repeat_deck {cell inputs walk ports pdk options} {
    global VDD T_VEC LOAD
    set map {A a B b CIN cin VGND 0 VNB 0 VPB vdd VPWR vdd COUT cout SUM sum}
    set d "* $cell function repeat, tt, 25 C\n"
    append d ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append d ".include $options\n.temp 25\n.include cell.spice\n"
    append d "vsupply vdd 0 $VDD\n"
    set bit [llength $inputs]
    foreach i $inputs {append d "vin$i $i 0 [input_pwl $walk [incr bit -1]]\n"}
    append d "x1 [lmap p $ports {dict get $map $p}] $cell\n"
    append d "cs sum 0 $LOAD\ncc cout 0 $LOAD\n"
    append d ".control\ntran 10p [format %.4e [expr {[llength $walk] * $T_VEC}]] 0 10p\n"
    append d "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt [join [lmap i $inputs {format v(%s) $i}]] v(sum) v(cout) i(vsupply)\n"
    append d "quit\n.endc\n.end\n"
    return $d
}

# columns of waves.txt: a dict name -> list, every column of numbers and of equal length
proc read_waves {text inputs} {
    set lines [split [string trim $text] \n]
    set names [join [lindex $lines 0]]
    if {$names ne [concat time [lmap i $inputs {format v(%s) $i}] v(sum) v(cout) i(vsupply)]} {error "waves: header '$names'"}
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
proc repeat_figures {inputs walk cols} {
    global VDD T_VEC T_SAMPLE
    set k_in [llength $inputs]
    set errors 0
    set worst 0
    set where -
    set last [llength $walk]
    for {set k 0} {$k < $last} {incr k} {
        foreach out {sum cout} want [adder $k_in [lindex $walk $k]] {
            set v [at $cols v($out) [expr {($k + 1) * $T_VEC - $T_SAMPLE}]]
            if {abs($v - $want * $VDD) > 0.1 * $VDD} {incr errors}
        }
        if {$k == 0} continue
        set from [lindex $walk [expr {$k - 1}]]
        set to [lindex $walk $k]
        # the inputs that move ramp together; the delay runs from the highest one's 50 %
        set moved [expr {$from ^ $to}]
        for {set b [expr {$k_in - 1}]} {$b >= 0 && !($moved >> $b & 1)} {incr b -1} {}
        set bit [expr {1 << $b}]
        set in v([lindex $inputs [expr {$k_in - 1 - $b}]])
        set t_edge [expr {$k * $T_VEC}]
        foreach out {sum cout} was [adder $k_in $from] now [adder $k_in $to] {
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

# one simulation a case, shared by the tests below
proc repeat_run {case} {
    global root env repeat
    set cell [dict get $case cell]
    set inputs [dict get $case inputs]
    set walk [dict get $case walk]
    if {[info exists repeat($cell)]} {return $repeat($cell)}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}
    walk_ok $walk [expr {1 << [llength $inputs]}]
    set net [readf [file join $root build signoff sulk netlists $cell.spice]]
    if {![regexp -line "^\\.subckt $cell (.*)\$" $net -> ports]} {error "$cell.spice: no .subckt $cell line"}

    set dir [file join $root build test function_repeat $cell]
    file delete -force $dir
    file mkdir $dir
    writef $dir/cell.spice $net
    writef $dir/.spiceinit "set num_threads=1\n"
    writef $dir/deck.cir [repeat_deck $cell $inputs $walk $ports $env(PDK_ROOT) [file join $root tech spice_options.spice]]
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $here
    if {$rc} {error "ngspice failed: $err (see $dir/ngspice.log)"}
    set repeat($cell) [repeat_figures $inputs $walk [read_waves [readf $dir/waves.txt] $inputs]]
    return $repeat($cell)
}

proc apart {a b} {expr {abs($a - $b) / abs($b)}}

proc values {} {
    global root
    readf [file join $root build signoff sulk spec values.csv]
}

test function_repeat-walk {each walk takes every ordered pair of its vectors once; a repeat or a gap fails} -body {
    set ha [dict get [lindex $CASES 0] walk]
    list [walk_ok $ha 4] [walk_ok [dict get [lindex $CASES 1] walk] 8] [catch {walk_ok [lreplace $ha 2 2 1] 4} m1] $m1 \
        [catch {walk_ok [lrange $ha 0 end-1] 4} m2] $m2 [catch {walk_ok [lreplace $ha 1 1 4] 4} m3] $m3
} -result {ok ok 1 {walk: edge 2 is 1>1} 1 {walk: 12 vectors, want 13} 1 {walk: edge 1 is 0>4}}

test function_repeat-adder {the sum and carry of two and of three inputs} -body {
    list [lmap n {0 1 2 3} {adder 2 $n}] [lmap n {3 5 6 7} {adder 3 $n}]
} -result {{{0 0} {1 0} {1 0} {0 1}} {{0 1} {0 1} {0 1} {1 1}}}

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
        set r [repeat_figures {a b} {0 2 0} $cols]
        list [format %.3g [dict get $r delay]] [dict get $r at] [dict get $r errors]
    }
} -result {{3e-10 {sum edge 2} 0} {3e-10 {sum edge 1} 0}}

foreach case $CASES {
    set c [dict get $case cell]
    set row [dict get $case row]
    test function_repeat-errors-$c "$c: the repeat computes every vector of the walk" -body {
        dict get [repeat_run $case] errors
    } -result 0

    test function_repeat-delay-$c "signoff's worst delay of $c at $WHERE, repeated within 2 %" -body {
        set r [repeat_run $case]
        set delay [expr {[dict get $r delay] * 1e12}]
        set want [signoff_figure [values] ${row}_delay_100f $WHERE]
        puts "function_repeat: $c delay [format %.1f $delay] ps ([dict get $r at]) against $want ps"
        expr {[apart $delay $want] <= $TOL}
    } -result 1

    test function_repeat-power-$c "signoff's supply power of $c at $WHERE, repeated within 2 %" -body {
        set r [repeat_run $case]
        set power [expr {[dict get $r power] * 1e6}]
        set want [signoff_figure [values] ${row}_power_100f $WHERE]
        puts "function_repeat: $c power [format %.3f $power] uW against $want uW"
        expr {[apart $power $want] <= $TOL}
    } -result 1

    test function_repeat-pdp-$c "signoff's PDP of $c at $WHERE is its delay times its power, and the repeat's within 2 %" -body {
        set r [repeat_run $case]
        set text [values]
        set delay [signoff_figure $text ${row}_delay_100f $WHERE]
        set power [signoff_figure $text ${row}_power_100f $WHERE]
        set pdp [signoff_figure $text ${row}_pdp $WHERE]
        set hand [expr {$delay * $power * 1e-3}]
        set again [expr {[dict get $r delay] * [dict get $r power] * 1e15}]
        puts "function_repeat: $c PDP $pdp fJ, delay x power [format %.4f $hand] fJ, repeated [format %.4f $again] fJ"
        list [expr {[apart $hand $pdp] <= 1e-4}] [expr {[apart $again $pdp] <= $TOL}]
    } -result {1 1}
}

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
