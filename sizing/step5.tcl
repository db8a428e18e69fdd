set step5_here [file dirname [file normalize [info script]]]
source [file join $step5_here limits.tcl]
source [file join $step5_here measure.tcl]
source [file join $step5_here vmin.tcl]
source [file join $step5_here devmap_read.tcl]
source [file join $step5_here sizes_of.tcl]

namespace eval step5 {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    variable RUNS [file join $ROOT build sizing step5]

    # candidate lengths and finger widths (um)
    variable L_N {0.15 0.16 0.18 0.20 0.22 0.25 0.30 0.35 0.45 0.50}
    variable L_P {0.15 0.16 0.18 0.20 0.22 0.25}
    variable W_N {0.42 0.48 0.50}
    variable W_P {0.59 0.50}

    # a finger must sit this far inside every bound of its bin to be chosen
    variable INSIDE 0.01
    variable STEP_MV 10

    # search bounds: passes, and after the first pass the places either side of the current
    # length in its list; a cap on the points of one cell
    variable PASSES 3
    variable NEAR 1
    variable MAX_POINTS 85
    # front points whose lowest supply is also searched at ss
    variable FRONT_SS 8

    variable VDD 1.8
    variable DIFF 0.29
    variable CLOAD 100f
    variable MAX_LINES 20000
    variable RATIO {1.0 1.5}
    variable RAMP 1e-6

    # the start of every cell: roles not fixed at the sizing study's length and finger widths
    variable START {l 0.15 fw_n 0.42 fw_p 0.59}

    # roles: name -> {n DEVICES p DEVICES}; fixed roles take sulk_xxn2_1's result. A cell may
    # name its own candidate lengths (lengths {n .. p ..}) and cap (points N).
    variable CELLS {
        sulk_xxn2_1 {
            roles {
                pass      {n {MN4 MN5} p {MP1 MP2}}
                stack     {n {MN1 MN2} p {MP3 MP4}}
                feedback  {n MN3 p MP5}
                inverters {n {MN6 MN7} p {MP6 MP7}}
            }
            fixed {}
            widths 1
            kits {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1}
        }
        sulk_ha_1 {
            roles {
                pass      {n {MN4 MN5} p {MP1 MP2}}
                stack     {n {MN1 MN2} p {MP3 MP4}}
                feedback  {n MN3 p MP5}
                nand      {n {MN8 MN9} p {MP8 MP9}}
                inverters {n {MN6 MN10} p {MP6 MP10}}
            }
            fixed {pass stack feedback}
            widths 0
            kits {sky130_fd_sc_hd__ha_1}
        }
        sulk_inv_st_1 {
            roles {
                main     {n {MN1 MN2} p {MP1 MP2}}
                feedback {n MN3 p MP3}
            }
            fixed {}
            widths 1
            kits {sky130_fd_sc_hd__inv_1}
        }
        sulk_fa_hlm4_1 {
            roles {
                pass      {n {MN4 MN5} p {MP1 MP2}}
                stack     {n {MN1 MN2} p {MP3 MP4}}
                feedback  {n MN3 p MP5}
                m2        {n {MN21 MN22 MN23 MN24} p {MP21 MP22 MP23 MP24}}
                m3        {n {MN31 MN32} p {MP31 MP32}}
                m4        {n {MN41 MN42} p {MP41 MP42}}
                inverters {n {MN30 MN33 MN43} p {MP30 MP33 MP43}}
            }
            fixed {pass stack feedback}
            widths 0
            kits {sky130_fd_sc_hd__fa_1}
            lengths {n {0.15 0.16 0.18 0.20 0.25 0.35 0.50} p {0.15 0.16 0.18 0.20 0.25}}
            points 70
        }
        sulk_fa_hyb_1 {
            roles {
                pass      {n {MN4 MN5} p {MP1 MP2}}
                stack     {n {MN1 MN2} p {MP3 MP4}}
                feedback  {n MN3 p MP5}
                m2        {n {MN6 MN7} p {MP6 MP7}}
                m3        {n {MN8 MN9 MN12 MN13} p {MP8 MP9 MP12 MP13}}
                inverters {n {MN10 MN11 MN14} p {MP10 MP11 MP14}}
            }
            fixed {pass stack feedback}
            widths 0
            kits {sky130_fd_sc_hd__fa_1}
            lengths {n {0.15 0.16 0.18 0.20 0.25 0.35 0.50} p {0.15 0.16 0.18 0.20 0.25}}
            points 70
        }
    }
    variable CORE_CELL sulk_xxn2_1
    variable CORE_DEVICES {MP1 MP2 MP3 MP4 MP5 MN1 MN2 MN3 MN4 MN5}
    variable CORE_TARGETS {sulk_ha_1 sulk_fa_hlm4_1 sulk_fa_hyb_1}

    variable KIT_FUNCTIONS {
        sky130_fd_sc_hd__xor2_1  {inputs {A B} functions {X {A ^ B}}}
        sky130_fd_sc_hd__xnor2_1 {inputs {A B} functions {Y {!(A ^ B)}}}
        sky130_fd_sc_hd__ha_1    {inputs {A B} functions {COUT {A & B} SUM {A ^ B}}}
        sky130_fd_sc_hd__inv_1   {inputs {A} functions {Y {!A}}}
        sky130_fd_sc_hd__fa_1    {inputs {A B CIN} functions {COUT {(A & B) | (CIN & (A ^ B))} SUM {A ^ B ^ CIN}}}
    }

    variable SCRIPT [file normalize [info script]]
    variable ng
    array set ng {}
}

proc step5::number {s} {vmin::number $s}
proc step5::mv {volts} {expr {round($volts * 1000)}}

# bins {name lmin lmax wmin wmax} in um that hold finger L x W, within ngspice's 1 nm
proc step5::held {bins l w} {
    set out {}
    foreach b $bins {
        lassign $b name l0 l1 w0 w1
        if {$l > $l0 - 1e-3 && $l < $l1 + 1e-3 && $w > $w0 - 1e-3 && $w < $w1 + 1e-3} {lappend out $b}
    }
    return $out
}

# {ok 0|1 bin NAME why TEXT}: a finger is chosen only at INSIDE um or more inside every bound
# of the one bin that holds it
proc step5::interior {bins l w} {
    variable INSIDE
    foreach x [list $l $w] {if {![number $x] || $x <= 0} {error "interior: size '$x'"}}
    set held [held $bins $l $w]
    if {![llength $held]} {error "interior: no bin holds L $l W $w"}
    set names [lmap b $held {lindex $b 0}]
    if {[llength $held] > 1} {
        return [dict create ok 0 bin [join $names /] why "on a bound of bins [join $names {, }]"]
    }
    lassign [lindex $held 0] name l0 l1 w0 w1
    set why {}
    foreach {axis v lo hi} [list L $l $l0 $l1 W $w $w0 $w1] {
        if {$v - $lo < $INSIDE - 1e-6} {lappend why "$axis $v is [format %.3f [expr {$v - $lo}]] um above the bin's $lo"}
        if {$hi - $v < $INSIDE - 1e-6} {lappend why "$axis $v is [format %.3f [expr {$hi - $v}]] um below the bin's $hi"}
    }
    return [dict create ok [expr {![llength $why]}] bin $name why [join $why {; }]]
}

# distinct ranges on one axis (l or w) of the bins holding a size there, in um
proc step5::ranges {bins axis v} {
    set i [expr {$axis eq "l" ? 1 : 3}]
    lsort -unique [lmap b $bins {
        set lo [lindex $b $i]
        set hi [lindex $b [expr {$i + 1}]]
        expr {$v > $lo - 1e-3 && $v < $hi + 1e-3 ? [list $lo $hi] : [continue]}
    }]
}

# a size at least INSIDE um inside the one range of its axis that holds it
proc step5::inside_axis {bins axis v} {
    variable INSIDE
    set r [ranges $bins $axis $v]
    if {[llength $r] != 1} {return 0}
    lassign [lindex $r 0] lo hi
    expr {$v - $lo >= $INSIDE - 1e-6 && $hi - $v >= $INSIDE - 1e-6}
}

# The rule. points: dicts with id, pdp, delay, vmin_mv ({} when the search ran out), leak100.
# kit: dict pdp delay. Returns dict pick ID, met 0|1 (some point meets the kit's PDP and
# delay), band {IDS} (the least supply and those within one step of it).
proc step5::rule {points kit} {
    variable STEP_MV
    if {![llength $points]} {error "rule: no points"}
    foreach p $points {
        foreach k {id pdp delay vmin_mv leak100} {
            if {![dict exists $p $k]} {error "rule: a point without $k"}
        }
        foreach k {pdp delay leak100} {
            if {![number [dict get $p $k]]} {error "rule: [dict get $p id]: $k '[dict get $p $k]'"}
        }
        set v [dict get $p vmin_mv]
        if {$v ne "" && ![string is integer -strict $v]} {error "rule: [dict get $p id]: vmin_mv '$v'"}
    }
    set ok {}
    foreach p $points {
        if {[dict get $p pdp] <= [dict get $kit pdp] && [dict get $p delay] <= [dict get $kit delay]} {lappend ok $p}
    }
    set met [expr {[llength $ok] > 0}]
    if {!$met} {set ok $points}

    set least {}
    foreach p $ok {
        set v [dict get $p vmin_mv]
        if {$v ne "" && ($least eq "" || $v < $least)} {set least $v}
    }
    if {$least eq ""} {
        set band $ok
    } else {
        set band [lmap p $ok {
            set v [dict get $p vmin_mv]
            expr {$v ne "" && $v <= $least + $STEP_MV ? $p : [continue]}
        }]
    }

    set pick {}
    foreach p $band {
        if {$pick eq "" || [dict get $p leak100] < [dict get $pick leak100]} {set pick $p}
    }
    return [dict create pick [dict get $pick id] met $met band [lmap p $band {dict get $p id}]]
}

# ids of the points no other point beats in both lowest supply and leakage at 100 C; equal
# points both stay
proc step5::front {points} {
    set with [lmap p $points {expr {[dict get $p vmin_mv] ne "" ? $p : [continue]}}]
    set out {}
    foreach p $with {
        set v [dict get $p vmin_mv]
        set l [dict get $p leak100]
        set beaten 0
        foreach q $with {
            set qv [dict get $q vmin_mv]
            set ql [dict get $q leak100]
            if {$qv <= $v && $ql <= $l && ($qv < $v || $ql < $l)} {set beaten 1; break}
        }
        if {!$beaten} {lappend out [dict get $p id]}
    }
    return $out
}

# candidates of a length list: all of it, or NEAR places either side of the current value
proc step5::near {values current near} {
    set i [lsearch -exact -real $values $current]
    if {$near eq "all"} {return $values}
    if {$i < 0} {error "near: $current is not in {$values}"}
    return [lrange $values [expr {max(0, $i - $near)}] [expr {$i + $near}]]
}

# answer of print commands: name -> value, every name once, each a plain number; ngspice
# errors, a garbled or missing value are errors
proc step5::answer {text names} {
    set want [dict create]
    foreach n $names {dict set want [string tolower $n] 1}
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {^ngspice \d+ -> } $line {}]]
        if {[regexp -nocase {^error|failed!|no such vector|not available|aborted|timestep too small|singular matrix|no convergence} $line]} {
            error "ngspice: $line"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} continue
        set name [string tolower $name]
        if {![dict exists $want $name]} continue
        if {![regexp {^\s*(\S+)\s*$} $rest -> val] || ![number $val]} {error "ngspice: garbled value of $name: $line"}
        if {[dict exists $values $name]} {error "ngspice: $name answered twice"}
        dict set values $name $val
    }
    foreach n [dict keys $want] {
        if {![dict exists $values $n]} {error "ngspice: no value for $n"}
    }
    return $values
}

# the temperature of the one analysis in text
proc step5::temp_of {text} {
    set t [regexp -all -inline -line {Doing analysis at TEMP = (\S+) and TNOM} $text]
    if {[llength $t] != 2} {error "ngspice: [expr {[llength $t] / 2}] analyses where one was asked"}
    return [lindex $t 1]
}

# figures of one cell of the transient: plan entries of its nodes, its supply's mean current
# as iavg; a failed measure of the cell makes it not work
proc step5::figures_of {plan nodes keys iavg values failed} {
    set sub [lmap m $plan {expr {[lindex $m 3] in $keys ? $m : [continue]}}]
    lappend sub [list iavg iavg 0 {}]
    set names [lmap m $sub {lindex $m 0}]
    set mine [lmap f $failed {expr {$f in $names && $f ne "iavg" ? $f : [continue]}}]
    if {![dict exists $values $iavg]} {error "figures_of: no value for $iavg"}
    set v [dict replace $values iavg [dict get $values $iavg]]
    set n [dict filter $nodes script {k s} {expr {$k in $keys}}]
    return [measure::figures $sub $n {} $v $mine]
}

# the kit pair: leakage summed, the worse delay, power summed
proc step5::pair {figs} {
    set out [dict create delay 0 power 0 errors 0 at -]
    foreach f $figs {
        if {[dict get $f delay] > [dict get $out delay]} {
            dict set out delay [dict get $f delay]
            dict set out at [dict get $f at]
        }
        dict set out power [expr {[dict get $out power] + [dict get $f power]}]
        dict incr out errors [dict get $f errors]
    }
    dict set out pdp [expr {[dict get $out delay] * [dict get $out power]}]
    return $out
}

# roles of a cell: device -> {role type}
proc step5::device_roles {roles} {
    set out [dict create]
    dict for {role spec} $roles {
        foreach t {n p} {
            foreach dev [dict get $spec $t] {
                if {[dict exists $out $dev]} {error "$dev in two roles"}
                if {![string match [expr {$t eq "n" ? "MN*" : "MP*"}] $dev]} {error "$dev is not an ${t}fet name"}
                dict set out $dev [list $role $t]
            }
        }
    }
    return $out
}

# the netlist with each device's W, L and nf from sizes: device -> {W L NF}
proc step5::rewrite {text sizes} {
    set seen {}
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^X(M\S+)\s} $line -> dev]} {
            if {![dict exists $sizes $dev]} {error "device $dev has no size"}
            if {$dev in $seen} {error "device $dev twice"}
            lappend seen $dev
            lassign [dict get $sizes $dev] w l nf
            foreach {key v} [list W $w L $l nf $nf] {
                if {[regsub " $key=\\S+ " $line " $key=$v " line] != 1} {error "device $dev: no $key= on its line"}
            }
        }
        lappend out $line
    }
    dict for {dev -} $sizes {
        if {$dev ni $seen} {error "device $dev is not in the netlist"}
    }
    return [join $out \n]
}

# device -> {W L} of a netlist's X lines
proc step5::sizes_in {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(M\S+)\s} $line -> dev]} continue
        if {![regexp { W=([0-9.]+) } $line -> w] || ![regexp { L=([0-9.]+) } $line -> l]} {error "device $dev: no W= or L="}
        dict set out $dev [list $w $l]
    }
    return $out
}

# the point's parameters: fw_n fw_p, l_ROLE_n l_ROLE_p and fingers
proc step5::sizes_of {roles point {symbolic 0}} {
    set out [dict create]
    dict for {dev rt} [device_roles $roles] {
        lassign $rt role t
        if {$symbolic} {
            dict set out $dev [list "{2*fw_$t}" "{l_${role}_$t}" "{fingers}"]
        } else {
            dict set out $dev [list [format %.2f [expr {2 * [dict get $point fw_$t]}]] \
                [dict get $point l_${role}_$t] [dict get $point fingers]]
        }
    }
    return $out
}

# the kit's CDL subcircuit for ngspice, with the schematics' drain and source areas (0.29 um
# of diffusion beyond the gate) unless bare; the bare copy takes the suffix __bare
proc step5::kit_text {cdl name bare} {
    variable DIFF
    set sub [vmin::kit_subckt $cdl $name]
    set out {}
    foreach line [split [string trimright [dict get $sub text] \n] \n] {
        if {$bare} {
            regsub "^(\\.subckt|\\.ends) $name" $line "\\1 ${name}__bare" line
        } elseif {[regexp {^X\S+ .* w=(\S+)} $line -> w]} {
            set a [format %.4f [expr {$w * $DIFF}]]
            set p [format %.4f [expr {2 * ($w + $DIFF)}]]
            append line " ad=$a as=$a pd=$p ps=$p"
        }
        lappend out $line
    }
    return [join $out \n]\n
}

# a Tcl function of cell.tcl (A B ...) as measure.tcl's expression of $a $b $c
proc step5::func {f} {
    foreach {name var} {A {$a} B {$b} CIN {$c}} {set f [regsub -all "\\m$name\\M" $f $var]}
    return $f
}

# the walk of cell_inputs as measure.tcl's 3-bit vectors (A the top bit)
proc step5::walk3 {ninputs} {
    set shift [expr {3 - $ninputs}]
    lmap n [vmin::walk [expr {1 << $ninputs}]] {expr {$n << $shift}}
}

proc step5::key {point} {join [lmap {k v} $point {format %s=%s $k $v}] " "}


# the driver: state in the array S

proc step5::die {msg} {puts stderr "step5: $msg"; exit 1}
proc step5::readf {f} {
    if {![file readable $f]} {error "cannot read $f"}
    set h [open $f]; set s [read $h]; close $h; return $s
}
proc step5::writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

proc step5::commit {} {
    variable ROOT
    if {[catch {exec git -C $ROOT rev-parse --short HEAD} c]} {return "unknown"}
    if {[catch {exec git -C $ROOT status --porcelain} s]} {return "$c (unknown)"}
    return "$c ([expr {$s eq "" ? "clean" : "dirty"}])"
}

proc step5::ng_start {dir} {
    variable ng
    set ng(h) [ngpipe::start $dir]
}

proc step5::ng_do {lines} {
    variable ng
    variable MAX_LINES
    if {![info exists ng(h)]} {error "no ngspice session"}
    return [ngpipe::run $ng(h) $lines $MAX_LINES]
}

proc step5::ng_stop {} {
    variable ng
    if {[info exists ng(h)]} {
        ngpipe::stop $ng(h)
        unset ng(h)
    }
}

proc step5::say {s} {
    variable S
    puts $s
    flush stdout
    if {[info exists S(progress)]} {puts $S(progress) $s; flush $S(progress)}
}

# nfet and pfet bins of the model library: {card lmin lmax wmin wmax} in um
proc step5::model_bins {pdk} {
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    set out [dict create]
    foreach {t subckt} {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8_hvt} {
        lassign [devmap::find_subckt $lib tt $subckt] file text
        set bins [devmap::read_bins $text [devmap::subckt_model $text $subckt]]
        dict set out $t [lmap b $bins {
            list [regsub {^.*\.} [dict get $b name] {}] \
                [format %.4f [expr {[dict get $b lmin] * 1e6}]] [format %.4f [expr {[dict get $b lmax] * 1e6}]] \
                [format %.4f [expr {[dict get $b wmin] * 1e6}]] [format %.4f [expr {[dict get $b wmax] * 1e6}]]
        }]
    }
    return $out
}

# every finger of a point against its bin: {} when all are inside, else the notes
proc step5::edges_of {point} {
    variable S
    set out {}
    dict for {role spec} $S(roles) {
        foreach t {n p} {
            set r [interior [dict get $S(bins) $t] [dict get $point l_${role}_$t] [dict get $point fw_$t]]
            if {![dict get $r ok]} {lappend out "$role ${t}fet: [dict get $r why]"}
        }
    }
    if {[dict get $point fingers] != 2} {lappend out "nf [dict get $point fingers], not as drawn"}
    return $out
}

proc step5::bin_of {t l w} {
    variable S
    dict get [interior [dict get $S(bins) $t] $l $w] bin
}

# the starting point: roles not fixed at START; fixed roles and, where the cell draws no widths
# of its own, the finger widths from core (device -> {W L}, sulk_xxn2_1's in sizing/sizes.tcl)
proc step5::start_point {core} {
    variable S
    variable START
    variable CORE_CELL
    set point [dict create]
    foreach t {n p} {
        if {!$S(widths)} {
            set ws [lmap {dev wl} $core {expr {[string match [expr {$t eq "n" ? "MN*" : "MP*"}] $dev] ? [dict get $wl W] : [continue]}}]
            set ws [lsort -unique -real $ws]
            if {[llength $ws] != 1} {error "$CORE_CELL ${t}fets of W {$ws}: one finger width a row is drawn"}
            dict set point fw_$t [format %.2f [expr {[lindex $ws 0] / 2.0}]]
        } else {
            dict set point fw_$t [dict get $START fw_$t]
        }
    }
    dict for {role spec} $S(roles) {
        foreach t {n p} {
            if {$role ni $S(fixed)} {
                dict set point l_${role}_$t [format %.2f [dict get $START l]]
                continue
            }
            set ls {}
            foreach dev [dict get $spec $t] {
                if {![dict exists $core $dev]} {error "$CORE_CELL has no $dev"}
                lappend ls [dict get $core $dev L]
            }
            set ls [lsort -unique -real $ls]
            if {[llength $ls] != 1} {error "$role ${t}fets of L {$ls}: one length a role is drawn"}
            dict set point l_${role}_$t [format %.2f [lindex $ls 0]]
        }
    }
    dict set point fingers 2
    return $point
}

# the session's deck: the cell (sizes as parameters) and the kit cells, each its own supply,
# inputs and 100 fF loads
proc step5::deck {} {
    variable S
    variable VDD
    variable CLOAD
    variable KIT_FUNCTIONS
    set inputs [dict get $S(info) inputs]
    set walk [walk3 [llength $inputs]]
    set measure::WALK $walk
    set tstop [format %.6g [expr {[llength $walk] * $measure::T_VEC}]]
    set S(tran) "tran 10p $tstop 0 1n"

    set d "* sizing step 5: $S(cell) beside [join $S(kits) { and }] (sizing/step5.tcl)\n"
    append d ".lib $S(pdk)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append d ".include $S(options)\n"
    append d "$measure::ACCURACY\n.option abstol=1e-16\n.temp 25\n"
    set params $S(start)
    foreach i $inputs {dict set params v[string tolower $i] 0}
    append d ".param [join [lmap {k v} $params {format %s=%s $k $v}]]\n"
    append d ".include cell.spice\n.include kit.spice\n"

    # instance 0 is the cell, then the kit cells with drain areas, then the bare kit cells
    set insts [list [list 0 $S(cell) $S(ports) $inputs [dict get $S(info) functions]]]
    set j 0
    foreach bare {0 1} {
        foreach k $S(kits) {
            set kf [dict get $KIT_FUNCTIONS $k]
            lappend insts [list [incr j] [expr {$bare ? "${k}__bare" : $k}] [dict get $S(kitports) $k] \
                [dict get $kf inputs] [dict get $kf functions]]
        }
    }
    set nodes [dict create]
    set S(insts) {}
    foreach inst $insts {
        lassign $inst j sub ports ins funcs
        set supply [expr {$j == 0 ? "vvdd" : "vvdd$j"}]
        append d "$supply vdd$j 0 $VDD\n"
        set bit 3
        foreach i $ins {
            incr bit -1
            set li [string tolower $i]
            append d "vin${j}_$li c${j}_$li 0 dc {v$li} [measure::pwl $bit]\n"
        }
        set nets {}
        foreach p $ports {
            set up [string toupper $p]
            if {$up in {VPWR VPB}} {
                lappend nets vdd$j
            } elseif {$up in {VGND VNB}} {
                lappend nets 0
            } else {
                lappend nets c${j}_[string tolower $p]
            }
        }
        append d "x$j [join $nets] $sub\n"
        set keys {}
        set outs [dict keys $funcs]
        foreach o $outs {
            set net c${j}_[string tolower $o]
            append d "cl_$net $net 0 $CLOAD\n"
            set key c$j[regsub -all {[^a-z0-9]} [string tolower $o] {}]
            dict set nodes $key [list $net [func [dict get $funcs $o]] out]
            lappend keys $key
        }
        if {$j == 0 && [vmin::has_net [dict get [vmin::subckt $S(celltext) $S(cell)] body] xo]} {
            dict set nodes xo [list x0.xo [func {A ^ B}] xx]
            dict set nodes xn [list x0.xn [func {!(A ^ B)}] xx]
            lappend keys xo xn
        }
        lappend S(insts) [dict create j $j sub $sub supply $supply inputs $ins outputs $outs functions $funcs keys $keys]
    }
    if {$S(cell) eq "sulk_inv_st_1"} {
        append d "vvdd9 vdd9 0 $VDD\nvin9_a c9_a 0 pwl(0 0 [format %.6g $::step5::RAMP] $VDD [format %.6g [expr {2 * $::step5::RAMP}]] 0)\n"
        append d "x9 [lmap p $S(ports) {dict get {A c9_a VGND 0 VNB 0 VPB vdd9 VPWR vdd9 Y c9_y} $p}] $S(cell)\n"
    }
    append d ".end\n"
    set S(nodes) $nodes
    set S(plan) [measure::plan $nodes]
    set S(mlines) [measure::meas_lines $S(plan) $nodes]
    set S(mnames) [lmap m $S(plan) {lindex $m 0}]
    set from [format %.6g $measure::T_VEC]
    foreach inst [lrange $S(insts) 1 end] {
        set j [dict get $inst j]
        lappend S(mlines) "meas tran iavg$j avg i(vvdd$j) from=$from to=$tstop"
        lappend S(mnames) iavg$j
    }
    return $d
}

# the session of S(run): the cell and kit netlists, the deck, one thread, and the deck sourced
proc step5::open_session {cell kit} {
    variable S
    writef [file join $S(run) cell.spice] $cell
    writef [file join $S(run) kit.spice] $kit
    writef [file join $S(run) deck.cir] [deck]
    writef [file join $S(run) .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    ng_start $S(run)
    foreach line [split [ng_do [list "source deck.cir"]] \n] {
        if {[regexp -nocase {error|not found|cannot|could not} $line]} {error "$S(cell): source deck.cir: $line"}
    }
}

# gmin, abstol and the transient's tolerances in ngspice's option listing, and one thread
proc step5::check_options {} {
    variable S
    set opts [ng_do {option {echo threads=$num_threads}}]
    set want [list gmin [vmin::gmin_of $S(options)] abstol 1e-16]
    foreach kv [lrange $measure::ACCURACY 1 end] {lappend want {*}[split $kv =]}
    foreach {name value} $want {
        if {![regexp -line "^\\s*$name\\s*(?:\\(\[^)\]*\\))?\\s*=\\s*(\\S+)" $opts -> got]} {error "no $name in ngspice's option listing"}
        if {$got != $value} {error "ngspice runs at $name $got, not $value"}
    }
    if {![regexp -line {^threads=1\s*$} $opts]} {error "ngspice does not run one thread"}
}

proc step5::lkey {o} {regsub -all {[^a-z0-9]} [string tolower $o] {}}

# leakage of every instance in every input state at 25 C and 100 C, inputs at the rails: per
# instance and temperature the mean supply current and the mean power of every source (A, W)
proc step5::leakage {} {
    variable S
    variable VDD
    set inputs [dict get $S(info) inputs]
    set count [expr {1 << [llength $inputs]}]
    set sums [dict create]
    set states [dict create]
    for {set n 0} {$n < $count} {incr n} {
        set bits [vmin::bits $inputs $n]
        set cmds {}
        foreach i $inputs b $bits {lappend cmds "alterparam v[string tolower $i]=[expr {$b * $VDD}]"}
        lappend cmds "destroy all" reset
        ng_do $cmds
        foreach temp {25 100} {
            set cmds [list "option temp=$temp" op]
            set prints {}
            foreach inst $S(insts) {
                set j [dict get $inst j]
                lappend cmds "let q${j}_s = -i([dict get $inst supply])"
                lappend prints q${j}_s
                foreach i [dict get $inst inputs] {
                    set li [string tolower $i]
                    lappend cmds "let q${j}_$li = -i(vin${j}_$li)"
                    lappend prints q${j}_$li
                }
                foreach o [dict get $inst outputs] {
                    lappend cmds "let o${j}_[lkey $o] = v(c${j}_[string tolower $o])"
                    lappend prints o${j}_[lkey $o]
                }
            }
            lappend cmds "print [join $prints]"
            set text [ng_do $cmds]
            set t [temp_of $text]
            if {abs($t - $temp) > 1e-6} {error "leakage: ngspice ran at $t C, not $temp C"}
            set v [answer $text $prints]
            foreach inst $S(insts) {
                set j [dict get $inst j]
                foreach o [dict get $inst outputs] {
                    set want [vmin::value [dict get $inst functions $o] [dict get $inst inputs] $n]
                    set got [dict get $v o${j}_[lkey $o]]
                    if {abs($got - $want * $VDD) > 0.1 * $VDD} {
                        error "does not work: [dict get $inst sub], state $n, $temp C: $o at $got V"
                    }
                }
                set supply [dict get $v q${j}_s]
                set power [expr {$VDD * $supply}]
                foreach i [dict get $inst inputs] b $bits {
                    set power [expr {$power + $b * $VDD * [dict get $v q${j}_[string tolower $i]]}]
                }
                dict set states $j $temp $n [list $supply $power]
                foreach q {supply power} {
                    set old [expr {[dict exists $sums $j $temp $q] ? [dict get $sums $j $temp $q] : 0.0}]
                    dict set sums $j $temp $q [expr {$old + [set $q] / $count}]
                }
            }
        }
    }
    return [list $sums $states]
}

# the Schmitt inverter's thresholds on a copy of the cell driven by a slow triangle (0 to VDD
# and back, 1 us each way): VT+ and VT- where Y crosses VDD/2. A DC sweep does not serve here,
# because at abstol 1e-16 ngspice falls back to gmin stepping at many steps and the bistable
# cell then lands on either branch.
proc step5::hysteresis {} {
    variable VDD
    variable RAMP
    set half [expr {$VDD / 2}]
    set text [ng_do [list "destroy all" "option temp=25" "tran 1n [format %.6g [expr {2 * $RAMP}]] 0 5n" \
        "meas tran t_up when v(c9_y)=$half fall=1" "meas tran t_down when v(c9_y)=$half rise=1"]]
    set v [answer $text {t_up t_down}]
    set vtp [expr {$VDD * [dict get $v t_up] / $RAMP}]
    set vtm [expr {$VDD * (2 * $RAMP - [dict get $v t_down]) / $RAMP}]
    return [dict create vtp $vtp vtm $vtm frac [expr {($vtp - $vtm) / $VDD}]]
}

# leakage, PDP and (Schmitt inverter) hysteresis of a point in the session
proc step5::session_point {point} {
    variable S
    set cmds [lmap {k v} $point {format "alterparam %s=%s" $k $v}]
    foreach i [dict get $S(info) inputs] {lappend cmds "alterparam v[string tolower $i]=0"}
    lappend cmds "destroy all" reset "option temp=25" $S(tran)
    set text [ng_do [concat $cmds $S(mlines)]]
    foreach line [split $text \n] {
        set line [string trim [regsub {^ngspice \d+ -> } $line {}]]
        if {[regexp -nocase {^error|singular matrix|timestep too small|no convergence} $line]} {error "transient: $line"}
    }
    if {[temp_of $text] != 25} {error "transient: not at 25 C"}
    lassign [measure::parse $text $S(mnames)] values failed
    set figs [dict create]
    foreach inst $S(insts) {
        set j [dict get $inst j]
        set iavg [expr {$j == 0 ? "iavg" : "iavg$j"}]
        if {[catch {figures_of $S(plan) $S(nodes) [dict get $inst keys] $iavg $values $failed} f]} {
            if {![string match "does not work*" $f]} {error $f}
            set f [dict create works 0 status $f]
        } else {
            dict set f works [expr {[dict get $f errors] == 0}]
            dict set f status [expr {[dict get $f errors] == 0 ? "ok" : "[dict get $f errors] output errors"}]
        }
        dict set figs $j $f
    }
    if {[catch {leakage} lk]} {
        if {![string match "does not work*" $lk]} {error $lk}
        if {[string match "*$S(cell),*" $lk]} {return [dict create works 0 status $lk figs $figs]}
        error $lk
    }
    lassign $lk sums states
    set r [dict create works 1 figs $figs leak $sums states $states]
    if {$S(cell) eq "sulk_inv_st_1"} {dict set r hyst [hysteresis]}
    return $r
}

proc step5::vmin_dict {r} {
    set out [dict create]
    foreach k {vmin_dc_v vmin_tran_v vmin_rec_v vmin_v status seconds} {dict set out $k [dict get $r $k]}
    return $out
}

# one lowest-supply search by sizing/vmin.tcl in its own session and folder: mode cell (name is
# the cell, netlist its point's file), kit (name is a kit cell from the kit's CDL) or ext (a kit
# cell's extracted netlist); a kit cell's outputs are started at the wrong rails for the
# recovery test
proc step5::vmin_job {mode name netlist corner rails dir pdk options} {
    variable KIT_FUNCTIONS
    file delete -force $dir
    if {$mode eq "cell"} {
        set bench [vmin::bench_of $name $netlist $corner $rails $pdk]
    } elseif {$mode in {kit ext}} {
        set text [expr {$mode eq "kit" ? [kit_text [readf [file join $pdk sky130A libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl]] $name 0] : [readf $netlist]}]
        set kf [dict get $KIT_FUNCTIONS $name]
        set info [dict create name $name ports [dict get [vmin::subckt $text $name] ports] \
            inputs [dict get $kf inputs] functions [dict get $kf functions]]
        dict set vmin::PAIRS $name [dict get $kf functions]
        set bench [vmin::bench $info $text [vmin::load_of $pdk] $corner $rails]
    } else {
        error "vmin_job: mode '$mode'"
    }
    return [vmin_dict [vmin::search $bench $dir $pdk $options]]
}

# searches {mode name netlist corner rails dir} ..., S(jobs) at a time, each a tclsh of its
# own (one ngspice thread each); in order, each the search's dict or "error: TEXT" in status
proc step5::vmin_runs {searches} {
    variable S
    variable SCRIPT
    set out [lrepeat [llength $searches] {}]
    if {$S(jobs) <= 1} {
        set i 0
        foreach job $searches {
            if {[catch {vmin_job {*}$job $S(pdk) $S(options)} v]} {set v [failed_vmin "error: $v"]}
            lset out $i $v
            incr i
        }
        return $out
    }
    set running {}
    set next 0
    while {$next < [llength $searches] || [llength $running]} {
        while {$next < [llength $searches] && [llength $running] < $S(jobs)} {
            set ch [open |[concat [list [info nameofexecutable] $SCRIPT -vmin] [lindex $searches $next] \
                [list $S(pdk) $S(options) 2>@1]] r]
            lappend running [list $next $ch]
            incr next
        }
        lassign [lindex $running 0] i ch
        set running [lrange $running 1 end]
        set text [read $ch]
        set rc [catch {close $ch} err]
        lset out $i [job_answer $text $rc $err]
    }
    return $out
}

# vmin_runs, where a search that failed stops the run
proc step5::vmin_strict {searches} {
    set out [vmin_runs $searches]
    foreach job $searches v $out {
        if {[string match "error:*" [dict get $v status]]} {error "lowest supply, [file tail [lindex $job 5]]: [dict get $v status]"}
    }
    return $out
}

proc step5::failed_vmin {status} {
    dict create vmin_dc_v {} vmin_tran_v {} vmin_rec_v {} vmin_v {} status $status seconds 0
}

# a worker's answer: its last line "@@vmin DICT", or an error
proc step5::job_answer {text rc err} {
    set lines [split [string trimright $text \n] \n]
    set last [lindex $lines end]
    if {!$rc && [regexp {^@@vmin (.*)$} $last -> d] && ![catch {dict size $d}] &&
            [lsort [dict keys $d]] eq {seconds status vmin_dc_v vmin_rec_v vmin_tran_v vmin_v}} {
        return $d
    }
    set why [expr {$rc ? [string trim $last] : "garbled answer '$last'"}]
    if {$why eq ""} {set why [string trim $err]}
    return [failed_vmin "error: $why"]
}

# a worker: tclsh sizing/step5.tcl -vmin MODE NAME NETLIST CORNER RAILS DIR PDK OPTIONS
proc step5::job_main {argv} {
    if {[llength $argv] != 9 || [lindex $argv 0] ne "-vmin"} {
        puts "usage: tclsh sizing/step5.tcl -vmin MODE NAME NETLIST CORNER RAILS DIR PDK OPTIONS"
        return 2
    }
    if {[catch {vmin_job {*}[lrange $argv 1 end]} v]} {
        puts [lindex [split $v \n] 0]
        return 1
    }
    puts "@@vmin $v"
    return 0
}

# points {point label} ...: for each new one the session's figures, then the lowest supplies
# at tt side by side; in order, each point's dict, or {} past the cap unless nocap
proc step5::evaluate_all {items {nocap 0}} {
    variable S
    set todo {}
    set keys {}
    foreach it $items {
        lassign $it point label
        set key [key $point]
        lappend keys $key
        if {[dict exists $S(cache) $key] || $key in [lmap t $todo {lindex $t 0}]} continue
        if {!$nocap && [dict size $S(cache)] + [llength $todo] >= $S(max_points)} {
            set S(capped) 1
            break
        }
        set id p[format %03d [expr {[dict size $S(cache)] + [llength $todo] + 1}]]
        set t0 [clock milliseconds]
        set r [session_point $point]
        set net [file join $S(run) points $id.spice]
        writef $net [rewrite $S(celltext) [sizes_of $S(roles) $point]]
        lappend todo [list $key $id $point $label $r [expr {([clock milliseconds] - $t0) / 1000.0}] $net]
    }
    set vs [vmin_runs [lmap t $todo {list cell $S(cell) [lindex $t 6] tt 0 [file join $S(run) vmin [lindex $t 1]_tt]}]]
    foreach t $todo v $vs {
        lassign $t key id point label r session_s
        # a point whose search failed keeps no supply and is never picked; the report lists it
        set f [dict get $r figs 0]
        set works [expr {[dict get $r works] && [dict get $f works] && ![string match "error:*" [dict get $v status]]}]
        set status [expr {![dict get $r works] ? [dict get $r status] : [string match "error:*" [dict get $v status]] ? "lowest supply [dict get $v status]" : [dict get $f status]}]
        set lk [expr {[dict get $r works] ? [dict get $r leak 0] : {25 {supply {} power {}} 100 {supply {} power {}}}}]
        set p [dict create id $id point $point label $label works $works status $status \
            leak25 [dict get $lk 25 supply] leak100 [dict get $lk 100 supply] \
            tot25 [dict get $lk 25 power] tot100 [dict get $lk 100 power] \
            states [expr {[dict get $r works] ? [dict get $r states 0] : {}}] vmin $v vmin_mv [expr {[dict get $v vmin_v] eq "" ? "" : [mv [dict get $v vmin_v]]}] \
            edges [edges_of $point] session_s $session_s vmin_s [dict get $v seconds] \
            corners [dict create]]
        foreach k {pdp delay power at xx_worst xx_margin xx_at errors} {
            dict set p $k [expr {[dict exists $f $k] ? [dict get $f $k] : ""}]
        }
        if {[dict exists $r hyst]} {dict set p hyst [dict get $r hyst]}
        if {![info exists S(kit)]} {
            if {![dict get $r works]} {error "the first point does not work: [dict get $r status]"}
            set S(kit) [kit_figures $r]
        }
        dict set S(cache) $key $p
        csv_row $p
        say [format "%s %-34s leak 25/100 C %8.3f / %8.3f pA  total 100 C %8.3f pW  vmin tt %-4s  PDP %7.2f fJ  delay %6.1f ps  %-6s (%.0f + %.0f s)" \
            $id $label [expr {[dict get $p leak25] eq "" ? -1 : [dict get $p leak25] * 1e12}] [expr {[dict get $p leak100] eq "" ? -1 : [dict get $p leak100] * 1e12}] \
            [expr {[dict get $p tot100] eq "" ? -1 : [dict get $p tot100] * 1e12}] \
            [expr {[dict get $v vmin_v] eq "" ? "out" : [dict get $v vmin_v]}] \
            [expr {[dict get $p pdp] ne "" ? [dict get $p pdp] * 1e15 : -1}] [expr {[dict get $p delay] ne "" ? [dict get $p delay] * 1e12 : -1}] \
            [expr {[llength [dict get $p edges]] ? "edge" : "inside"}] [dict get $p session_s] [dict get $p vmin_s]]
    }
    lmap key $keys {expr {[dict exists $S(cache) $key] ? [dict get $S(cache) $key] : {}}}
}

proc step5::evaluate {point label} {lindex [evaluate_all [list [list $point $label]]] 0}

proc step5::point_of {id} {
    variable S
    dict for {k p} $S(cache) {if {[dict get $p id] eq $id} {return $p}}
    error "no point $id"
}

# further corners of points' lowest supplies ({id corner rails} ...), side by side, kept in the
# points
proc step5::corners {list} {
    variable S
    set todo {}
    foreach c $list {
        lassign $c id corner rails
        set name ${corner}[expr {$rails ? "_rails" : ""}]
        if {[dict exists [point_of $id] corners $name]} continue
        lappend todo [list $id $name [list cell $S(cell) [file join $S(run) points $id.spice] $corner $rails [file join $S(run) vmin ${id}_$name]]]
    }
    foreach t $todo v [vmin_strict [lmap t $todo {lindex $t 2}]] {
        lassign $t id name
        set p [point_of $id]
        dict set S(cache) [key [dict get $p point]] corners $name $v
        say "$id lowest supply $name: [expr {[dict get $v vmin_v] eq "" ? "out ([dict get $v status])" : [dict get $v vmin_v]}] ([format %.0f [dict get $v seconds]] s)"
    }
}

# the kit's figures from the first point's session: with drain areas (the rule's) and bare
proc step5::kit_figures {r} {
    variable S
    set out [dict create]
    set nk [llength $S(kits)]
    foreach bare {0 1} {
        set figs {}
        set leak [dict create 25 {supply 0.0 power 0.0} 100 {supply 0.0 power 0.0}]
        foreach inst [lrange $S(insts) 1 end] {
            set j [dict get $inst j]
            if {($j > $nk) != $bare} continue
            set f [dict get $r figs $j]
            if {![dict get $f works]} {error "kit [dict get $inst sub] does not work: [dict get $f status]"}
            lappend figs $f
            dict set out cells [dict get $inst sub] [dict create figs $f leak [dict get $r leak $j]]
            foreach temp {25 100} {
                foreach q {supply power} {
                    dict set leak $temp $q [expr {[dict get $leak $temp $q] + [dict get $r leak $j $temp $q]}]
                }
            }
        }
        dict set out [expr {$bare ? "bare" : "areas"}] [dict merge [pair $figs] [dict create \
            leak25 [dict get $leak 25 supply] leak100 [dict get $leak 100 supply] \
            tot25 [dict get $leak 25 power] tot100 [dict get $leak 100 power]]]
    }
    return $out
}

proc step5::csv_head {} {
    return "cell,point,label,params,bins,status,leak25_pa,leak100_pa,total25_pw,total100_pw,vmin_dc_v,vmin_tran_v,vmin_rec_v,vmin_v,pdp_fj,delay_ps,power_uw,xx_1090_ps,hyst_frac,vmin_ss_v,vmin_tt_rails_v,vmin_ss_rails_v"
}

proc step5::num {v scale {f %.4g}} {expr {$v eq "" ? "" : [format $f [expr {$v * $scale}]]}}

proc step5::csv_field {s} {
    if {[regexp {[,"]} $s]} {return "\"[string map {\" \"\"} $s]\""}
    return $s
}

proc step5::csv_line {p} {
    variable S
    set c [dict get $p corners]
    set extra {}
    foreach n {ss tt_rails ss_rails} {
        if {[dict exists $c $n]} {lappend extra [dict get $c $n vmin_v]} else {lappend extra ""}
    }
    set row [concat [list $S(cell) [dict get $p id] [dict get $p label] [key [dict get $p point]] \
        [expr {[llength [dict get $p edges]] ? "edge" : "inside"}] [dict get $p status] \
        [num [dict get $p leak25] 1e12] [num [dict get $p leak100] 1e12] \
        [num [dict get $p tot25] 1e12] [num [dict get $p tot100] 1e12] \
        [dict get $p vmin vmin_dc_v] [dict get $p vmin vmin_tran_v] [dict get $p vmin vmin_rec_v] [dict get $p vmin vmin_v] \
        [num [dict get $p pdp] 1e15] [num [dict get $p delay] 1e12] [num [dict get $p power] 1e6] \
        [num [dict get $p xx_worst] 1e12] \
        [expr {[dict exists $p hyst] ? [format %.4f [dict get $p hyst frac]] : ""}]] $extra]
    join [lmap f $row {csv_field $f}] ,
}

proc step5::csv_row {p} {
    variable S
    puts $S(csv) [csv_line $p]
    flush $S(csv)
}

# the searched coordinates: {role t} of each role not fixed, then the widths
proc step5::coordinates {} {
    variable S
    set out {}
    dict for {role spec} $S(roles) {
        if {$role in $S(fixed)} continue
        lappend out [list $role n] [list $role p]
    }
    if {$S(widths)} {lappend out {w n} {w p}}
    return $out
}

proc step5::param_of {coord} {
    lassign $coord role t
    expr {$role eq "w" ? "fw_$t" : "l_${role}_$t"}
}

proc step5::rule_point {p} {
    dict create id [dict get $p id] pdp [dict get $p pdp] delay [dict get $p delay] \
        vmin_mv [dict get $p vmin_mv] leak100 [dict get $p tot100]
}

# the coordinate search from the starting point: each coordinate's candidates in turn, the
# rule picking among those inside their bins along that coordinate
proc step5::search {} {
    variable S
    variable W_N
    variable W_P
    variable PASSES
    variable NEAR
    set cur $S(start)
    set S(start_p) [evaluate $cur start]
    if {![dict get $S(start_p) works]} {error "the starting point does not work: [dict get $S(start_p) status]"}
    check_options
    estimate
    set S(passes) {}
    set S(moves) {}
    for {set pass 1} {$pass <= $PASSES} {incr pass} {
        set changed 0
        set rows {}
        foreach coord [coordinates] {
            lassign $coord role t
            set param [param_of $coord]
            if {$role eq "w"} {
                set values [expr {$t eq "n" ? $W_N : $W_P}]
            } else {
                set values [near [expr {$t eq "n" ? $S(l_n) : $S(l_p)}] [dict get $cur $param] [expr {$pass == 1 ? "all" : $NEAR}]]
            }
            set cands {}
            set items [lmap v $values {list [dict replace $cur $param $v] "pass $pass $role ${t}fet [expr {$role eq "w" ? "W" : "L"}] $v"}]
            foreach v $values p [evaluate_all $items] {
                if {$p eq ""} break
                lappend cands [list $v [dict get $p id]]
            }
            if {$S(capped)} break
            set axis [expr {$role eq "w" ? "w" : "l"}]
            set pickable {}
            foreach c $cands {
                lassign $c v id
                set p [point_of $id]
                if {[dict get $p works] && [inside_axis [dict get $S(bins) $t] $axis $v]} {lappend pickable [rule_point $p]}
            }
            set was [dict get $cur $param]
            set now $was
            set met -
            if {[llength $pickable]} {
                set r [rule $pickable [dict get $S(kit) areas]]
                set met [dict get $r met]
                foreach c $cands {
                    lassign $c v id
                    if {$id eq [dict get $r pick]} {set now $v}
                }
                set cur [dict replace $cur $param $now]
            }
            if {$now != $was} {
                set changed 1
                lappend S(moves) [list $pass $coord $was $now [dict get [point_of_point $cur] id]]
            }
            lappend rows [list $coord $cands $was $now $met]
        }
        lappend S(passes) [list $pass $rows $changed]
        if {$S(capped) || !$changed} break
    }
    set S(end) $cur
}

proc step5::point_of_point {point} {
    variable S
    dict get $S(cache) [key $point]
}

# the run's size from the first point's seconds
proc step5::estimate {} {
    variable S
    variable W_N
    variable W_P
    variable NEAR
    variable PASSES
    set n 0
    foreach coord [coordinates] {
        lassign $coord role t
        set list [expr {$role eq "w" ? ($t eq "n" ? $W_N : $W_P) : ($t eq "n" ? $S(l_n) : $S(l_p))}]
        incr n [expr {[llength $list] - 1}]
    }
    set later [expr {2 * $NEAR * [llength [coordinates]]}]
    set each [expr {[dict get $S(start_p) session_s] + [dict get $S(start_p) vmin_s] / double($S(jobs))}]
    set minutes [expr {(1 + $n + ($PASSES - 1) * $later) * $each / 60.0}]
    set S(estimate) [dict create first $n later $later each $each minutes $minutes]
    say [format "estimate: %d points in the first pass, at most %d in each later pass, %.0f s a point: at most about %.0f min for %d passes, then the ss, rails and kit runs" \
        $n $later $each $minutes $PASSES]
}

# after the search: the chosen point, the front, the further corners and the kit's supplies
proc step5::finish {} {
    variable S
    variable FRONT_SS
    set all {}
    dict for {k p} $S(cache) {if {[dict get $p works]} {lappend all $p}}
    set inside [lmap p $all {expr {![llength [dict get $p edges]] ? $p : [continue]}}]
    if {![llength $inside]} {error "no working point has every finger inside its bin"}
    set S(rule) [rule [lmap p $inside {rule_point $p}] [dict get $S(kit) areas]]
    set S(chosen) [dict get $S(rule) pick]
    set S(front) [front [lmap p $all {rule_point $p}]]

    set S(front_ss) [lrange $S(front) 0 [expr {$FRONT_SS - 1}]]
    set list [lmap id [lsort -unique [concat [dict get $S(start_p) id] $S(chosen) $S(front_ss)]] {list $id ss 0}]
    corners [concat $list [list [list $S(chosen) tt 1] [list $S(chosen) ss 1]]]

    # the start as the committed schematic netlists it, one finger a device, beyond the cap
    set S(nf1) [dict get [lindex [evaluate_all [list [list [dict replace $S(start) fingers 1] "start with nf 1"]] 1] 0] id]

    set S(kitvmin) [dict create]
    set jobs {}
    foreach k $S(kits) {
        foreach {corner rails} {tt 0 ss 0 tt 1 ss 1} {
            set name ${corner}[expr {$rails ? "_rails" : ""}]
            lappend jobs [list $k $name [list kit $k {} $corner $rails [file join $S(run) vmin ${k}_$name]]]
        }
    }
    foreach j $jobs v [vmin_strict [lmap j $jobs {lindex $j 2}]] {
        lassign $j k name
        dict set S(kitvmin) $k $name $v
        say "$k lowest supply $name: [expr {[dict get $v vmin_v] eq "" ? "out ([dict get $v status])" : [dict get $v vmin_v]}]"
    }
}

# the kit's lowest supply at a corner: the larger of the pair's
proc step5::kit_supply {name} {
    variable S
    set worst {}
    foreach k $S(kits) {
        set v [dict get $S(kitvmin) $k $name vmin_v]
        if {$v eq ""} {return ""}
        if {$worst eq "" || $v > $worst} {set worst $v}
    }
    return $worst
}

proc step5::g3 {v {scale 1}} {expr {$v eq "" ? "-" : [format %.3g [expr {$v * $scale}]]}}
proc step5::f1 {v {scale 1}} {expr {$v eq "" ? "-" : [format %.1f [expr {$v * $scale}]]}}
proc step5::f2 {v {scale 1}} {expr {$v eq "" ? "-" : [format %.2f [expr {$v * $scale}]]}}
proc step5::volts {v} {
    if {$v eq ""} {return out}
    return $v
}

# lengths and widths of a point in short: W n/p, then each role's L n/p
proc step5::describe {point} {
    set s "W [dict get $point fw_n]/[dict get $point fw_p]"
    foreach {k v} $point {
        if {[regexp {^l_(.+)_n$} $k -> role]} {append s "; $role [dict get $point l_${role}_n]/[dict get $point l_${role}_p]"}
    }
    if {[dict get $point fingers] != 2} {append s "; nf [dict get $point fingers]"}
    return $s
}

proc step5::meets {p} {
    variable S
    set k [dict get $S(kit) areas]
    expr {[dict get $p works] && [dict get $p pdp] <= [dict get $k pdp] && [dict get $p delay] <= [dict get $k delay]}
}

# per searched coordinate, from its first-pass scan: the interior bins where a gain over the
# scan's own starting value shows
proc step5::gains {} {
    variable S
    set out {}
    foreach row [lindex $S(passes) 0 1] {
        lassign $row coord cands was now met
        lassign $coord role t
        set base {}
        foreach c $cands {lassign $c v id; if {$v == $was} {set base [point_of $id]}}
        if {$base eq ""} continue
        set leak_bins {}
        set vmin_bins {}
        set leak_edge 0
        set vmin_edge 0
        set seq {}
        foreach c $cands {
            lassign $c v id
            set p [point_of $id]
            if {![dict get $p works]} continue
            set axis [expr {$role eq "w" ? "w" : "l"}]
            set in [inside_axis [dict get $S(bins) $t] $axis $v]
            set l [expr {$role eq "w" ? [dict get $p point l_[lindex [dict keys $S(roles)] 0]_$t] : $v}]
            set w [expr {$role eq "w" ? $v : [dict get $p point fw_$t]}]
            set bin [bin_of $t $l $w]
            lappend seq [list $v [dict get $p tot100] [dict get $p vmin_mv]]
            if {[dict get $p tot100] < 0.95 * [dict get $base tot100]} {
                if {$in} {lappend leak_bins $bin} else {set leak_edge 1}
            }
            if {[dict get $p vmin_mv] ne "" && [dict get $base vmin_mv] ne "" && [dict get $p vmin_mv] < [dict get $base vmin_mv] - 10} {
                if {$in} {lappend vmin_bins $bin} else {set vmin_edge 1}
            }
        }
        set seq [lsort -real -index 0 $seq]
        lappend out [list $coord $was $now [lsort -unique $leak_bins] $leak_edge [monotone [lmap x $seq {lindex $x 1}]] \
            [lsort -unique $vmin_bins] $vmin_edge [monotone [lmap x $seq {lindex $x 2}]]]
    }
    return $out
}

# values that move one way only (equal steps allowed); a missing value breaks it
proc step5::monotone {values} {
    if {"" in $values || [llength $values] < 3} {return 0}
    set up 0
    set down 0
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b > $a} {set up 1}
        if {$b < $a} {set down 1}
    }
    expr {!($up && $down)}
}

# a gain is physical where it shows inside two bins or more, or where the figure moves one way
# over the whole scan; inside one bin alone, or only at bin bounds, it is taken as an artefact
proc step5::verdict {bins edge monotone} {
    if {![llength $bins] && !$edge} {return "no gain"}
    if {![llength $bins]} {return "only at bin bounds: artefact"}
    if {[llength $bins] >= 2} {return "bins [join $bins {, }]: physical"}
    if {$monotone} {return "bin [join $bins], and one way over the whole scan: physical"}
    return "bin [join $bins] only: artefact"
}

proc step5::write_report {early} {
    variable S
    variable STEP_MV
    variable INSIDE
    variable RATIO
    variable W_N
    variable W_P
    variable PASSES
    variable NEAR
    set R {}
    set made "made by: $S(cmd) (commit $S(commit))"
    if {[info exists S(again)]} {append made "; text written again from its state by $S(again)"}
    set kitname [join [lmap k $S(kits) {regsub {^sky130_fd_sc_hd__} $k {}}] " + "]
    append R "<!-- $made -->\n# Sizing step 5: $S(cell)\n\n"
    append R "## Rule\n\n"
    append R "Written by the driver before the first simulation, and applied in this order:\n\n"
    append R "1. Only points whose PDP and worst delay at 100 fF (tt, 1.80 V, 25 C) are no worse than\
the kit's $kitname count. If no point meets both, that is a listed miss and the rest of the rule\
applies to every point.\n"
    append R "2. Among them, the least lowest supply at tt with the recovery test (vmin_v of\
sizing/vmin.tcl, inputs at 0.1 and 0.9 VDD). Points within one $STEP_MV mV step of the least count\
as equal.\n"
    append R "3. Among those, the least mean leakage at tt 100 C, 1.80 V, counted as the power drawn from every\
source including the inputs, because pass devices draw part of the leakage from the inputs (Design review of the\
architecture, DR-15). The supply current (VPWR and VPB) and 25 C are shown beside.\n\n"
    append R "A point is chosen only if every finger lies at least $INSIDE um inside every bound of\
the model bin that holds it, in W and in L. Points on a bound are measured and shown, never\
chosen. The coordinate search applies the same rule to the candidates of each coordinate, among\
those whose moved size lies inside its bin on that axis. At the chosen point the P/N ratio (range\
[lindex $RATIO 0] to [lindex $RATIO 1]) is recorded[expr {[dict exists $S(nodes) xo] ? ", and the XOR/XNOR transition criterion of the core" : ""}].\n"
    if {$early} {
        writef [file join $S(run) report.md] $R
        return
    }

    set start [point_of [dict get $S(start_p) id]]
    set chosen [point_of $S(chosen)]
    set nf1 [point_of $S(nf1)]
    set k [dict get $S(kit) areas]
    set kb [dict get $S(kit) bare]
    set run "`$S(cmd)`, commit $S(commit)"

    append R "\n## Bench\n\n"
    set each 0.0
    dict for {key p} $S(cache) {set each [expr {$each + [dict get $p session_s] + [dict get $p vmin_s]}]}
    set cores [expr {[info exists S(jobs)] && $S(jobs) > 1 ? "with the lowest-supply searches $S(jobs) at a time, each on one core" : "on one core"}]
    append R "Run: $run, [dict size $S(cache)] points, [format %.0f $S(seconds)] s $cores\
([format %.0f [expr {$each / [dict size $S(cache)]}]] s of simulation a point at tt, then the further corners and the kit's supplies). The cell is\
build/cdl/$S(cell).cdl with every device in two fingers (nf 2, W twice the finger), as the layout draws it,\
so each finger falls in its own model bin. The committed schematics give each device as one finger of the\
whole W (nf 1), which ngspice bins as one wide device, and the run measures the start that way\
beside ($S(nf1)). The kit's cells come from its CDL by vmin::kit_subckt, given the schematics' drain\
and source areas (0.29 um of diffusion beyond the gate); the same cells without areas, as the CDL\
reads, are shown beside. Both sit in the cell's ngspice -p session (one thread, models\
libs.tech/combined/sky130.lib.spice section tt, gmin [vmin::gmin_of $S(options)] from\
tech/spice_options.spice, abstol 1e-16, `$measure::ACCURACY`, all checked in ngspice's option\
listing), each with its own supply, inputs and 100 fF on every output; sizes change by alterparam\
and reset.\n\n"
    append R "| measure | how |\n|---|---|\n"
    append R "| leakage | DC operating point in every input state, inputs at the rails, tt 25 C and 100 C, 1.80 V; mean over the states of the supply current (VPWR and VPB) and of the power of every source including the inputs |\n"
    append R "| PDP | walk of every ordered transition of the [expr {1 << [llength [dict get $S(info) inputs]]}] vectors, 10 ns a vector, 100 ps ramps, `$S(tran)`; worst 50 %-50 % delay of any output, mean supply power over the walk (input charge excluded), PDP their product (sizing/measure.tcl) |\n"
    append R "| lowest supply | sizing/vmin.tcl (vmin::bench_of, vmin::search) on the point's netlist, its own session: DC, walk, recovery test, the largest; inputs at 0.1 and 0.9 VDD unless at the rails |\n"
    if {$S(cell) eq "sulk_inv_st_1"} {
        append R "| hysteresis | a copy of the cell without load, A a triangle from 0 to 1.80 V and back, 1 us each way, tt 25 C; VT+ and VT- where Y crosses VDD/2, (VT+ - VT-)/VDD |\n"
    }
    append R "\nCandidates: nfet L [join $S(l_n) {, }]; pfet L [join $S(l_p) {, }]"
    if {$S(widths)} {
        append R "; nfet finger [join $W_N {, }]; pfet finger [join $W_P {, }] um."
    } else {
        append R " um. The finger widths and the core's pass, stack and feedback lengths are sulk_xxn2_1's step-5 result\
(sizing/sizes.tcl), because the drawn row takes one finger width and the five\
schematics share one core."
    }
    append R " The first pass tries every candidate of each coordinate, later passes the [expr {2 * $NEAR}] lengths\
next to the current one (the candidate sets are cut there to bound the run)\
and every width, for at most $PASSES passes and $S(max_points) points.\n"
    set e $S(estimate)
    append R "\nEstimate printed before the search: [dict get $e first] points in the first pass, at most\
[dict get $e later] in each later one, [format %.0f [dict get $e each]] s for the first point, so at most about\
[format %.0f [dict get $e minutes]] minutes before the ss, rails and kit runs.\n"

    # chosen point
    append R "\n## Chosen point\n\n"
    append R "Point $S(chosen), by the rule over every working point inside its bins ([llength [dict get $S(rule) band]] within one step of the least supply:\
[join [dict get $S(rule) band] {, }]).[expr {[key $S(end)] ne [key [dict get $chosen point]] ? " The coordinate search ended at [dict get [point_of_point $S(end)] id]." : " The coordinate search ended there."}]\n\n"
    append R "| role | nfets | nfet L (um) | bin | pfets | pfet L (um) | bin | start L n/p |\n|---|---|---|---|---|---|---|---|\n"
    dict for {role spec} $S(roles) {
        set ln [dict get $chosen point l_${role}_n]
        set lp [dict get $chosen point l_${role}_p]
        append R "| $role[expr {$role in $S(fixed) ? " (sulk_xxn2_1)" : ""}] | [join [dict get $spec n] { }] | $ln | [bin_of n $ln [dict get $chosen point fw_n]] |\
[join [dict get $spec p] { }] | $lp | [bin_of p $lp [dict get $chosen point fw_p]] |\
[dict get $start point l_${role}_n]/[dict get $start point l_${role}_p] |\n"
    }
    set wn [dict get $chosen point fw_n]
    set wp [dict get $chosen point fw_p]
    set ratio [expr {$wp / $wn}]
    append R "\nFinger widths: nfet $wn um, pfet $wp um (W = 2 x finger: [format %.2f [expr {2*$wn}]] and [format %.2f [expr {2*$wp}]] um);\
the start had [dict get $start point fw_n] and [dict get $start point fw_p] um. P/N ratio Wp/Wn = [format %.2f $ratio],\
[expr {$ratio >= [lindex $RATIO 0] - 1e-9 && $ratio <= [lindex $RATIO 1] + 1e-9 ? "inside" : "outside"}] the range [lindex $RATIO 0] to [lindex $RATIO 1].\n"
    if {[dict exists $S(nodes) xo]} {
        set lim [expr {$measure::XX_LIMIT * $measure::XX_IN_1090 * 1e12}]
        append R "\nXOR/XNOR transition criterion (read as in the Sizing study, step 3: each 10-90 % transition of\
xo and xn at most 10 % longer than the 80 ps 10-90 % time of the input ramp that caused it, limit [format %.0f $lim] ps):\
worst [f1 [dict get $chosen xx_worst] 1e12] ps ([dict get $chosen xx_at]), margin [f1 [dict get $chosen xx_margin] 1e12] ps:\
[expr {[dict get $chosen xx_margin] >= 0 ? "met" : "not met"}]. At the start: worst [f1 [dict get $start xx_worst] 1e12] ps.\n"
    }

    append R "\n| figure | chosen $S(chosen) | start [dict get $start id] | $kitname (areas) | $kitname (CDL bare) | start, nf 1 $S(nf1) |\n|---|---|---|---|---|---|\n"
    foreach {label key scale} {
        "mean supply leakage, tt 25 C (pA)" leak25 1e12
        "mean power of every source, tt 25 C (pW)" tot25 1e12
        "mean supply leakage, tt 100 C (pA)" leak100 1e12
        "mean power of every source, tt 100 C (pW)" tot100 1e12
        "worst delay at 100 fF (ps)" delay 1e12
        "mean supply power (uW)" power 1e6
        "PDP (fJ)" pdp 1e15
    } {
        set f [expr {$key eq "delay" ? "f1" : $key eq "pdp" ? "f2" : "g3"}]
        append R "| $label | [$f [dict get $chosen $key] $scale] | [$f [dict get $start $key] $scale] | [$f [dict get $k $key] $scale] | [$f [dict get $kb $key] $scale] | [$f [dict get $nf1 $key] $scale] |\n"
    }
    foreach {label name} {"lowest supply, tt, inputs 0.1/0.9 VDD (V)" tt "lowest supply, ss 100 C (V)" ss \
            "lowest supply, tt, inputs at the rails (V)" tt_rails "lowest supply, ss 100 C, inputs at the rails (V)" ss_rails} {
        set cv [expr {$name eq "tt" ? [dict get $chosen vmin] : ([dict exists $chosen corners $name] ? [dict get $chosen corners $name] : "")}]
        set sv [expr {$name eq "tt" ? [dict get $start vmin] : ([dict exists $start corners $name] ? [dict get $start corners $name] : "")}]
        set nv [expr {$name eq "tt" ? [dict get $nf1 vmin] : ""}]
        append R "| $label | [vfig $cv] | [vfig $sv] | [kit_vfig $name] | - | [vfig $nv] |\n"
    }
    if {$S(cell) eq "sulk_inv_st_1"} {
        append R "| hysteresis (VT+ - VT-)/VDD, tt 25 C | [format %.3f [dict get $chosen hyst frac]] | [format %.3f [dict get $start hyst frac]] | - | - | [format %.3f [dict get $nf1 hyst frac]] |\n"
    }
    append R "\nLowest supplies as `largest (DC / walk / recovery)`. Run: $run.\n"

    # per kit cell
    append R "\n| kit cell | delay (ps) | power (uW) | PDP (fJ) | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) |\n|---|---|---|---|---|---|---|---|\n"
    dict for {name c} [dict get $S(kit) cells] {
        set f [dict get $c figs]
        append R "| $name | [f1 [dict get $f delay] 1e12] | [g3 [dict get $f power] 1e6] | [g3 [dict get $f pdp] 1e15] |\
[g3 [dict get $c leak 25 supply] 1e12] | [g3 [dict get $c leak 25 power] 1e12] | [g3 [dict get $c leak 100 supply] 1e12] | [g3 [dict get $c leak 100 power] 1e12] |\n"
    }
    append R "\nRun: $run (first point's session).\n"
    set inputs [dict get $S(info) inputs]
    append R "\nLeakage of each input state at the chosen point and at the start (supply current, pA; [join $inputs {, }] at the rails):\n\n"
    set count [expr {1 << [llength $inputs]}]
    append R "| point | temperature |[join [lmap n [lsort -integer [dict keys [dict get $chosen states 25]]] {format " %s |" [join [vmin::bits $inputs $n] {}]}] {}]\n"
    append R "|---|---|[string repeat ---| $count]\n"
    foreach p [list $chosen $start] {
        foreach temp {25 100} {
            append R "| [dict get $p id] | $temp C |[join [lmap n [lsort -integer [dict keys [dict get $p states $temp]]] {format " %s |" [g3 [lindex [dict get $p states $temp $n] 0] 1e12]}] {}]\n"
        }
    }
    append R "\nRun: $run.\n"

    # cost of each choice
    append R "\n## What each choice cost\n\n"
    append R "Each move of the search, with the point it led to, against the start [dict get $start id].\n\n"
    append R "| pass | coordinate | from | to | point | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply tt (V) | PDP (fJ) | delay (ps) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    append R "| - | start | - | - | [dict get $start id] | [g3 [dict get $start tot100] 1e12] | [g3 [dict get $start leak100] 1e12] | [g3 [dict get $start leak25] 1e12] | [volts [dict get $start vmin vmin_v]] | [f2 [dict get $start pdp] 1e15] | [f1 [dict get $start delay] 1e12] |\n"
    foreach m $S(moves) {
        lassign $m pass coord was now id
        set p [point_of $id]
        append R "| $pass | [coord_name $coord] | $was | $now | $id | [g3 [dict get $p tot100] 1e12] ([pct [dict get $p tot100] [dict get $start tot100]]) | [g3 [dict get $p leak100] 1e12] ([pct [dict get $p leak100] [dict get $start leak100]]) |\
[g3 [dict get $p leak25] 1e12] ([pct [dict get $p leak25] [dict get $start leak25]]) | [volts [dict get $p vmin vmin_v]] ([dmv $p $start]) |\
[f2 [dict get $p pdp] 1e15] ([pct [dict get $p pdp] [dict get $start pdp]]) | [f1 [dict get $p delay] 1e12] |\n"
    }
    if {[key $S(end)] ne [key [dict get $chosen point]]} {
        append R "| - | chosen | - | - | $S(chosen) | [g3 [dict get $chosen tot100] 1e12] ([pct [dict get $chosen tot100] [dict get $start tot100]]) | [g3 [dict get $chosen leak100] 1e12] ([pct [dict get $chosen leak100] [dict get $start leak100]]) |\
[g3 [dict get $chosen leak25] 1e12] ([pct [dict get $chosen leak25] [dict get $start leak25]]) | [volts [dict get $chosen vmin vmin_v]] ([dmv $chosen $start]) |\
[f2 [dict get $chosen pdp] 1e15] ([pct [dict get $chosen pdp] [dict get $start pdp]]) | [f1 [dict get $chosen delay] 1e12] |\n"
    }

    # misses
    append R "\nRun: $run.\n"
    append R "\n## Misses\n\n"
    set misses [misses $chosen]
    if {![llength $misses]} {append R "None.\n"} else {foreach m $misses {append R "- $m\n"}}

    # physical gains and artefacts
    append R "\n## Physical gains and model artefacts\n\n"
    append R "From each coordinate's first-pass scan (the other sizes as they stood then): the model bins\
(cards nshort_model.N and phighvt_model.N) of the candidates inside their bins where the leakage at\
100 C (the power of every source) fell more than 5 %, or the lowest supply more than one step, below the scan's starting value.\
A gain that shows in two bins or more, or in one bin while the figure moves one way over the\
whole scan, is taken as physical; one that shows in one bin only against the trend, or only at a bin\
bound, as a model artefact, as in the Device map (section Physical differences and bin\
artefacts). In that map the nfet's off-current has a smooth minimum near L 0.18 um for the 0.42 um\
finger and falls towards L 0.50 um for wider fingers, the hvt pfet's is a GIDL term at 25 C that\
falls smoothly with L, and drain junctions carry about 1 pA a finger at 100 C.\n\n"
    append R "| coordinate | from | to | bin of the pick | leakage 100 C (every source) gain | lowest supply gain |\n|---|---|---|---|---|---|\n"
    foreach g [gains] {
        lassign $g coord was now lb le lm vb ve vm
        lassign $coord role t
        set pb [expr {$role eq "w" ? [bin_of $t [dict get $chosen point l_[lindex [dict keys $S(roles)] 0]_$t] $now] : [bin_of $t $now [dict get $chosen point fw_$t]]}]
        append R "| [coord_name $coord] | $was | $now | $pb | [verdict $lb $le $lm] | [verdict $vb $ve $vm] |\n"
    }

    append R "\nRun: $run.\n"

    # front
    append R "\n## Front: leakage at 100 C against the lowest supply\n\n"
    append R "Every working point's (lowest supply at tt, mean leakage at 100 C as the rule counts it, the power of\
every source); the points no other\
point beats in both are listed (plot: build/sizing/step5/$S(cell)/front.svg). Lowest supply at ss for\
the first $::step5::FRONT_SS of them.\n\n"
    append R "| point | sizes | lowest supply tt (V) | total 100 C (pW) | leakage 100 C (pA) | leakage 25 C (pA) | lowest supply ss (V) | PDP (fJ) | delay (ps) | meets kit | bins |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach id $S(front) {
        set p [point_of $id]
        set ss -
        if {[dict exists $p corners ss]} {set ss [volts [dict get $p corners ss vmin_v]]}
        append R "| $id | [describe [dict get $p point]] | [volts [dict get $p vmin vmin_v]] | [g3 [dict get $p tot100] 1e12] | [g3 [dict get $p leak100] 1e12] | [g3 [dict get $p leak25] 1e12] | $ss |\
[f2 [dict get $p pdp] 1e15] | [f1 [dict get $p delay] 1e12] | [expr {[meets $p] ? "yes" : "no"}] | [expr {[llength [dict get $p edges]] ? "edge" : "inside"}] |\n"
    }
    append R "\nRun: $run.\n"
    write_svg

    # every pass
    append R "\n## Search\n\n"
    append R "Every point the search evaluated, a table a pass (also results.csv). Kit: PDP [f2 [dict get $k pdp] 1e15] fJ,\
delay [f1 [dict get $k delay] 1e12] ps. `edge`: a finger on or within $INSIDE um of a bound of its bin\
(measured, never chosen). **bold**: the value the rule kept for the coordinate.\n"
    foreach ps $S(passes) {
        lassign $ps pass rows changed
        append R "\n### Pass $pass ([expr {$changed ? "sizes changed" : "no change"}])\n\n"
        append R "| point | coordinate | value | bins | leakage 25 C (pA) | leakage 100 C (pA) | total 100 C (pW) | lowest supply tt (V) | PDP (fJ) | delay (ps) | meets kit |[expr {$S(cell) eq "sulk_inv_st_1" ? " hysteresis |" : ""}]\n"
        append R "|---|---|---|---|---|---|---|---|---|---|---|[expr {$S(cell) eq "sulk_inv_st_1" ? "---|" : ""}]\n"
        foreach row $rows {
            lassign $row coord cands was now met
            foreach c $cands {
                lassign $c v id
                set p [point_of $id]
                set vv $v
                if {$v == $now} {set vv "**$v**"}
                set bins [expr {[llength [dict get $p edges]] ? "edge" : "inside"}]
                lassign $coord role t
                set axis [expr {$role eq "w" ? "w" : "l"}]
                if {![inside_axis [dict get $S(bins) $t] $axis $v]} {set bins "edge ($axis)"}
                append R "| $id | [coord_name $coord] | $vv | $bins | [g3 [dict get $p leak25] 1e12] | [g3 [dict get $p leak100] 1e12] | [g3 [dict get $p tot100] 1e12] |\
[volts [dict get $p vmin vmin_v]] | [f2 [dict get $p pdp] 1e15] | [f1 [dict get $p delay] 1e12] | [expr {![dict get $p works] ? "fails: [dict get $p status]" : [meets $p] ? "yes" : "no"}] |[expr {[dict exists $p hyst] ? " [format %.3f [dict get $p hyst frac]] |" : ""}]\n"
            }
        }
    }
    if {$S(capped)} {append R "\nThe search stopped at its cap of $S(max_points) points.\n"}
    append R "\nRun: $run.\n"
    writef [file join $S(run) report.md] $R
}

proc step5::coord_name {coord} {
    lassign $coord role t
    expr {$role eq "w" ? "${t}fet finger W" : "$role ${t}fet L"}
}

proc step5::pct {v base} {
    if {$v eq "" || $base eq "" || $base == 0} {return "-"}
    format %+.0f%% [expr {($v / $base - 1) * 100}]
}

proc step5::dmv {p base} {
    set a [dict get $p vmin_mv]
    set b [dict get $base vmin_mv]
    if {$a eq "" || $b eq ""} {return "-"}
    format "%+d mV" [expr {$a - $b}]
}

proc step5::vfig {v} {
    if {$v eq ""} {return "-"}
    if {[dict get $v vmin_v] eq ""} {return "out: [dict get $v status]"}
    return "[dict get $v vmin_v] ([dict get $v vmin_dc_v] / [dict get $v vmin_tran_v] / [dict get $v vmin_rec_v])"
}

proc step5::kit_vfig {name} {
    variable S
    set parts {}
    foreach k $S(kits) {
        set v [dict get $S(kitvmin) $k $name]
        lappend parts [expr {[llength $S(kits)] > 1 ? "[regsub {^sky130_fd_sc_hd__} $k {}] " : ""}][vfig $v]
    }
    join $parts "; "
}

# misses at the chosen point, with numbers
proc step5::misses {chosen} {
    variable S
    variable RATIO
    set out {}
    set k [dict get $S(kit) areas]
    set kitname [join [lmap x $S(kits) {regsub {^sky130_fd_sc_hd__} $x {}}] " + "]
    if {![dict get $S(rule) met]} {
        lappend out "No point inside its bins meets the kit's PDP ([f2 [dict get $k pdp] 1e15] fJ) and worst delay ([f1 [dict get $k delay] 1e12] ps);\
the chosen point has [f2 [dict get $chosen pdp] 1e15] fJ and [f1 [dict get $chosen delay] 1e12] ps, and the rest of the rule was applied to every point."
    }
    foreach {name label} {tt "tt" ss "ss 100 C" tt_rails "tt, inputs at the rails" ss_rails "ss 100 C, inputs at the rails"} {
        if {$name eq "tt"} {set mine [dict get $chosen vmin vmin_v]} else {set mine [dict get $chosen corners $name vmin_v]}
        set theirs [kit_supply $name]
        if {$mine eq ""} {
            lappend out "Lowest supply at $label: the search ran out ([expr {$name eq "tt" ? [dict get $chosen vmin status] : [dict get $chosen corners $name status]}])."
        } elseif {$theirs ne "" && $mine > $theirs + 1e-9} {
            lappend out "Lowest supply at $label: $mine V against $theirs V for $kitname ([format %+.0f [expr {($mine - $theirs) * 1000}]] mV)."
        }
    }
    foreach {key label} {leak25 "mean supply leakage at tt 25 C" leak100 "mean supply leakage at tt 100 C" \
            tot25 "mean power of every source at tt 25 C" tot100 "mean power of every source at tt 100 C"} {
        set unit [expr {[string match tot* $key] ? "pW" : "pA"}]
        if {[dict get $chosen $key] > [dict get $k $key]} {
            lappend out "[string totitle $label 0 0]: [g3 [dict get $chosen $key] 1e12] $unit against [g3 [dict get $k $key] 1e12] $unit for $kitname\
([format %.2f [expr {[dict get $chosen $key] / [dict get $k $key]}]]x)."
        }
    }
    set broken {}
    dict for {key p} $S(cache) {if {![dict get $p works]} {lappend broken "[dict get $p id] ([dict get $p status])"}}
    if {[llength $broken]} {lappend out "Points that do not work or whose lowest-supply search stopped, never picked: [join $broken {; }]."}
    set ratio [expr {[dict get $chosen point fw_p] / [dict get $chosen point fw_n]}]
    if {$ratio < [lindex $RATIO 0] - 1e-9 || $ratio > [lindex $RATIO 1] + 1e-9} {
        lappend out "P/N ratio [format %.2f $ratio], outside [lindex $RATIO 0] to [lindex $RATIO 1]."
    }
    if {[dict exists $S(nodes) xo] && [dict get $chosen xx_margin] < 0} {
        lappend out "XOR/XNOR transition criterion not met: worst [f1 [dict get $chosen xx_worst] 1e12] ps, [f1 [expr {-[dict get $chosen xx_margin]}] 1e12] ps past the limit."
    }
    if {[dict exists $chosen hyst] && [dict get $chosen hyst frac] < 0.25} {
        lappend out "Hysteresis [format %.3f [dict get $chosen hyst frac]] of VDD, under the schmitt bench's 0.25."
    }
    return $out
}

# a small plot of the front: every point grey, the front black, the chosen point ringed
proc step5::write_svg {} {
    variable S
    set pts {}
    dict for {key p} $S(cache) {
        if {[dict get $p works] && [dict get $p vmin_mv] ne "" && [dict get $p point fingers] == 2} {lappend pts $p}
    }
    if {![llength $pts]} return
    set xs [lmap p $pts {dict get $p vmin_mv}]
    set ys [lmap p $pts {expr {[dict get $p tot100] * 1e12}}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 10}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 10}]
    set y0 0.0
    set y1 [expr {[tcl::mathfunc::max {*}$ys] * 1.1}]
    set W 480
    set H 320
    set m 50
    set sx [expr {($W - 2 * $m) / double($x1 - $x0)}]
    set sy [expr {($H - 2 * $m) / ($y1 - $y0)}]
    set s "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"11\">\n"
    append s "<rect x=\"$m\" y=\"$m\" width=\"[expr {$W - 2*$m}]\" height=\"[expr {$H - 2*$m}]\" fill=\"none\" stroke=\"black\"/>\n"
    append s "<text x=\"[expr {$W/2}]\" y=\"[expr {$H - 12}]\" text-anchor=\"middle\">lowest supply at tt (mV), [format %.0f $x0] to [format %.0f $x1]</text>\n"
    append s "<text x=\"14\" y=\"[expr {$H/2}]\" transform=\"rotate(-90 14 [expr {$H/2}])\" text-anchor=\"middle\">power of every source at 100 C (pW), 0 to [format %.3g $y1]</text>\n"
    append s "<text x=\"$m\" y=\"[expr {$m - 10}]\">$S(cell): $S(cmd), commit $S(commit)</text>\n"
    foreach p $pts {
        set cx [format %.1f [expr {$m + ([dict get $p vmin_mv] - $x0) * $sx}]]
        set cy [format %.1f [expr {$H - $m - ([dict get $p tot100] * 1e12 - $y0) * $sy}]]
        set on [expr {[dict get $p id] in $S(front)}]
        append s "<circle cx=\"$cx\" cy=\"$cy\" r=\"3\" fill=\"[expr {$on ? "black" : "#aaaaaa"}]\"><title>[dict get $p id]</title></circle>\n"
        if {[dict get $p id] eq $S(chosen)} {
            append s "<circle cx=\"$cx\" cy=\"$cy\" r=\"7\" fill=\"none\" stroke=\"red\"/>\n"
        }
    }
    append s "</svg>\n"
    writef [file join $S(run) front.svg] $s
}

# W and L of every device at the chosen point
proc step5::write_sizes {} {
    variable S
    set p [point_of $S(chosen)]
    set s "# build/sizing/step5/$S(cell)/sizes.tcl made by: $S(cmd) (commit $S(commit)), point $S(chosen)\n"
    set sizes [sizes_of $S(roles) [dict get $p point]]
    foreach line [split $S(celltext) \n] {
        if {![regexp {^X(M\S+)\s} $line -> dev]} continue
        lassign [dict get $sizes $dev] w l
        append s "dict set SIZES $S(cell) $dev {W $w L $l}\n"
    }
    writef [file join $S(run) sizes.tcl] $s
}

proc step5::write_results {} {
    variable S
    set s "# build/sizing/step5/$S(cell)/results.csv made by: $S(cmd) (commit $S(commit))\n[csv_head]\n"
    set rows {}
    dict for {key p} $S(cache) {lappend rows [list [dict get $p id] [csv_line $p]]}
    foreach r [lsort -index 0 $rows] {append s [lindex $r 1] \n}
    writef [file join $S(run) results.csv] $s
}

# the run's state, so that -report can write the report again without simulating
proc step5::save_state {} {
    variable S
    set keep [dict create]
    foreach k [array names S] {
        if {$k in {csv progress}} continue
        dict set keep $k $S($k)
    }
    writef [file join $S(run) state.tcl] "array set S [list $keep]\n"
}

proc step5::main {argv} {
    variable S
    variable CELLS
    variable CORE_CELL
    variable L_N
    variable L_P
    variable MAX_POINTS
    variable ROOT
    variable RUNS
    global env
    array unset S
    set again [expr {[lindex $argv end] eq "-report"}]
    if {$again} {set argv [lrange $argv 0 end-1]}
    set jobs 1
    if {[lindex $argv end-1] eq "-jobs"} {
        set jobs [lindex $argv end]
        set argv [lrange $argv 0 end-2]
        if {![string is integer -strict $jobs] || $jobs < 1} {puts stderr "step5: -jobs $jobs"; return 2}
    }
    if {[llength $argv] != 1 || ![dict exists $CELLS [lindex $argv 0]]} {
        puts stderr "usage: tclsh sizing/size.tcl -step5 CELL ?-jobs N? | -step5 CELL -report (CELL: [join [dict keys $CELLS] {, }])"
        return 2
    }
    set cell [lindex $argv 0]
    if {$again} {
        # the report, sizes and results of the last run again, from its state
        set file [file join $RUNS $cell state.tcl]
        if {![file readable $file]} {puts stderr "step5: no $file (run the step first)"; return 1}
        if {[catch {
            source $file
            if {$S(cell) ne $cell} {error "$file holds $S(cell)"}
            set S(again) "tclsh sizing/size.tcl -step5 $cell -report (commit [commit])"
            dict set S(cache) [key [dict replace $S(start) fingers 1]] label "start with nf 1"
            write_report 0
            write_sizes
            write_results
        } err opts]} {
            puts stderr "step5: $cell: $err\n[dict get $opts -errorinfo]"
            return 1
        }
        puts "step5: $cell: report written again from $file"
        return 0
    }
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
        puts stderr "step5: PDK_ROOT must name the folder holding sky130A"
        return 1
    }
    if {[auto_execok ngspice] eq ""} {puts stderr "step5: ngspice not found"; return 1}
    set spec [dict get $CELLS $cell]
    set S(cell) $cell
    set S(cmd) "tclsh sizing/size.tcl -step5 $cell"
    set S(commit) [commit]
    set S(run) [file join $RUNS $cell]
    set S(roles) [dict get $spec roles]
    set S(fixed) [dict get $spec fixed]
    set S(widths) [dict get $spec widths]
    set S(kits) [dict get $spec kits]
    set S(l_n) [expr {[dict exists $spec lengths] ? [dict get $spec lengths n] : $L_N}]
    set S(l_p) [expr {[dict exists $spec lengths] ? [dict get $spec lengths p] : $L_P}]
    set S(max_points) [expr {[dict exists $spec points] ? [dict get $spec points] : $MAX_POINTS}]
    set S(pdk) $env(PDK_ROOT)
    set S(options) [file join $ROOT tech spice_options.spice]
    set S(capped) 0
    set S(jobs) $jobs
    set S(cache) [dict create]
    set t0 [clock milliseconds]
    if {[catch {
        file delete -force $S(run)
        file mkdir [file join $S(run) points] [file join $S(run) vmin]
        set S(progress) [open [file join $S(run) progress.txt] w]
        set S(bins) [model_bins $S(pdk)]
        set S(info) [vmin::cell_info [file join $ROOT cells $cell cell.tcl]]
        set S(celltext) [readf [file join $ROOT build cdl $cell.cdl]]
        set S(ports) [dict get [vmin::subckt $S(celltext) $cell] ports]
        set S(kitcdl) [readf [file join $S(pdk) sky130A libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl]]
        foreach k $S(kits) {dict set S(kitports) $k [dict get [vmin::subckt $S(kitcdl) $k] ports]}
        set core {}
        if {[llength $S(fixed)] || !$S(widths)} {set core [::sizes_of $CORE_CELL]}
        set S(start) [start_point $core]
        set S(nodes) {}
        if {[vmin::has_net [dict get [vmin::subckt $S(celltext) $cell] body] xo]} {set S(nodes) {xo {}}}
        write_report 1

        set S(csv) [open [file join $S(run) points.csv] w]
        puts $S(csv) [csv_head]
        open_session [rewrite $S(celltext) [sizes_of $S(roles) {} 1]] [join [concat \
            [lmap k $S(kits) {kit_text $S(kitcdl) $k 0}] [lmap k $S(kits) {kit_text $S(kitcdl) $k 1}]] \n]
        search
        finish
        ng_stop
        set S(seconds) [expr {([clock milliseconds] - $t0) / 1000.0}]
        save_state
        write_report 0
        write_sizes
        write_results
        close $S(csv)
    } err opts]} {
        ng_stop
        catch {close $S(csv)}
        say "step5: $cell: $err"
        puts stderr [dict get $opts -errorinfo]
        catch {close $S(progress)}
        return 1
    }
    say "step5: $cell done in [format %.0f $S(seconds)] s, [dict size $S(cache)] points: [file join $S(run) report.md]"
    close $S(progress)
    return 0
}

# the kit's cells extracted (signoff extract), beside step 5: each in a session of its own on
# the same bench, then their lowest supplies; build/sizing/step5/kit/report.md
proc step5::kit_main {argv} {
    variable S
    variable CELLS
    variable KIT_FUNCTIONS
    variable ROOT
    variable RUNS
    global env
    set jobs 1
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs"} {
        set jobs [lindex $argv 1]
    } elseif {[llength $argv]} {
        set jobs 0
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "usage: tclsh sizing/size.tcl -step5-kit ?-jobs N?"
        return 2
    }
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
        puts stderr "step5: PDK_ROOT must name the folder holding sky130A"
        return 1
    }
    set kits {}
    dict for {c spec} $CELLS {foreach k [dict get $spec kits] {if {$k ni $kits} {lappend kits $k}}}
    set dir [file join $RUNS kit]
    set rows {}
    if {[catch {
        file delete -force $dir
        foreach k $kits {
            set ext [file join $ROOT build extracted $k.spice]
            if {![file readable $ext]} {error "no $ext (signoff extract signoff/sulk.toml $k)"}
            array unset S
            set kf [dict get $KIT_FUNCTIONS $k]
            set S(cell) $k
            set S(run) [file join $dir $k]
            set S(pdk) $env(PDK_ROOT)
            set S(options) [file join $ROOT tech spice_options.spice]
            set S(celltext) [readf $ext]
            set S(ports) [dict get [vmin::subckt $S(celltext) $k] ports]
            set S(info) [dict create name $k ports $S(ports) inputs [dict get $kf inputs] functions [dict get $kf functions]]
            set S(roles) {}
            set S(kits) {}
            set S(start) {}
            set S(jobs) $jobs
            file mkdir $S(run)
            open_session $S(celltext) ""
            set r [session_point {}]
            check_options
            ng_stop
            if {![dict get $r works] || ![dict get $r figs 0 works]} {error "$k does not work: [dict get $r figs 0 status]"}
            lappend rows [list $k [dict get $r figs 0] [dict get $r leak 0]]
        }
        set S(run) $dir
        set searches {}
        foreach k $kits {
            foreach {corner rails} {tt 0 ss 0 tt 1 ss 1} {
                lappend searches [list ext $k [file join $ROOT build extracted $k.spice] $corner $rails \
                    [file join $dir $k vmin_${corner}[expr {$rails ? "_rails" : ""}]]]
            }
        }
        set vs [vmin_strict $searches]
        writef [file join $dir report.md] [kit_report $kits $rows $vs]
    } err opts]} {
        catch {ng_stop}
        puts stderr "step5: kit: $err\n[dict get $opts -errorinfo]"
        return 1
    }
    puts "step5: wrote [file join $dir report.md]"
    return 0
}

proc step5::kit_report {kits rows vs} {
    set R "<!-- made by: tclsh sizing/size.tcl -step5-kit (commit [commit]) -->\n"
    append R "# The kit's cells extracted, beside step 5\n\n"
    append R "Each kit cell's netlist from `signoff extract signoff/sulk.toml CELL` (build/extracted/CELL.spice,\
with wiring capacitance) on step 5's bench: the same session settings, 100 fF on every output, leakage\
in every input state at the rails, and sizing/vmin.tcl's lowest supply. Schematic figures of the same\
cells (the kit's CDL) are in each cell's step-5 part.\n\n"
    append R "| kit cell | leakage 25 C (pA) | total 25 C (pW) | leakage 100 C (pA) | total 100 C (pW) | worst delay (ps) | power (uW) | PDP (fJ) | lowest supply tt (V) | ss 100 C | tt, rails | ss 100 C, rails |\n"
    append R "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set i 0
    foreach row $rows {
        lassign $row k f lk
        set vf {}
        foreach n {0 1 2 3} {
            set v [lindex $vs [expr {4 * $i + $n}]]
            lappend vf "[volts [dict get $v vmin_v]] ([join [lmap x {vmin_dc_v vmin_tran_v vmin_rec_v} {volts [dict get $v $x]}] { / }])"
        }
        append R "| $k | [g3 [dict get $lk 25 supply] 1e12] | [g3 [dict get $lk 25 power] 1e12] | [g3 [dict get $lk 100 supply] 1e12] |\
[g3 [dict get $lk 100 power] 1e12] | [f1 [dict get $f delay] 1e12] | [g3 [dict get $f power] 1e6] | [f2 [dict get $f pdp] 1e15] | [join $vf { | }] |\n"
        incr i
    }
    append R "\nLowest supplies as `largest (DC / walk / recovery)`; inputs at 0.1 and 0.9 VDD unless at the rails.\n"
    return $R
}

# the adders' PDP at 100 fF: signoff's pdp_compare and function rows on the extracted layouts
# (values.csv of the last `signoff run`), beside the study's and step 5's schematic figures
proc step5::pdp_section {vals csv s5} {
    set got [dict create]
    foreach line [lrange [split [string trim $vals] \n] 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5} {error "garbled line: $line"}
        lassign $f row where value unit kind
        if {![regexp {^(\S+) cload=100f$} $where -> corner]} continue
        if {$row ni {fa_hlm4_1_pdp fa_hyb_1_pdp hlm4_vs_hyb_pdp}} continue
        if {$kind ne "layout" || ![string is double -strict $value]} {error "row $row at $where: '$value' ($kind)"}
        dict set got $corner $row $value
    }
    set study [dict create]
    foreach line [split $csv \n] {
        set f [split $line ,]
        if {[lindex $f 1] eq "final"} {dict set study [lindex $f 0] [lindex $f 8]}
    }
    set step5 [dict create]
    foreach {c r} $s5 {
        if {[regexp {\n\| PDP \(fJ\) \| ([0-9.]+) \|} $r -> v]} {dict set step5 $c $v}
    }
    foreach k {hlm4 hyb} {if {![dict exists $study $k]} {error "no final row of $k in results.csv"}}
    foreach c {sulk_fa_hlm4_1 sulk_fa_hyb_1} {if {![dict exists $step5 $c]} {error "no step-5 PDP of $c"}}
    if {[dict size $got] != 2} {error "pdp rows at [dict size $got] corners, want 2"}
    set out "\n### PDP at 100 fF: HLM4 over Hybrid\n\n"
    append out "| netlist | corner | sulk_fa_hlm4_1 (fJ) | sulk_fa_hyb_1 (fJ) | HLM4 over Hybrid |\n|---|---|---|---|---|\n"
    set a [dict get $study hlm4]; set b [dict get $study hyb]
    append out "| schematic, the study's final sizes (L 0.15 um, one finger a device) | tt | $a | $b | [format %.3f [expr {$a / $b}]] |\n"
    set a [dict get $step5 sulk_fa_hlm4_1]; set b [dict get $step5 sulk_fa_hyb_1]
    append out "| schematic, step 5's chosen points (two fingers a device) | tt | $a | $b | [format %.3f [expr {$a / $b}]] |\n"
    foreach corner [lsort [dict keys $got]] {
        foreach row {fa_hlm4_1_pdp fa_hyb_1_pdp hlm4_vs_hyb_pdp} {
            if {![dict exists $got $corner $row]} {error "no $row at $corner"}
        }
        append out "| extracted (signoff's function rows; pdp_compare's ratio) | $corner | [format %.2f [dict get $got $corner fa_hlm4_1_pdp]] |\
[format %.2f [dict get $got $corner fa_hyb_1_pdp]] | [format %.3f [dict get $got $corner hlm4_vs_hyb_pdp]] |\n"
    }
    append out "\nExtracted rows: build/signoff/sulk/spec/values.csv of the last `signoff run signoff/sulk.toml` before\
the merge. The paper claims at most 0.7 (the locked stretch row of pdp_compare).\n"
    return $out
}

# sizes.tcl text with the step-5 parts folded in. parts: cell -> part text. Each part's cell
# replaces that cell's lines, and sulk_xxn2_1's core (MP1-MP5, MN1-MN5) replaces module1 of
# the cells of the text that share it and have no part.
proc step5::fold_sizes {text parts} {
    variable CORE_CELL
    variable CORE_DEVICES
    variable CORE_TARGETS
    set re {^dict set SIZES (\S+) (\S+) \{W ([0-9.]+) L ([0-9.]+)\}$}
    set read [dict create]
    dict for {cell part} $parts {
        set n 0
        foreach line [split $part \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {![regexp $re $line -> c dev w l]} {error "step-5 part of $cell: unparsed line: $line"}
            if {$c ne $cell} {error "step-5 part of $cell holds $c"}
            dict set read $cell $dev [list $w $l]
            incr n
        }
        if {!$n} {error "step-5 part of $cell: no sizes"}
    }
    set core {}
    if {[dict exists $read $CORE_CELL]} {
        foreach dev $CORE_DEVICES {
            if {![dict exists $read $CORE_CELL $dev]} {error "step-5 part of $CORE_CELL: no $dev"}
            dict set core $dev [dict get $read $CORE_CELL $dev]
        }
    }
    foreach cell $CORE_TARGETS {
        if {![dict exists $read $cell]} continue
        if {$core eq ""} {error "a step-5 part of $cell and none of $CORE_CELL, whose core it takes"}
        foreach dev $CORE_DEVICES {
            if {![dict exists $read $cell $dev] || [dict get $read $cell $dev] ne [dict get $core $dev]} {
                error "the step-5 part of $cell was made with another core than $CORE_CELL's ($dev)"
            }
        }
    }
    # a comment heading sizes that all went goes too
    set out {}
    set head -1
    set had 0
    set kept 0
    set present {}
    foreach line [concat [split [string trimright $text \n] \n] [list "#"]] {
        if {[string index $line 0] eq "#"} {
            if {$head >= 0 && $had && !$kept} {set out [lreplace $out $head $head]}
            set head [llength $out]
            set had 0
            set kept 0
        } elseif {[regexp $re $line -> c dev]} {
            incr had
            if {$c ni $present} {lappend present $c}
            if {[dict exists $read $c]} continue
            if {$core ne "" && $c in $CORE_TARGETS && $dev in $CORE_DEVICES} continue
            incr kept
        }
        lappend out $line
    }
    set out [lrange $out 0 end-1]
    dict for {cell part} $parts {
        lappend out "# step 5: $cell"
        dict for {dev wl} [dict get $read $cell] {lappend out "dict set SIZES $cell $dev {W [lindex $wl 0] L [lindex $wl 1]}"}
    }
    set takers [lmap c $CORE_TARGETS {expr {[dict exists $read $c] || $c ni $present ? [continue] : $c}}]
    if {$core ne "" && [llength $takers]} {
        lappend out "# step 5: module1 of [join $takers {, }] takes the core of $CORE_CELL"
        foreach cell $takers {
            dict for {dev wl} $core {lappend out "dict set SIZES $cell $dev {W [lindex $wl 0] L [lindex $wl 1]}"}
        }
    }
    return [join $out \n]\n
}

# the answers of a step-5 report: its figures table and its misses
proc step5::answers_of {text cell} {
    if {![regexp {\n(\| figure \|[^\n]*\n(\|[^\n]*\n)+)} $text -> table]} {error "step-5 report of $cell: no figures table"}
    if {![regexp {## Chosen point\n\n([^\n]*)\n} $text -> chosen]} {error "step-5 report of $cell: no chosen point"}
    if {![regexp {## Misses\n\n((- [^\n]*\n)+|None\.\n)} $text -> misses]} {error "step-5 report of $cell: no misses"}
    return "$chosen\n\n$table\nMisses:\n\n$misses"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [step5::job_main $argv]
}
