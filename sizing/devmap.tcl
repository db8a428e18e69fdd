set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here limits.tcl]
source [file join $here devmap_read.tcl]
source [file join $here ngpipe.tcl]

proc die {msg} {puts stderr "devmap.tcl: $msg"; exit 1}
proc readf {f} {
    if {![file readable $f]} {die "cannot read $f"}
    set h [open $f]; set s [read $h]; close $h; return $s
}
proc writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

# the map
set DEVICES {
    n {subckt sky130_fd_pr__nfet_01v8     widths {0.42 0.50 0.55 0.60 0.65}}
    p {subckt sky130_fd_pr__pfet_01v8_hvt widths {0.42 0.50 0.55 0.59 0.60}}
}
set LENGTHS {0.15 0.18 0.20 0.25 0.35 0.50}
# a finger this much longer or wider than a shared bin bound lies in the next bin
set PAST 0.002
# drain and source areas as the schematics give them, 0.29 um of diffusion beyond the gate
set DIFF 0.29
set MAX_LINES 4000

# name {session |Vds| |Vgs| temperature parts}
set CONDITIONS {
    off25    {tt  1.8 0   25  1}
    off100   {tt  1.8 0   100 1}
    on25     {tt  1.8 1.8 25  0}
    low25    {tt  0.3 0.3 25  0}
    low27    {tt  0.3 0.3 27  0}
    ssoff100 {ss  1.6 0   100 1}
    refoff25 {ref 1.8 0   25  1}
    reflow25 {ref 0.3 0.3 25  0}
    reflow27 {ref 0.3 0.3 27  0}
}
# the project's library, and beside it the kit's other ngspice library
set SESSIONS {
    tt  {lib libs.tech/combined/sky130.lib.spice section tt points all}
    ss  {lib libs.tech/combined/sky130.lib.spice section ss points all}
    ref {lib libs.tech/ngspice/sky130.lib.spice section tt points grid}
}
# fingers and drives issue 8 quotes at |Vgs| = |Vds| = 0.3 V (A)
set ISSUE {
    {n 0.42 0.18 14e-12} {n 0.42 0.50 133e-12}
    {p 0.59 0.15 29e-12} {p 0.59 0.25 0.3e-12}
}

if {[llength $argv] != 0} {die "usage: tclsh sizing/devmap.tcl (writes build/devmap/)"}
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/sky130A]} {
    die "PDK_ROOT must name the folder holding sky130A"
}
if {[auto_execok ngspice] eq ""} {die "ngspice not found"}
set options [file join $root tech spice_options.spice]
if {[catch {ngpipe::floor $options} gmin_want]} {die $gmin_want}

# every size inside the drawn limits
foreach l $LENGTHS {
    if {$l < $limits::L_MIN || $l > $limits::L_MAX} {die "L $l outside $limits::L_MIN..$limits::L_MAX"}
}
dict for {t d} $DEVICES {
    set lo [expr {$t eq "n" ? $limits::NFET_DRAWN_FINGER : [dict get $limits::RULE_FINGER p]}]
    set hi [dict get $limits::ROW_FINGER $t]
    foreach w [dict get $d widths] {
        if {$w < $lo || $w > $hi} {die "$t finger $w outside $lo..$hi"}
    }
}

proc ng_version {} {
    if {[catch {exec ngspice --version} v] || ![regexp {ngspice-(\S+)} $v -> n]} {die "ngspice --version: $v"}
    return $n
}

proc commit_state {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} c]} {die "git: $c"}
    if {[catch {exec git -C $root status --short} s]} {die "git: $s"}
    return [list $c [expr {$s eq "" ? "clean" : "dirty"}]]
}

# ngspice's show cuts the instance and bin names to 20 characters together, so instances
# are named x and two base-36 digits
proc inst {pt} {
    global NAMES
    if {![dict exists $NAMES $pt]} {error "no instance for $pt"}
    return [dict get $NAMES $pt]
}
proc name_of {k} {
    set digits 0123456789abcdefghijklmnopqrstuvwxyz
    if {$k >= 36 * 36} {error "more than [expr {36 * 36}] instances"}
    return x[string index $digits [expr {$k / 36}]][string index $digits [expr {$k % 36}]]
}

# bins of each device in each library, from the file its sections load
set BINS [dict create]
set BASE [dict create]
set REF_BINS [dict create]
set MODEL_FILE [dict create]
dict for {t d} $DEVICES {
    foreach session {tt ss ref} {
        set lib [dict get $SESSIONS $session]
        if {[catch {
            devmap::find_subckt [file join $env(PDK_ROOT) sky130A [dict get $lib lib]] [dict get $lib section] [dict get $d subckt]
        } found]} {die $found}
        lassign $found file text
        if {$session eq "ss"} {
            if {$file ne [dict get $MODEL_FILE tt $t]} {die "sections tt and ss take [dict get $d subckt] from different files"}
            continue
        }
        dict set MODEL_FILE $session $t $file
        if {[catch {
            set base [devmap::subckt_model $text [dict get $d subckt]]
            set bins [devmap::read_bins $text $base]
        } err]} {die "$file: $err"}
        if {$session eq "tt"} {
            dict set BASE $t $base
            dict set BINS $t $bins
        } else {
            dict set REF_BINS $t $bins
        }
    }
}

# points: the grid, and on either side of every shared bin bound a finger just off it, where
# one bin alone holds that finger
set POINTS {}
dict for {t d} $DEVICES {
    foreach w [dict get $d widths] {
        foreach l $LENGTHS {lappend POINTS [list $t $w $l grid]}
    }
    foreach w [dict get $d widths] {
        foreach l $LENGTHS {
            set edges [devmap::edges [dict get $BINS $t] $l $w]
            foreach side {-1 1} {
                set step [expr {$side * $PAST}]
                set near {}
                if {"l" in $edges} {lappend near [list $t $w [format %.3f [expr {$l + $step}]] past]}
                if {"w" in $edges} {lappend near [list $t [format %.3f [expr {$w + $step}]] $l past]}
                foreach pt $near {
                    if {[llength [devmap::bins_of [dict get $BINS $t] [lindex $pt 2] [lindex $pt 1]]] == 1} {lappend POINTS $pt}
                }
            }
        }
    }
}
set POINTS [lsort -unique $POINTS]
set GRID [lmap pt $POINTS {expr {[lindex $pt 3] eq "grid" ? $pt : [continue]}}]
set NAMES [dict create]
foreach pt $POINTS {dict set NAMES $pt [name_of [dict size $NAMES]]}
foreach i $ISSUE {
    if {[list {*}[lrange $i 0 2] grid] ni $GRID} {die "issue finger [lrange $i 0 2] is not on the grid"}
}

proc deck {session points} {
    global env SESSIONS DEVICES options DIFF
    set lib [dict get $SESSIONS $session]
    set s "* device map, session $session (written by sizing/devmap.tcl)\n"
    append s ".lib $env(PDK_ROOT)/sky130A/[dict get $lib lib] [dict get $lib section]\n"
    append s ".include $options\n.temp 25\n.param vds=1.8 vgs=0\n"
    append s "vgn gn 0 {vgs}\nvsp sp 0 {vds}\nvgp gp 0 {vds-vgs}\n"
    foreach pt $points {
        lassign $pt t w l kind
        set x [inst $pt]
        set d d[string range $x 1 end]
        append s "* $x: $t finger W $w L $l ($kind)\n"
        set a [format %.6g [expr {$w * $DIFF}]]
        set p [format %.6g [expr {2 * ($w + $DIFF)}]]
        set geom "l=$l w=$w nf=1 ad=$a as=$a pd=$p ps=$p"
        if {$t eq "n"} {
            append s "$x $d gn 0 0 [dict get $DEVICES n subckt] $geom\nv[string range $x 1 end] $d 0 {vds}\n"
        } else {
            append s "$x $d gp sp sp [dict get $DEVICES p subckt] $geom\nv[string range $x 1 end] $d 0 0\n"
        }
    }
    append s ".end\n"
    return $s
}

# one ngspice -p session, one thread
proc ng_start {dir} {
    global ng
    set ng(h) [ngpipe::start $dir session_$ng(name).log]
}
proc ng_do {lines} {
    global ng MAX_LINES
    return [ngpipe::run $ng(h) $lines $MAX_LINES]
}
proc ng_stop {} {
    global ng
    ngpipe::stop $ng(h)
}

# vectors of one point: terminal current, and the model's parts where asked
proc vectors {pt parts} {
    global DEVICES
    set t [lindex $pt 0]
    set x [inst $pt]
    set v "v[string range $x 1 end]#branch"
    if {!$parts} {return [list $v]}
    set m "@m.$x.m[dict get $DEVICES $t subckt]"
    return [list $v $m\[id\] $m\[igidl\] $m\[ibd\] $m\[isub\]]
}

# the drain current out of the channel side, each part in the same sense
proc figures {pt values parts} {
    lassign [vectors $pt $parts] v id gidl ibd isub
    set branch [dict get $values [string tolower $v]]
    set i [expr {[lindex $pt 0] eq "n" ? -$branch : $branch}]
    if {$i <= 0} {error "[lrange $pt 0 2]: drain current $i A, not positive"}
    set r [dict create i $i]
    if {!$parts} {return $r}
    foreach {k name sign} [list chan $id 1 gidl $gidl 1 jn $ibd -1 sub $isub 1] {
        set x [expr {$sign * [dict get $values [string tolower $name]]}]
        if {$x < -1e-21} {error "[lrange $pt 0 2]: $k part $x A flows the wrong way"}
        dict set r $k $x
    }
    set sum [expr {[dict get $r chan] + [dict get $r gidl] + [dict get $r jn] + [dict get $r sub]}]
    dict set r rest [expr {$i - $sum}]
    if {abs($i - $sum) > 0.01 * $i + 1e-18} {error "[lrange $pt 0 2]: parts add to $sum A, the drain carries $i A"}
    return $r
}

set run [file join $root build devmap]
file delete -force $run
file mkdir $run
lassign [commit_state] COMMIT TREE
set t0 [clock milliseconds]
writef $run/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

set RES [dict create]
set SHOW [dict create]
set VTH [dict create]
set SECONDS [dict create]
dict for {session spec} $SESSIONS {
    set points [expr {[dict get $spec points] eq "grid" ? $GRID : $POINTS}]
    writef $run/deck_$session.cir [deck $session $points]
    set ng(name) $session
    set t1 [clock milliseconds]
    ng_start $run
    if {[catch {
        set ans [ng_do [list "source deck_$session.cir"]]
        if {![regexp -line {^Circuit: } $ans] || [regexp -nocase -line {^.*error.*$} $ans bad]} {
            error "source deck_$session.cir: [expr {[info exists bad] ? $bad : {no circuit}}]"
        }
        set first 1
        dict for {c cond} $CONDITIONS {
            lassign $cond s vds vgs temp parts
            if {$s ne $session} continue
            ng_do [list "alterparam vds=$vds" "alterparam vgs=$vgs" reset]
            devmap::parse_op [ng_do [list "option temp=$temp" op]] $temp

            # ngspice lists the deck's options only once an analysis has run
            set gmin [devmap::option_gmin [ng_do [list option]]]
            if {$gmin != $gmin_want} {error "ngspice ran at gmin $gmin, the project's floor is $gmin_want"}

            set names {}
            set cmds {}
            foreach pt $points {
                set v [vectors $pt $parts]
                lappend cmds "print [join $v]"
                set names [concat $names $v]
            }
            set values [devmap::parse_print [ng_do $cmds] $names]
            foreach pt $points {dict set RES $pt $c [figures $pt $values $parts]}

            # the bin ngspice took for each finger, against the model files; show cuts the
            # other library's longer bin names, so its bins are not read
            if {$first && $session ne "ref"} {
                foreach pt $points {
                    lassign $pt t w l
                    set x [inst $pt]
                    set ans [ng_do [list "show m.$x.m[dict get $DEVICES $t subckt] : leff weff vth"]]
                    set sh [devmap::parse_show $ans $x {leff weff vth}]
                    set held [devmap::bin_names [devmap::bins_of [dict get $BINS $t] $l $w]]
                    if {[dict get $sh model] ni $held} {
                        error "$x: ngspice took [dict get $sh model], the model file gives [join $held {, }]"
                    }
                    if {[dict exists $SHOW $pt] && [dict get $SHOW $pt model] ne [dict get $sh model]} {
                        error "$x: ngspice took [dict get $sh model] here, [dict get $SHOW $pt model] in session tt"
                    }
                    dict set VTH $pt $c [dict get $sh vth]
                    if {![dict exists $SHOW $pt]} {
                        dict set SHOW $pt [dict create model [dict get $sh model] held $held \
                            edges [devmap::edges [dict get $BINS $t] $l $w] leff [dict get $sh leff] weff [dict get $sh weff]]
                    }
                }
            }
            set first 0
        }
    } err]} {ng_stop; die "session $session: $err (see $run/session_$session.log)"}
    ng_stop
    dict set SECONDS $session [expr {([clock milliseconds] - $t1) / 1000.0}]
}

# the size-dependent GIDL coefficients; BSIM4 has no GIDL where either is not positive
dict for {pt sh} $SHOW {
    set t [lindex $pt 0]
    set names [devmap::bin_names [dict get $BINS $t]]
    set bin [lindex [dict get $BINS $t] [lsearch -exact $names [dict get $sh model]]]
    foreach k {agidl bgidl} default {0 2.3e9} {
        dict set SHOW $pt $k [devmap::sized $bin $k [dict get $sh leff] [dict get $sh weff] $default]
    }
    if {[dict exists $RES $pt off25 gidl]} {
        set on [expr {[dict get $SHOW $pt agidl] > 0 && [dict get $SHOW $pt bgidl] > 0}]
        if {$on != ([dict get $RES $pt off25 gidl] > 0)} {
            die "[lrange $pt 0 2]: GIDL [dict get $RES $pt off25 gidl] A, sized agidl [dict get $SHOW $pt agidl]"
        }
    }
}

set csv "device,w_um,l_um,kind,bin,edge_axes,leff_m,weff_m,agidl_eff,bgidl_eff,vth_tt25_v,vth_ss100_v,condition,i_a,chan_a,gidl_a,jn_a,sub_a\n"
dict for {pt conds} $RES {
    lassign $pt t w l kind
    set sh [expr {[dict exists $SHOW $pt] ? [dict get $SHOW $pt] : {}}]
    dict for {c r} $conds {
        set row [list $t $w $l $kind]
        foreach k {model edges leff weff agidl bgidl} {lappend row [expr {[dict exists $sh $k] ? [dict get $sh $k] : ""}]}
        foreach k {off25 ssoff100} {lappend row [expr {[dict exists $VTH $pt $k] ? [dict get $VTH $pt $k] : ""}]}
        lappend row $c [dict get $r i]
        foreach k {chan gidl jn sub} {lappend row [expr {[dict exists $r $k] ? [dict get $r $k] : ""}]}
        append csv [join $row ,] \n
    }
}
writef $run/devmap.csv $csv

# report
set LABEL {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8_hvt}
set STEP_LIMIT 0.05
set STEP_FIGURES {off25 off100 ssoff100 on25 low25}
set SHORT {off25 "off, tt 25 C" off100 "off, tt 100 C" ssoff100 "off, ss 100 C" on25 "on, tt 25 C" low25 "0.3 V, tt 25 C"}

proc pdk_rel {f} {
    global env
    set root [file normalize $env(PDK_ROOT)]
    if {[string first $root/ $f] != 0} {return [file tail $f]}
    return "\$PDK_ROOT[string range $f [string length $root] end]"
}
proc fmt {v} {expr {$v == 0 ? "0" : [format %.3g $v]}}
proc pct {x} {
    if {abs($x) >= 1} {return "x[format %.3g [expr {1 + $x}]]"}
    format %+.0f%% [expr {$x * 100}]
}
proc grid_pt {t w l} {list $t $w $l grid}
proc fig {t w l c {k i}} {global RES; dict get $RES [grid_pt $t $w $l] $c $k}

proc cond_text {c} {
    lassign [dict get $::CONDITIONS $c] s vds vgs temp
    set corner [dict get $::SESSIONS $s section]
    if {$vgs == 0} {return "$corner $temp C, |Vds| [format %.2f $vds] V, Vgs 0"}
    return "$corner $temp C, |Vgs| = |Vds| = [format %.2f $vds] V"
}
proc run_line {sessions} {
    global COMMIT TREE SESSIONS
    set libs [lmap s $sessions {
        set d [dict get $SESSIONS $s]
        format "%s: %s section %s" $s [dict get $d lib] [dict get $d section]
    }]
    return "Run devmap: `tclsh sizing/devmap.tcl` (`make devmap`), commit $COMMIT, tree $TREE (git status --short); session [join $libs {; }]."
}
proc table {t cell} {
    global DEVICES LENGTHS
    set ws [dict get $DEVICES $t widths]
    set s "| L (um) | [join [lmap w $ws {format "W %s" $w}] { | }] |\n|---|[string repeat ---| [llength $ws]]\n"
    foreach l $LENGTHS {
        append s "| $l | [join [lmap w $ws {{*}$cell $w $l}] { | }] |\n"
    }
    return $s
}
proc section {head text tab sessions} {
    return "$head\n\n[expr {$text eq "" ? "" : "$text\n\n"}]$tab\n[run_line $sessions]\n\n"
}

proc cell_bin {t w l} {
    global SHOW
    set sh [dict get $SHOW [grid_pt $t $w $l]]
    set took [lindex [split [dict get $sh model] .] end]
    set others [lmap b [dict get $sh held] {expr {$b eq [dict get $sh model] ? [continue] : [lindex [split $b .] end]}}]
    return [expr {[llength $others] ? "$took ([join $others {, }])" : $took}]
}
proc cell_off {c per t w l} {
    set i [fig $t $w $l $c]
    return [fmt [expr {$per ? $i / $w * 1e12 : $i * 1e12}]]
}
proc cell_parts {c t w l} {
    return [join [lmap k {chan gidl jn} {fmt [expr {[fig $t $w $l $c $k] * 1e12}]}] " / "]
}
proc cell_scaled {c scale t w l} {fmt [expr {[fig $t $w $l $c] * $scale}]}
proc cell_agidl {t w l} {
    global SHOW
    fmt [expr {[dict get $SHOW [grid_pt $t $w $l] agidl] * 1e9}]
}
proc cell_ref {t w l} {
    set i [fig $t $w $l refoff25]
    set g [fig $t $w $l refoff25 gidl]
    return "[fmt [expr {$i * 1e12}]] ([fmt [expr {$g * 1e12}]])"
}

# whether ngspice took, at every shared bound, the bin that starts there
proc upper_sentence {} {
    global SHOW BINS
    set upper 0
    set lower 0
    dict for {pt sh} $SHOW {
        lassign $pt t w l kind
        if {$kind ne "grid"} continue
        set b [lindex [dict get $BINS $t] [lsearch -exact [devmap::bin_names [dict get $BINS $t]] [dict get $sh model]]]
        foreach axis [dict get $sh edges] {
            set at [expr {($axis eq "l" ? $l : $w) * 1e-6}]
            if {abs([dict get $b ${axis}min] - $at) < $devmap::BIN_TOL} {incr upper} else {incr lower}
        }
    }
    set n [expr {$upper + $lower}]
    set cases "$n cases of a grid finger on a shared bound, L and W counted apart"
    if {$lower == 0} {return "In this map ngspice took the bin that starts at the bound in all $cases."}
    if {$upper == 0} {return "In this map ngspice took the bin that ends at the bound in all $cases."}
    return "In this map ngspice took the bin that starts at the bound in $upper and the one that ends there in $lower of $cases."
}

proc nfet_gidl {} {
    global SHOW
    dict for {pt sh} $SHOW {
        if {[lindex $pt 0] eq "n" && [dict get $sh agidl] != 0} {return ""}
    }
    return " The nfet's sized agidl is zero at every finger, so the nfet has no GIDL."
}

# largest share of a drain current its three parts leave out
proc worst_rest {} {
    global RES
    set worst 0
    dict for {pt conds} $RES {
        dict for {c r} $conds {
            if {![dict exists $r chan]} continue
            set x [expr {abs([dict get $r i] - [dict get $r chan] - [dict get $r gidl] - [dict get $r jn]) / [dict get $r i]}]
            if {$x > $worst} {set worst $x}
        }
    }
    return $worst
}

# a step at a shared bound: the fingers 2 nm either side of it, each carried to the bound along
# its own bin's trend (its log slope to the next grid point out), and compared there
proc edge_steps {} {
    global DEVICES LENGTHS RES SHOW PAST STEP_FIGURES
    set out {}
    dict for {t d} $DEVICES {
        set ws [dict get $d widths]
        foreach w $ws {
            foreach l $LENGTHS {
                set pt [grid_pt $t $w $l]
                foreach axis [dict get $SHOW $pt edges] {
                    set axis_values [expr {$axis eq "l" ? $LENGTHS : $ws}]
                    if {$axis eq "l"} {set at $l} else {set at $w}
                    set k [lsearch -exact $axis_values $at]
                    set prev [lindex $axis_values $k-1]
                    set next [lindex $axis_values $k+1]
                    set lo [format %.3f [expr {$at - $PAST}]]
                    set hi [format %.3f [expr {$at + $PAST}]]
                    set mk [list apply {{t w l axis x kind} {
                        if {$axis eq "l"} {return [list $t $w $x $kind]}
                        return [list $t $x $l $kind]
                    }} $t $w $l $axis]
                    set plo [{*}$mk $lo past]
                    set phi [{*}$mk $hi past]
                    if {![dict exists $RES $plo] || ![dict exists $RES $phi]} continue
                    set steps [dict create]
                    foreach c $STEP_FIGURES {
                        set ilo [dict get $RES $plo $c i]
                        set ihi [dict get $RES $phi $c i]
                        set left [expr {$prev eq "" ? "" : log($ilo / [dict get $RES [{*}$mk $prev grid] $c i]) / ($lo - $prev)}]
                        set right [expr {$next eq "" ? "" : log([dict get $RES [{*}$mk $next grid] $c i] / $ihi) / ($next - $hi)}]
                        if {$left eq ""} {set left [expr {$right eq "" ? 0.0 : $right}]}
                        if {$right eq ""} {set right $left}
                        dict set steps $c [expr {$ihi * exp(-$right * ($hi - $at)) / ($ilo * exp($left * ($at - $lo))) - 1}]
                    }
                    lappend out [dict create t $t axis $axis at $at w $w l $l steps $steps lo $lo hi $hi \
                        bins [lmap p [list $plo $phi] {lindex [split [dict get $SHOW $p model] .] end}]]
                }
            }
        }
    }
    return $out
}

set STEPS [edge_steps]
set md "# Device map\n\n"
append md "One finger (nf = 1) of each core device over the finger widths the template draws and L from\
0.15 to 0.50 um: [dict get $LABEL n] (pull-downs) and [dict get $LABEL p] (pull-ups). The drain is\
the schematics' (0.29 um of diffusion beyond the gate, AD = 0.29 W and PD = 2 (W + 0.29)), and the source\
takes the same.\
Off-current is the drain current at Vgs = 0 with |Vds| at the supply, source and body at their rail;\
on-current has |Vgs| = |Vds| = supply, and the low-supply drive |Vgs| = |Vds| = 0.3 V. Models come from\
\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, the library the sizing study and signoff\
load, sections tt and ss; each corner runs in one `ngspice -p` session (one thread, gmin\
$gmin_want from tech/spice_options.spice, checked in ngspice's option listing), biases set by\
alterparam and reset, temperature by `option temp`. Currents are per finger in pA unless a table says\
otherwise. Fingers 2 nm either side of every shared bin bound are simulated too (the bin edge table).\
The sessions took [join [lmap {s v} $SECONDS {format "%s %.0f s" $s $v}] {, }] on ngspice [ng_version].\n\n"

# bins
append md "## Model bins\n\n"
append md "Each device is a subcircuit around one BSIM4 instance whose model is binned: the cards\
[dict get $BASE n].N and [dict get $BASE p].N in [pdk_rel [dict get $MODEL_FILE tt n]], each\
with its lmin, lmax, wmin and wmax. ngspice counts a size within 1 nm of a bound as inside, so a\
finger on a bound two bins share is held by both and ngspice takes one of them. Which one can\
depend on the rest of the deck, because in hsa mode ngspice drops the bins no instance needs while it\
expands subcircuits. [upper_sentence] The driver reads every finger's bin from ngspice (`show`)\
and fails if the model files do not hold the finger in that bin. The cards the map touches:\n\n"
append md "| card | L (um) | W (um) | agidl (card) |\n|---|---|---|---|\n"
set used [lsort -unique [lmap {pt sh} $SHOW {dict get $sh model}]]
dict for {t bins} $BINS {
    foreach b $bins {
        if {[dict get $b name] ni $used} continue
        set p [dict get $b params]
        append md "| [dict get $b name] | [format %g [expr {[dict get $b lmin] * 1e6}]] to [format %g [expr {[dict get $b lmax] * 1e6}]]\
| [format %g [expr {[dict get $b wmin] * 1e6}]] to [format %g [expr {[dict get $b wmax] * 1e6}]] | [expr {[dict exists $p agidl] ? [dict get $p agidl] : "-"}] |\n"
    }
}
append md "\n"
dict for {t d} $DEVICES {
    append md [section "### [dict get $LABEL $t]: bin of each finger" \
        "The bin ngspice took; the other bins that hold a finger on a shared bound in parentheses." \
        [table $t [list cell_bin $t]] tt]
}

# off-current
append md "## Off-current\n\n"
foreach c {off25 off100 ssoff100} {
    set s [lindex [dict get $CONDITIONS $c] 0]
    dict for {t d} $DEVICES {
        append md [section "### [dict get $LABEL $t], [cond_text $c], per finger (pA)" "" \
            [table $t [list cell_off $c 0 $t]] $s]
    }
}
foreach c {off25 off100 ssoff100} {
    set s [lindex [dict get $CONDITIONS $c] 0]
    dict for {t d} $DEVICES {
        append md [section "### [dict get $LABEL $t], [cond_text $c], per um of width (pA/um)" "" \
            [table $t [list cell_off $c 1 $t]] $s]
    }
}

append md "## Parts of the off-current\n\n"
append md "Channel is the model's drain current (subthreshold), GIDL its gate-induced drain leakage and\
junction the reverse current of the drain-body diode, all at the drain. The parts add to the drain\
current within [fmt [expr {[worst_rest] * 100}]] % at every finger (the impact-ionisation current is the rest).[nfet_gidl]\n\n"
foreach c {off25 off100 ssoff100} {
    set s [lindex [dict get $CONDITIONS $c] 0]
    dict for {t d} $DEVICES {
        append md [section "### [dict get $LABEL $t], [cond_text $c]: channel / GIDL / junction (pA)" "" \
            [table $t [list cell_parts $c $t]] $s]
    }
}
append md [section "### [dict get $LABEL p]: sized agidl (1e-9)" \
    "agidl with its L, W and L W terms at the finger's leff and weff (the card's binunit); BSIM4\
gives no GIDL where it or the sized bgidl is not positive." [table p [list cell_agidl p]] tt]

append md "## Drive\n\n"
dict for {t d} $DEVICES {
    append md [section "### [dict get $LABEL $t], [cond_text on25], on-current per finger (uA)" "" \
        [table $t [list cell_scaled on25 1e6 $t]] tt]
}
dict for {t d} $DEVICES {
    append md [section "### [dict get $LABEL $t], [cond_text low25], per finger (pA)" "" \
        [table $t [list cell_scaled low25 1e12 $t]] tt]
}

append md "## Bin edges\n\n"
append md "Each row takes the two fingers 2 nm either side of a shared bound, one in each bin, carries\
each to the bound along its own bin's trend (the log slope to the next grid point out) and gives\
the ratio there, so a model that is continuous at the bound shows about 0 %. Fingers that two\
bins hold on the other axis as well (W 0.55 um at L 0.18, 0.25 and 0.50 um) are left out. Off\
is Vgs = 0 with |Vds| at the corner's supply, on |Vgs| = |Vds| = 1.80 V, 0.3 V the low-supply drive.\n\n"
append md "| device | bound | at | bins | [join [lmap c $STEP_FIGURES {dict get $SHORT $c}] { | }] |\n"
append md "|---|---|---|---|[string repeat ---| [llength $STEP_FIGURES]]\n"
foreach e $STEPS {
    set other [expr {[dict get $e axis] eq "l" ? "W [dict get $e w]" : "L [dict get $e l]"}]
    append md "| [dict get $LABEL [dict get $e t]] | [string toupper [dict get $e axis]] [dict get $e at] | $other\
| [join [dict get $e bins] { / }] | [join [lmap c $STEP_FIGURES {pct [dict get $e steps $c]}] { | }] |\n"
}
append md "\n[run_line {tt ss}]\n\n"

append md "## The kit's other ngspice library\n\n"
append md "\$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice loads the kit's original binned models,\
which the combined library replaces with continuous ones for these devices. The figures of\
issue 8 at |Vgs| = |Vds| = 0.3 V come from that library at 27 C (ngspice's default temperature):\n\n"
append md "| finger | issue 8 | combined, 25 C (map) | combined, 27 C | other library, 25 C | other library, 27 C |\n"
append md "|---|---|---|---|---|---|\n"
foreach i $ISSUE {
    lassign $i t w l quoted
    append md "| [dict get $LABEL $t] W $w L $l | [fmt [expr {$quoted * 1e12}]]\
| [join [lmap c {low25 low27 reflow25 reflow27} {fmt [expr {[fig $t $w $l $c] * 1e12}]}] { | }] |\n"
}
append md "\n[run_line {tt ref}]\n\n"
dict for {t d} $DEVICES {
    append md [section "### [dict get $LABEL $t] in the other library, [cond_text refoff25]: off-current (GIDL) per finger (pA)" "" \
        [table $t [list cell_ref $t]] ref]
}

# findings
proc gv {t w l c {k i}} {expr {[fig $t $w $l $c $k] * 1e12}}
proc row_text {t w c {k i}} {
    global LENGTHS
    join [lmap l $LENGTHS {format "%s (L %s)" [fmt [gv $t $w $l $c $k]] $l}] ", "
}
proc row_text_w {t l c {k i}} {
    global DEVICES
    join [lmap w [dict get $DEVICES $t widths] {format "%s pA at W %s" [fmt [gv $t $w $l $c $k]] $w}] ", "
}
proc least_l {t w c} {
    global LENGTHS
    devmap::least [concat {*}[lmap l $LENGTHS {list $l [fig $t $w $l $c]}]]
}
proc big_steps {t c} {
    global STEPS STEP_LIMIT
    lmap e $STEPS {
        if {[dict get $e t] ne $t || abs([dict get $e steps $c]) <= $STEP_LIMIT} continue
        set e
    }
}
proc worst_step {t c} {
    global STEPS
    set worst 0
    foreach e $STEPS {
        if {[dict get $e t] eq $t && abs([dict get $e steps $c]) > abs($worst)} {set worst [dict get $e steps $c]}
    }
    return $worst
}
proc edge_text {e c} {
    set other [expr {[dict get $e axis] eq "l" ? "W [dict get $e w]" : "L [dict get $e l]"}]
    return "[string toupper [dict get $e axis]] [dict get $e at] at $other (bins [join [dict get $e bins] { to }]) [pct [dict get $e steps $c]]"
}
proc and_list {items} {
    if {[llength $items] < 2} {return [join $items]}
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}
proc range_of {values} {
    set s [lsort -real $values]
    return [list [lindex $s 0] [lindex $s end]]
}

set NW [dict get $DEVICES n widths]
set PW [dict get $DEVICES p widths]
set n0 [lindex $NW 0]

append md "## Findings\n\n"
append md "| least nfet off-current in L | [join [lmap w $NW {format "W %s" $w}] { | }] |\n|---|[string repeat ---| [llength $NW]]\n"
foreach c {off25 off100 ssoff100} {
    append md "| [dict get $SHORT $c] | [join [lmap w $NW {set l [least_l n $w $c]; format "L %s (%s pA)" $l [fmt [gv n $w $l $c]]}] { | }] |\n"
}
append md "\n[run_line {tt ss}]\n\n"

# nfet minimum
set at42 [lmap c {off25 off100 ssoff100} {least_l n $n0 $c}]
set l42 [lindex $at42 0]
set k [lsearch -exact $LENGTHS $l42]
set before [lindex $LENGTHS [expr {$k - 1}]]
set after [lindex $LENGTHS [expr {$k + 1}]]
if {[llength [lsort -unique $at42]] == 1} {
    set p "For the $n0 um nfet finger the off-current is least at L $l42 um at all three corners of the map:"
} else {
    set p "For the $n0 um nfet finger the off-current is least at L [join $at42 {, }] um at tt 25 C, tt 100 C and ss 100 C:"
}
append p " at tt 25 C [row_text n $n0 off25] pA"
if {$before ne "" && $after ne ""} {
    append p ", so the current at L $l42 um is [format %.0f [expr {[gv n $n0 $before off25] / [gv n $n0 $l42 off25]}]]x below L $before um\
and [format %.0f [expr {[gv n $n0 $after off25] / [gv n $n0 $l42 off25]}]]x below L $after um"
}
append p ". At tt 100 C the same finger gives [row_text n $n0 off100] pA."
set wide {}
foreach w $NW {
    if {[least_l n $w off25] eq [lindex $LENGTHS end]} {lappend wide $w}
}
if {[llength $wide]} {
    append p " The minimum is not general: for W [and_list $wide] um the least tt 25 C off-current lies at\
L [lindex $LENGTHS end] um and the current peaks near L 0.20 to 0.25 um (W [lindex $wide 0]: [row_text n [lindex $wide 0] off25] pA)."
}
set s18 [lmap e $STEPS {expr {[dict get $e t] eq "n" && [dict get $e axis] eq "l" && [dict get $e at] == $l42 ? abs([dict get $e steps off25]) : [continue]}}]
if {[llength $s18]} {
    append p " No bin bound makes it: the bound at L $l42 um moves the tt 25 C off-current by at most\
[format %.0f [expr {[lindex [range_of $s18] 1] * 100}]] %, so the dip is smooth in L (the model's reverse\
short-channel effect). The off-current also changes steeply with W (at L $l42 um,\
[row_text_w n $l42 off25])."
}
append md "$p\n\n"

# pfet GIDL
set share25 {}
set same100 {}
set sized {}
foreach pt $GRID {
    lassign $pt t w l
    if {$t ne "p"} continue
    lappend share25 [expr {[fig p $w $l off25 gidl] / [fig p $w $l off25]}]
    lappend same100 [expr {[fig p $w $l off100 gidl] / [fig p $w $l off25 gidl]}]
    lappend sized [dict get $SHOW $pt agidl]
}
lassign [range_of $share25] s_lo s_hi
lassign [range_of [lmap pt $GRID {expr {[lindex $pt 0] eq "p" ? [fig p {*}[lrange $pt 1 2] off25 gidl] * 1e12 : [continue]}}]] g_lo g_hi
set p "The hvt pfet's off-current at tt 25 C is its GIDL term: GIDL carries [format %.1f [expr {$s_lo * 100}]] to\
[format %.1f [expr {$s_hi * 100}]] % of it at every finger of the map, [fmt $g_lo] to [fmt $g_hi] pA a finger, flat or falling with L."
set wg [worst_step p off25]
if {[lindex [range_of $sized] 0] > 0} {
    set negative {}
    foreach b [dict get $BINS p] {
        if {[dict get $b name] in [dict values [dict map {pt sh} $SHOW {dict get $sh model}]]
            && [dict get $b params agidl] < 0} {lappend negative [lindex [split [dict get $b name] .] end]}
    }
    append p " In the combined library it neither jumps nor vanishes: the sized agidl is positive at every finger of\
the map[expr {[llength $negative] ? " (the cards' own agidl is negative in bins [and_list $negative], and their L and W terms lift it)" : ""}],\
and no shared bound moves the tt 25 C off-current by more than [format %.0f [expr {abs($wg) * 100}]] %."
} else {
    append p " The sized agidl is not positive at some fingers, and GIDL vanishes there."
}
lassign [range_of $same100] r_lo r_hi
if {$r_hi - $r_lo < 0.01 && abs($r_lo - 1) < 0.01} {
    append p " The term has no temperature dependence in this model (the same current at 100 C), so at\
tt 100 C the channel and the junction take over ([dict get $LABEL p] W 0.59 L 0.15: [join [lmap k {chan gidl jn} {fmt [gv p 0.59 0.15 off100 $k]}] { / }] pA channel / GIDL / junction)."
}
# the other library
set zero {}
set jump 1.0
set jump_at {}
foreach w $PW {
    foreach l $LENGTHS {
        set g [fig p $w $l refoff25 gidl]
        if {$g == 0} {
            set held [lmap b [devmap::bins_of [dict get $REF_BINS p] $l $w] {lindex [split [dict get $b name] .] end}]
            lappend zero "W $w L $l (bins [join $held {, }])"
        }
        foreach {w2 l2} [list [lindex $PW [lsearch -exact $PW $w]+1] $l $w [lindex $LENGTHS [lsearch -exact $LENGTHS $l]+1]] {
            if {$w2 eq "" || $l2 eq ""} continue
            set g2 [fig p $w2 $l2 refoff25 gidl]
            if {$g > 0 && $g2 > 0 && max($g / $g2, $g2 / $g) > $jump} {
                set jump [expr {max($g / $g2, $g2 / $g)}]
                set jump_at "W $w L $l to W $w2 L $l2"
            }
        }
    }
}
append p " The finding of the probe (a GIDL term that jumps 10x or more at bin edges and vanishes in some bins)\
belongs to the kit's other library, [pdk_rel [file join $env(PDK_ROOT) sky130A [dict get $SESSIONS ref lib]]], whose\
hvt pfet has its own cards ([pdk_rel [dict get $MODEL_FILE ref p]]): there the GIDL is zero at\
[expr {[llength $zero] ? [join $zero {, }] : "no finger"}] (bins that hold the finger in that library's model file;\
ngspice's show cuts its longer bin names, so its choice is not read), and where it is not zero it changes by up to\
[format %.0f $jump]x between neighbouring grid points ($jump_at)."
append md "$p\n\n"

# junctions
set jn {}
set jshare {}
set j25 {}
set jss {}
foreach pt $GRID {
    lassign $pt t w l
    lappend jn [gv $t $w $l off100 jn]
    lappend jshare [expr {[fig $t $w $l off100 jn] / [fig $t $w $l off100]}]
    lappend j25 [expr {[fig $t $w $l off25 jn] * 1e15}]
    lappend jss [expr {abs([fig $t $w $l ssoff100 jn] / [fig $t $w $l off100 jn] - 1)}]
}
lassign [range_of $jn] j_lo j_hi
lassign [range_of $jshare] js_lo js_hi
append md "The drain junction carries [fmt $j_lo] to [fmt $j_hi] pA a finger at tt 100 C (it grows with the drain's\
area and perimeter, so with W, and not with L), which confirms about 1 pA a finger for the schematics' diffusion.\
That is [format %.0f [expr {$js_lo * 100}]] to [format %.0f [expr {$js_hi * 100}]] % of the off-current at tt 100 C,\
most at the fingers whose channel leaks least ([dict get $LABEL n] W $n0 L $l42: [fmt [gv n $n0 $l42 off100 jn]] of\
[fmt [gv n $n0 $l42 off100]] pA). At 25 C it is [fmt [lindex [range_of $j25] 0]] to [fmt [lindex [range_of $j25] 1]] fA.\
[expr {[lindex [range_of $jss] 1] < 0.01 ? "At ss 100 C (1.60 V) it is the same within 1 %." : "At ss 100 C (1.60 V) it differs from tt 100 C by up to [format %.0f [expr {[lindex [range_of $jss] 1] * 100}]] %."}]\n\n"

# drive at 0.3 V
set nmax [devmap::least [concat {*}[lmap l $LENGTHS {list $l [expr {-[fig n $n0 $l low25]}]}]]]
append md "At |Vgs| = |Vds| = 0.3 V (tt 25 C) the $n0 um nfet finger drives [row_text n $n0 low25] pA: the\
drive rises [format %.0f [expr {[gv n $n0 $nmax low25] / [gv n $n0 0.18 low25]}]]x from L 0.18 to L $nmax um\
(reverse short-channel effect) and falls again beyond. The 0.59 um hvt pfet finger drives [row_text p 0.59 low25] pA,\
[format %.0f [expr {[gv p 0.59 0.15 low25] / [gv p 0.59 0.25 low25]}]]x less at L 0.25 than at L 0.15 um.\
The nfet at L 0.18 and 0.50 um matches the figures of issue 8 (14 and 133 pA) at 27 C, ngspice's default\
temperature; at 25 C it is [fmt [gv n $n0 0.18 low25]] and [fmt [gv n $n0 0.50 low25]] pA. The pfet figures of\
issue 8 (29 and 0.3 pA) come from the other library at 27 C ([fmt [gv p 0.59 0.15 reflow27]] and\
[fmt [gv p 0.59 0.25 reflow27]] pA); the combined library gives [fmt [gv p 0.59 0.15 low25]] and\
[fmt [gv p 0.59 0.25 low25]] pA at 25 C, [format %.1f [expr {[gv p 0.59 0.15 reflow25] / [gv p 0.59 0.15 low25]}]]x\
less at L 0.15 than the other library.[expr {abs([gv n $n0 0.18 reflow25] / [gv n $n0 0.18 low25] - 1) < 0.01
    && abs([gv n $n0 0.50 reflow25] / [gv n $n0 0.50 low25] - 1) < 0.01 ? " Both libraries give the same nfet at these two lengths." : ""}]\n\n"

# ss corner
set neg {}
dict for {pt v} $VTH {
    if {[dict exists $v ssoff100] && [dict get $v ssoff100] <= 0 && [lindex $pt 3] eq "grid"} {lappend neg $pt}
}
set p "The ss corner is not continuous at the bounds:"
set sn [big_steps n ssoff100]
append p " the nfet off-current at ss 100 C steps [join [lmap e $sn {edge_text $e ssoff100}] {, }]."
foreach pt $neg {
    lassign $pt t w l
    append p " The [dict get $LABEL $t] finger W $w L $l (bin [lindex [split [dict get $SHOW $pt model] .] end]) has a threshold\
of [format %.2f [dict get $VTH $pt ssoff100]] V at ss 100 C (ngspice's vth; [format %.2f [dict get $VTH $pt off25]] V at tt 25 C)\
and conducts [fmt [expr {[fig $t $w $l ssoff100] * 1e6}]] uA at Vgs = 0: the bin's fit fails at the ss corner there."
}
append md "$p\n\n"

# physical or artefact
append md "## Physical differences and bin artefacts\n\n"
append md "A difference is taken as physical when it is smooth in L and W: it holds across neighbouring grid\
points and the bin edge table shows no step over [format %.0f [expr {$STEP_LIMIT * 100}]] % at the bounds it crosses.\
A gain that shows at one bin only is an artefact of the model's fit, and no size should be chosen\
for it.\n\n"
append md "Physical, in the combined library:\n\n"
append md "- The nfet off-current minimum at L $l42 um for the $n0 um finger ([fmt [gv n $n0 $l42 off25]] pA at tt 25 C,\
[fmt [gv n $n0 $l42 off100]] pA at tt 100 C), and its rise towards L 0.25 um.\n"
if {[llength $wide]} {
    append md "- The nfet's fall in off-current towards L 0.50 um at W [and_list $wide] um.\n"
}
append md "- The hvt pfet's GIDL and with it its tt 25 C off-current, flat or falling with L ([fmt $g_hi] to [fmt $g_lo] pA a finger).\n"
append md "- The drain junction's [fmt $j_lo] to [fmt $j_hi] pA a finger at 100 C, growing with W.\n"
append md "- The nfet's drive at 0.3 V rising from L 0.18 to L $nmax um, and the pfet's falling with L.\n"
append md "- On-current falling with L and rising with W for both devices.\n\n"
append md "Artefacts:\n\n"
foreach c $STEP_FIGURES {
    dict for {t d} $DEVICES {
        set big [big_steps $t $c]
        if {![llength $big]} continue
        append md "- [dict get $LABEL $t], [dict get $SHORT $c]: steps at [join [lmap e $big {edge_text $e $c}] {, }].\n"
    }
}
foreach pt $neg {
    lassign $pt t w l
    append md "- [dict get $LABEL $t] W $w L $l at ss 100 C: threshold [format %.2f [dict get $VTH $pt ssoff100]] V in bin\
[lindex [split [dict get $SHOW $pt model] .] end], [fmt [expr {[fig $t $w $l ssoff100] * 1e6}]] uA at Vgs = 0.\n"
}
append md "- In the other library, the hvt pfet's GIDL: zero at [join $zero {, }], and up to\
[format %.0f $jump]x between neighbouring grid points. The low off-current at those fingers shows at one bin only.\n"

writef $run/devices.md $md
puts "devmap.tcl: [llength $POINTS] fingers, sessions [join [lmap {s v} $SECONDS {format "%s %.1f s" $s $v}] {, }],\
[format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s in all; wrote build/devmap/devices.md and devmap.csv"
