source [file join [file dirname [file normalize [info script]]] ngpipe.tcl]

namespace eval vmin {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]

    # supplies in mV on the 10 mV grid
    variable GRID 10
    variable TOP 1800
    variable DC_STEPS 12
    variable WALK_RUNS 5
    variable WALK_BISECT 10
    variable REC_STEPS 180

    variable TOL 0.1
    variable START_TOL 0.01
    variable T_VEC 10e-6
    variable T_RAMP 1e-9
    variable T_SAMPLE 10e-9
    variable TRAN_STEP 10e-9
    variable TRAN_MAX 20e-9
    variable MAX_LINES 20000

    variable CORNERS {tt {lib tt temp 25} ss {lib ss temp 100}}
    variable LOAD sky130_fd_sc_hd__inv_1
    variable KIT_MODELS {nfet_01v8 sky130_fd_pr__nfet_01v8 pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt}

    # bistable nodes of each cell and their right values; a port stands for the cell's output net
    variable PAIRS {
        sulk_xxn2_1    {xo {A ^ B} xn {!(A ^ B)}}
        sulk_ha_1      {xo {A ^ B} xn {!(A ^ B)}}
        sulk_fa_hlm4_1 {xo {A ^ B} xn {!(A ^ B)}}
        sulk_fa_hyb_1  {xo {A ^ B} xn {!(A ^ B)}}
        sulk_inv_st_1  {Y {!A}}
    }

    variable ng
    array set ng {}
}

proc vmin::volts {mv} {format %.2f [expr {$mv / 1000.0}]}

# a plain decimal number; Tcl's own test takes nan and inf too
proc vmin::number {s} {regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s}

proc vmin::corner {name} {
    variable CORNERS
    if {![dict exists $CORNERS $name]} {error "corner '$name' is not [join [dict keys $CORNERS] { or }]"}
    return [dict get $CORNERS $name]
}

proc vmin::levels {rails} {expr {$rails ? "0.0 1.0" : "0.1 0.9"}}

proc vmin::cell_info {file} {
    if {![file readable $file]} {error "cannot read $file"}
    set cell [dict create]
    source $file
    foreach key {name ports inputs functions} {
        if {![dict exists $cell $key]} {error "$file: no $key"}
    }
    return $cell
}

# bits of vector n, the first input the most significant
proc vmin::bits {inputs n} {
    set k [llength $inputs]
    if {![string is integer -strict $n] || $n < 0 || $n >= (1 << $k)} {
        error "vector '$n' is not 0..[expr {(1 << $k) - 1}]"
    }
    set b {}
    for {set i [expr {$k - 1}]} {$i >= 0} {incr i -1} {lappend b [expr {($n >> $i) & 1}]}
    return $b
}

proc vmin::value {func inputs n} {
    set e $func
    foreach name $inputs bit [bits $inputs $n] {
        set e [regsub -all "\\m$name\\M" $e $bit]
    }
    if {![regexp {^[01\s&|^!()]+$} $e] || [catch {expr $e} v] || ($v ne "0" && $v ne "1")} {
        error "function '$func' gives no 0 or 1 for vector $n"
    }
    return $v
}

# every ordered transition between count vectors once, from 0 back to 0
proc vmin::walk {count} {
    if {![string is integer -strict $count] || $count < 2} {error "walk: $count vectors"}
    set w 0
    for {set i 0} {$i < $count - 1} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lappend w $j
            if {$j < $count - 1} {lappend w $i}
        }
        lappend w [expr {$i + 1 < $count - 1 ? $i + 1 : 0}]
    }
    return $w
}

# {ports body} of subcircuit cell, continuation lines joined
proc vmin::subckt {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line $lines {
        set t [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $t -> name rest] && [string equal -nocase $name $cell]} {
                if {$found} {error "$cell: two .subckt lines"}
                set found 1
                set inside 1
                foreach p [regexp -all -inline {\S+} $rest] {
                    if {[string first = $p] >= 0 || [string equal -nocase $p params:]} break
                    lappend ports $p
                }
            }
        } elseif {[regexp -nocase {^\.ends\M} $t]} {
            set inside 0
        } else {
            lappend body $t
        }
    }
    if {!$found} {error "no .subckt $cell"}
    if {$inside} {error ".subckt $cell has no .ends"}
    if {![llength $ports]} {error ".subckt $cell has no ports"}
    return [dict create ports $ports body $body]
}

proc vmin::has_net {body net} {
    foreach line $body {
        if {$line eq "" || [string index $line 0] in {* . $}} continue
        foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $token] >= 0} break
            if {[string equal -nocase $token $net]} {return 1}
        }
    }
    return 0
}

# the kit's CDL subcircuit as ngspice reads it: M lines on the kit's device names become
# instances of the model library's subcircuits
proc vmin::kit_subckt {text name} {
    variable KIT_MODELS
    set sub [subckt $text $name]
    set out ".subckt $name [join [dict get $sub ports]]\n"
    set n 0
    foreach line [dict get $sub body] {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set tokens [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^m} [lindex $tokens 0]] || [llength $tokens] < 6} {
            error "$name: not a device line: $line"
        }
        lassign $tokens dev d g s b model
        if {![dict exists $KIT_MODELS $model]} {error "$name: $dev has model $model"}
        set keep {}
        foreach kv [lrange $tokens 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $kv -> k v]} {error "$name: '$kv' on $dev"}
            switch -- [string tolower $k] {
                w - l - sa - sb - sd - mult {lappend keep [string tolower $k]=$v}
                m {if {$v != 1} {error "$name: $dev has m=$v"}}
                topography - area - perim {}
                default {error "$name: parameter $k on $dev"}
            }
        }
        append out "X$dev $d $g $s $b [dict get $KIT_MODELS $model] [join $keep]\n"
        incr n
    }
    if {$n == 0} {error "$name: no devices"}
    append out ".ends $name\n"
    return [dict create name $name ports [dict get $sub ports] text $out]
}

# bench: everything a deck needs, checked against cell.tcl
proc vmin::bench {info text load corner rails} {
    variable PAIRS
    set cell [dict get $info name]
    set sub [subckt $text $cell]
    set ports [dict get $sub ports]
    set want [lsort [lmap p [dict get $info ports] {string toupper $p}]]
    if {[lsort [lmap p $ports {string toupper $p}]] ne $want} {
        error "$cell: the netlist's ports {$ports} are not cell.tcl's {[dict get $info ports]}"
    }
    set inputs [dict get $info inputs]
    set outputs [dict keys [dict get $info functions]]
    set nets {}
    foreach p $ports {
        set up [string toupper $p]
        if {$up in {VPWR VPB}} {
            lappend nets vdd
        } elseif {$up in {VGND VNB}} {
            lappend nets 0
        } elseif {[lsearch -exact -nocase [concat $inputs $outputs] $p] >= 0} {
            lappend nets [string tolower $p]
        } else {
            error "$cell: port $p is no supply, input or output"
        }
    }
    set count [expr {1 << [llength $inputs]}]
    foreach o $outputs {
        for {set n 0} {$n < $count} {incr n} {value [dict get $info functions $o] $inputs $n}
    }
    if {![dict exists $PAIRS $cell]} {error "$cell: no bistable pairs listed in sizing/vmin.tcl"}
    set pairs {}
    dict for {node func} [dict get $PAIRS $cell] {
        if {[lsearch -exact -nocase $outputs $node] >= 0} {
            set probe [string tolower $node]
        } elseif {[has_net [dict get $sub body] $node]} {
            set probe x1.[string tolower $node]
        } else {
            error "$cell: the netlist has no node $node"
        }
        for {set n 0} {$n < $count} {incr n} {value $func $inputs $n}
        lappend pairs $probe $func
    }
    set c [corner $corner]
    return [dict create cell $cell info $info ports $ports nets $nets inputs $inputs \
        outputs [lmap o $outputs {string tolower $o}] functions [dict get $info functions] \
        pairs $pairs corner $corner lib [dict get $c lib] temp [dict get $c temp] \
        rails $rails levels [levels $rails] text $text load $load]
}

proc vmin::vectors {bench} {expr {1 << [llength [dict get $bench inputs]]}}

proc vmin::pwl {walk bitpos input} {
    variable T_VEC
    variable T_RAMP
    set was [expr {([lindex $walk 0] >> $bitpos) & 1}]
    set p [list 0 "{vdd*lv_${input}$was}"]
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set now [expr {([lindex $walk $k] >> $bitpos) & 1}]
        if {$now == $was} continue
        lappend p [format %.6g [expr {$k * $T_VEC}]] "{vdd*lv_${input}$was}"
        lappend p [format %.6g [expr {$k * $T_VEC + $T_RAMP}]] "{vdd*lv_${input}$now}"
        set was $now
    }
    return "pwl([join $p])"
}

# files: lib (sky130.lib.spice), options (the gmin floor), cell and load (netlists beside the deck)
proc vmin::deck {bench files} {
    set cell [dict get $bench cell]
    set inputs [lmap i [dict get $bench inputs] {string tolower $i}]
    lassign [dict get $bench levels] lo hi
    set walk [walk [vectors $bench]]
    set d "* lowest supply bench: $cell, [dict get $bench corner], inputs at\
[expr {[dict get $bench rails] ? "the rails" : "0.1 and 0.9 VDD"}] (sizing/vmin.tcl)\n"
    append d ".lib [dict get $files lib] [dict get $bench lib]\n"
    append d ".include [dict get $files options]\n"
    append d ".temp [dict get $bench temp]\n"
    append d ".param vdd=[volts $::vmin::TOP]\n"
    append d ".param [join [lmap i $inputs {format "lv_%s0=%s lv_%s1=%s" $i $lo $i $hi}]]\n"
    set k 0
    set starts {}
    foreach {probe func} [dict get $bench pairs] {
        incr k
        lappend starts "st_$k=[value $func [dict get $bench inputs] 0]"
    }
    append d ".param [join $starts]\n"
    append d ".include [dict get $files cell]\n.include [dict get $files load]\n"
    append d "vvdd vdd 0 {vdd}\n"
    set bit [llength $inputs]
    foreach i $inputs {
        incr bit -1
        append d "vin_$i $i 0 dc {vdd*lv_${i}[expr {([lindex $walk 0] >> $bit) & 1}]} [pwl $walk $bit $i]\n"
    }
    append d "x1 [join [dict get $bench nets]] $cell\n"
    set load [dict get $bench load]
    foreach o [dict get $bench outputs] {
        set nets {}
        foreach p [dict get $load ports] {
            switch -- [string toupper $p] {
                A {lappend nets $o}
                Y {lappend nets load_$o}
                VPWR - VPB {lappend nets vdd}
                VGND - VNB {lappend nets 0}
                default {error "[dict get $load name]: port $p"}
            }
        }
        append d "xload_$o [join $nets] [dict get $load name]\n"
    }
    set k 0
    set ic {}
    foreach {probe func} [dict get $bench pairs] {
        incr k
        lappend ic "v($probe)=\{vdd*st_$k\}"
    }
    append d ".ic [join $ic]\n.end\n"
    return $d
}

# parameters of one run: every one set each time
proc vmin::params {bench mv mode vector starts} {
    lassign [dict get $bench levels] lo hi
    set p [list vdd [volts $mv]]
    if {$mode eq "walk"} {
        foreach i [dict get $bench inputs] {lappend p lv_[string tolower $i]0 $lo lv_[string tolower $i]1 $hi}
    } else {
        foreach i [dict get $bench inputs] b [bits [dict get $bench inputs] $vector] {
            set level [expr {$b ? $hi : $lo}]
            lappend p lv_[string tolower $i]0 $level lv_[string tolower $i]1 $level
        }
    }
    set k 0
    foreach s $starts {lappend p st_[incr k] $s}
    return $p
}

proc vmin::set_lines {params} {
    set out [lmap {p v} $params {format "alterparam %s=%s" $p $v}]
    return [concat $out [list "destroy all" reset]]
}

proc vmin::right_starts {bench vector} {
    lmap {probe func} [dict get $bench pairs] {value $func [dict get $bench inputs] $vector}
}

proc vmin::tran_line {tstop} {
    variable TRAN_STEP
    variable TRAN_MAX
    format "tran %.6g %.6g 0 %.6g" $TRAN_STEP $tstop $TRAN_MAX
}

proc vmin::start_lines {bench} {
    set k 0
    lmap {probe func} [dict get $bench pairs] {format "meas tran s_%d find v(%s) at=0" [incr k] $probe}
}

# {lines expect starts} of each kind of run; expect: name -> right logic value
proc vmin::dc_run {bench mv vector} {
    set lines [set_lines [params $bench $mv static $vector [right_starts $bench $vector]]]
    lappend lines op
    set expect {}
    foreach o [dict get $bench outputs] f [dict values [dict get $bench functions]] {
        lappend lines "print v($o)"
        dict set expect v($o) [value $f [dict get $bench inputs] $vector]
    }
    return [dict create lines $lines expect $expect starts {}]
}

proc vmin::walk_run {bench mv} {
    variable T_VEC
    variable T_SAMPLE
    set walk [walk [vectors $bench]]
    set starts [right_starts $bench 0]
    set lines [set_lines [params $bench $mv walk 0 $starts]]
    lappend lines [tran_line [expr {[llength $walk] * $T_VEC}]] {*}[start_lines $bench]
    set expect {}
    for {set k 0} {$k < [llength $walk]} {incr k} {
        set at [format %.6g [expr {($k + 1) * $T_VEC - $T_SAMPLE}]]
        foreach o [dict get $bench outputs] f [dict values [dict get $bench functions]] {
            lappend lines "meas tran w_${k}_$o find v($o) at=$at"
            dict set expect w_${k}_$o [value $f [dict get $bench inputs] [lindex $walk $k]]
        }
    }
    return [dict create lines $lines expect $expect starts $starts]
}

# the pair started at the wrong values, inputs static at the vector
proc vmin::rec_run {bench mv vector} {
    variable T_VEC
    set starts [lmap s [right_starts $bench $vector] {expr {1 - $s}}]
    set lines [set_lines [params $bench $mv static $vector $starts]]
    lappend lines [tran_line $T_VEC] {*}[start_lines $bench]
    set expect {}
    foreach o [dict get $bench outputs] f [dict values [dict get $bench functions]] {
        lappend lines "meas tran r_$o find v($o) at=[format %.6g $T_VEC]"
        dict set expect r_$o [value $f [dict get $bench inputs] $vector]
    }
    return [dict create lines $lines expect $expect starts $starts]
}

# name -> value of every wanted name, each once and a number; an error line or a failed
# measure anywhere in the answer is an error
proc vmin::values {text names} {
    set want [dict create]
    foreach n $names {dict set want [string tolower $n] 1}
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {^ngspice \d+ -> } $line {}]]
        if {[regexp -nocase {^error|failed!|no such vector|not available|aborted|timestep too small|singular matrix} $line]} {
            error "ngspice: $line"
        }
        if {![regexp {^(\S+)\s+=\s+(\S+)\s*$} $line -> name val]} continue
        set name [string tolower $name]
        if {![dict exists $want $name]} continue
        if {[dict exists $values $name]} {error "ngspice: $name answered twice"}
        if {![number $val]} {error "ngspice: $name is '$val', not a number"}
        dict set values $name $val
    }
    foreach n [dict keys $want] {
        if {![dict exists $values $n]} {error "ngspice: no value for $n"}
    }
    return $values
}

# {pass worst at}: worst distance of any value from its rail, a fraction of VDD
proc vmin::judge {values expect vdd} {
    variable TOL
    set worst 0.0
    set at -
    dict for {name e} $expect {
        set d [expr {abs([dict get $values $name] - $e * $vdd) / $vdd}]
        if {$d > $worst} {set worst $d; set at $name}
    }
    return [dict create pass [expr {$worst <= $TOL}] worst $worst at $at]
}

proc vmin::verdict {run text mv} {
    variable START_TOL
    set vdd [expr {$mv / 1000.0}]
    set names [dict keys [dict get $run expect]]
    set k 0
    foreach s [dict get $run starts] {lappend names s_[incr k]}
    set values [values $text $names]
    set k 0
    foreach s [dict get $run starts] {
        set got [dict get $values s_[incr k]]
        if {abs($got - $s * $vdd) > $START_TOL * $vdd} {
            error "start node $k is at $got V at t = 0, not [expr {$s * $vdd}] V: the start state was not applied"
        }
    }
    return [judge $values [dict get $run expect] $vdd]
}

proc vmin::ng_open {dir} {
    variable ng
    set ng(h) [ngpipe::start $dir]
}

proc vmin::ng_do {lines} {
    variable ng
    variable MAX_LINES
    if {![info exists ng(h)]} {error "no ngspice session"}
    return [ngpipe::run $ng(h) $lines $MAX_LINES]
}

proc vmin::ng_close {} {
    variable ng
    if {[info exists ng(h)]} {
        ngpipe::stop $ng(h)
        unset ng(h)
    }
}

proc vmin::note {text} {
    variable ng
    if {[info exists ng(h)]} {ngpipe::note $ng(h) $text}
    if {[info exists ng(notes)]} {puts $ng(notes) $text; flush $ng(notes)}
}

proc vmin::readf {file} {
    if {![file readable $file]} {error "cannot read $file"}
    set h [open $file]
    set s [read $h]
    close $h
    return $s
}

proc vmin::gmin_of {file} {ngpipe::floor $file}

# writes the run folder and starts its one ngspice session; the first run (DC at the top
# supply, vector 0) is followed by the checks of gmin, temperature and threads
proc vmin::open_bench {bench dir pdk options} {
    variable ng
    set options [file normalize $options]
    file mkdir $dir
    foreach {name text} [list cell.spice [dict get $bench text] load.spice [dict get $bench load text] \
            .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"] {
        set h [open [file join $dir $name] w]
        puts -nonewline $h $text
        close $h
    }
    set files [dict create lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice options $options \
        cell cell.spice load load.spice]
    set h [open [file join $dir deck.cir] w]
    puts -nonewline $h [deck $bench $files]
    close $h
    set gmin [gmin_of $options]
    ng_open $dir
    set ng(notes) [open [file join $dir runs.txt] w]
    set text [ng_do [list "source deck.cir"]]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|not found|cannot|could not} $line]} {error "source deck.cir: $line"}
    }
    variable TOP
    set r [dc_run $bench $TOP 0]
    verdict $r [ng_do [dict get $r lines]] $TOP
    set opts [ng_do {option {echo threads=$num_threads}}]
    if {![regexp -line {^\s*gmin\s*(?:\([^)]*\))?\s*=\s*(\S+)} $opts -> got] || $got != $gmin} {
        error "ngspice runs at gmin [expr {[info exists got] ? $got : "unknown"}], not $gmin"
    }
    set kelvin [expr {[dict get $bench temp] + 273.15}]
    if {![regexp -line {^\s*temp\s*=\s*(\S+)} $opts -> t] || abs($t - $kelvin) > 0.01} {
        error "ngspice runs at [expr {[info exists t] ? "$t K" : "an unknown temperature"}], not $kelvin K"
    }
    if {![regexp -line {^threads=1\s*$} $opts]} {error "ngspice does not run one thread"}
    note "gmin $got, temp $t K, one thread"
}

proc vmin::close_bench {} {
    variable ng
    if {[info exists ng(notes)]} {
        close $ng(notes)
        unset ng(notes)
    }
    ng_close
}

# one run: its verdict {pass worst at}
proc vmin::simulate {kind run mv what} {
    set r [verdict $run [ng_do [dict get $run lines]] $mv]
    note [format "%-4s %s V %-10s %s worst %.3f VDD at %s" $kind [volts $mv] $what \
        [expr {[dict get $r pass] ? "pass" : "FAIL"}] [dict get $r worst] [dict get $r at]]
    return $r
}

proc vmin::dc_at {bench mv} {
    for {set n 0} {$n < [vectors $bench]} {incr n} {
        if {![dict get [simulate dc [dc_run $bench $mv $n] $mv "vector $n"] pass]} {return 0}
    }
    return 1
}

proc vmin::walk_at {bench mv} {
    dict get [simulate walk [walk_run $bench $mv] $mv walk] pass
}

proc vmin::recover_at {bench mv vector} {
    simulate rec [rec_run $bench $mv $vector] $mv "vector $vector"
}

proc vmin::rec_at {bench mv} {
    for {set n 0} {$n < [vectors $bench]} {incr n} {
        if {![dict get [recover_at $bench $mv $n] pass]} {return 0}
    }
    return 1
}

# bisection from the top supply down; 0 V counts as failing and is never simulated
proc vmin::dc_search {pass} {
    variable GRID
    variable TOP
    variable DC_STEPS
    set runs 1
    if {![{*}$pass $TOP]} {return [dict create value {} runs $runs status "fails at [volts $TOP] V"]}
    set hi $TOP
    set lo 0
    while {$hi - $lo > $GRID} {
        if {$runs >= $DC_STEPS} {
            return [dict create value {} runs $runs status "ran out after $runs runs between [volts $lo] and [volts $hi] V"]
        }
        set mid [expr {($lo + $hi) / 2 / $GRID * $GRID}]
        incr runs
        if {[{*}$pass $mid]} {set hi $mid} else {set lo $mid}
    }
    return [dict create value $hi runs $runs status ok]
}

# from start, down while the walk passes or up until it passes; past WALK_RUNS steps up, a
# bisection between the last failing supply and the top
proc vmin::walk_search {pass start} {
    variable GRID
    variable TOP
    variable WALK_RUNS
    variable WALK_BISECT
    set runs 1
    set v $start
    if {[{*}$pass $v]} {
        while {$v > $GRID} {
            if {$runs >= $WALK_RUNS} {
                return [dict create value $v runs $runs status "still passing at the last of $runs runs"]
            }
            incr runs
            if {![{*}$pass [expr {$v - $GRID}]]} break
            incr v -$GRID
        }
        return [dict create value $v runs $runs status ok]
    }
    while {$runs < $WALK_RUNS && $v + $GRID <= $TOP} {
        incr v $GRID
        incr runs
        if {[{*}$pass $v]} {return [dict create value $v runs $runs status ok]}
    }
    # still failing after the steps: bisection between there and the top supply
    if {$v + $GRID > $TOP} {
        return [dict create value {} runs $runs status "ran out: fails from [volts $start] to [volts $v] V"]
    }
    incr runs
    if {![{*}$pass $TOP]} {
        return [dict create value {} runs $runs status "fails from [volts $start] V up to the top, [volts $TOP] V"]
    }
    set lo $v
    set hi $TOP
    while {$hi - $lo > $GRID} {
        if {$runs >= $WALK_RUNS + $WALK_BISECT} {
            return [dict create value {} runs $runs status "ran out after $runs runs between [volts $lo] and [volts $hi] V"]
        }
        set mid [expr {($lo + $hi) / 2 / $GRID * $GRID}]
        incr runs
        if {[{*}$pass $mid]} {set hi $mid} else {set lo $mid}
    }
    return [dict create value $hi runs $runs status ok]
}

# from start, up until every vector recovers
proc vmin::rec_search {pass start} {
    variable GRID
    variable TOP
    variable REC_STEPS
    set v $start
    set steps 0
    while {![{*}$pass $v]} {
        if {$steps >= $REC_STEPS || $v + $GRID > $TOP} {
            return [dict create value {} steps $steps status "ran out: fails from [volts $start] to [volts $v] V"]
        }
        incr v $GRID
        incr steps
    }
    return [dict create value $v steps $steps status ok]
}

proc vmin::largest {args} {
    if {[llength $args] != 3} {error "largest: want three values, got [llength $args]"}
    set best {}
    foreach v $args {
        if {![number $v]} {error "largest: '$v' is not a number"}
        if {$best eq "" || $v > $best} {set best $v}
    }
    return $best
}

# the whole search in one session; figures in V, or {} with a status where a search ran out
proc vmin::search {bench dir pdk options} {
    set t0 [clock milliseconds]
    set result [dict create vmin_dc_v {} vmin_tran_v {} vmin_rec_v {} vmin_v {} status ok]
    if {[catch {
        open_bench $bench $dir $pdk $options
        set dc [dc_search [list vmin::dc_at $bench]]
        dict set result dc $dc
        if {[dict get $dc value] eq ""} {
            dict set result status "dc [dict get $dc status]"
        } else {
            dict set result vmin_dc_v [volts [dict get $dc value]]
            set walk [walk_search [list vmin::walk_at $bench] [dict get $dc value]]
            dict set result walk $walk
            if {[dict get $walk value] eq ""} {
                dict set result status "walk [dict get $walk status]"
            } else {
                dict set result vmin_tran_v [volts [dict get $walk value]]
                set rec [rec_search [list vmin::rec_at $bench] [dict get $walk value]]
                dict set result rec $rec
                if {[dict get $rec value] eq ""} {
                    dict set result status "recovery [dict get $rec status]"
                } else {
                    dict set result vmin_rec_v [volts [dict get $rec value]]
                    dict set result vmin_v [largest [dict get $result vmin_dc_v] \
                        [dict get $result vmin_tran_v] [dict get $result vmin_rec_v]]
                }
            }
        }
    } err opts]} {
        close_bench
        return -options $opts $err
    }
    close_bench
    dict set result seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $result
}

# every supply from `from` down to `to` on the grid: the ones where some vector does not recover
proc vmin::rec_sweep {pass from to} {
    variable GRID
    if {$to > $from} {error "rec_sweep: from [volts $from] V is below to [volts $to] V"}
    set fails {}
    set runs 0
    for {set v $from} {$v >= $to} {incr v -$GRID} {
        incr runs
        if {![{*}$pass $v]} {lappend fails $v}
    }
    return [dict create fails $fails runs $runs]
}

# the recovery test at every supply from the top down to the lowest supply, in one session
proc vmin::sweep {bench dir pdk options to} {
    variable TOP
    open_bench $bench $dir $pdk $options
    if {[catch {rec_sweep [list vmin::rec_at $bench] $TOP $to} r opts]} {
        close_bench
        return -options $opts $r
    }
    close_bench
    return $r
}

proc vmin::load_of {pdk} {
    variable LOAD
    return [kit_subckt [readf $pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl] $LOAD]
}

# the bench of a cell from its files; netlist {} is the committed schematic
proc vmin::bench_of {cell netlist corner rails pdk} {
    variable ROOT
    set info [cell_info [file join $ROOT cells $cell cell.tcl]]
    if {$netlist eq ""} {set netlist [file join $ROOT cells $cell $cell.cdl]}
    return [bench $info [readf $netlist] [load_of $pdk] $corner $rails]
}

proc vmin::main {argv} {
    variable ROOT
    global env
    variable WALK_RUNS
    set usage "usage: tclsh sizing/vmin.tcl CELL ?-netlist FILE? ?-corner tt|ss? ?-rails? ?-walk-runs N? ?-run DIR? ?-sweep?"
    if {[llength $argv] < 1} {puts stderr $usage; return 2}
    set cell [lindex $argv 0]
    set netlist {}
    set corner tt
    set rails 0
    set run {}
    set sweep 0
    set walk_runs $WALK_RUNS
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set option [lindex $argv $i]
        if {$option ni {-rails -sweep} && $i + 1 >= [llength $argv]} {puts stderr $usage; return 2}
        switch -- $option {
            -netlist {set netlist [file normalize [lindex $argv [incr i]]]}
            -corner {set corner [lindex $argv [incr i]]}
            -rails {set rails 1}
            -sweep {set sweep 1}
            -walk-runs {set walk_runs [lindex $argv [incr i]]}
            -run {set run [file normalize [lindex $argv [incr i]]]}
            default {puts stderr $usage; return 2}
        }
    }
    if {![regexp {^[a-z0-9_]+$} $cell] || $corner ni {tt ss} ||
            ![string is integer -strict $walk_runs] || $walk_runs < 2} {
        puts stderr $usage
        return 2
    }
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
        puts stderr "vmin.tcl: PDK_ROOT must name the folder holding sky130A"
        return 1
    }
    if {[auto_execok ngspice] eq ""} {puts stderr "vmin.tcl: ngspice not found"; return 1}
    if {$run eq ""} {
        set name ${cell}_${corner}_[expr {$rails ? "rails" : "1090"}]
        if {$netlist ne ""} {append name _[file rootname [file tail $netlist]]}
        set run [file join $ROOT build vmin $name]
    }
    # a folder is reused only if empty or an earlier run's
    set deck [file join $run deck.cir]
    if {[file isdirectory $run] && [llength [glob -nocomplain -directory $run *]] &&
            !([file readable $deck] && [string match "* (sizing/vmin.tcl)" [lindex [split [readf $deck] \n] 0]])} {
        puts stderr "vmin.tcl: $run holds files of something else"
        return 1
    }
    file delete [file join $run result.txt]
    set WALK_RUNS $walk_runs
    if {[catch {
        set bench [bench_of $cell $netlist $corner $rails $env(PDK_ROOT)]
        set r [search $bench $run $env(PDK_ROOT) [file join $ROOT tech spice_options.spice]]
        if {$sweep && [dict get $r vmin_v] ne ""} {
            set mv [expr {int(round([dict get $r vmin_v] * 1000))}]
            set sw [sweep $bench [file join $run sweep] $env(PDK_ROOT) [file join $ROOT tech spice_options.spice] $mv]
        }
    } err]} {
        puts stderr "vmin.tcl: $cell: $err"
        return 1
    }
    set out {}
    foreach name {vmin_dc_v vmin_tran_v vmin_rec_v vmin_v} {
        if {[dict get $r $name] ne ""} {lappend out "$name = [dict get $r $name]"}
    }
    if {[info exists sw]} {
        set fails [dict get $sw fails]
        lappend out "rec_sweep_runs = [dict get $sw runs]" "rec_fails = [llength $fails]" \
            "rec_fail_highest_v = [expr {[llength $fails] ? [volts [lindex $fails 0]] : {none}}]"
    }
    set h [open [file join $run result.txt] w]
    puts $h "# made by: tclsh sizing/vmin.tcl [join $argv { }]"
    puts $h [join $out \n]
    close $h
    puts [join $out \n]
    set counts {}
    foreach {key what unit} {dc runs "DC runs" walk runs "walks" rec steps "recovery steps"} {
        if {[dict exists $r $key]} {lappend counts "[dict get $r $key $what] $unit"}
    }
    puts "run: $run, [dict get $r seconds] s, [join $counts {, }]"
    if {[dict get $r status] ne "ok"} {
        puts stderr "vmin.tcl: $cell: [dict get $r status]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [vmin::main $argv]
}
