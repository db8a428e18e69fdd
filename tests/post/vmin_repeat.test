# a plain ngspice -b deck written apart from sizing/vmin.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing vmin.tcl]
set CELL sulk_xxn2_1

proc readf {f} {set h [open $f]; set s [read $h]; close $h; return $s}
proc writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

# vmin.tcl's figures: its DC search, then its recovery search from the DC figure
proc driver_figures {} {
    global root env CELL figures
    if {[info exists figures]} {return $figures}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    if {[auto_execok ngspice] eq ""} {error "ngspice not found"}
    set bench [vmin::bench_of $CELL {} tt 0 $env(PDK_ROOT)]
    set dir [file join $root build test vmin_repeat driver]
    file delete -force $dir
    set rc [catch {
        vmin::open_bench $bench $dir $env(PDK_ROOT) [file join $root tech spice_options.spice]
        set dc [vmin::dc_search [list vmin::dc_at $bench]]
        if {[dict get $dc value] eq ""} {error "DC search: [dict get $dc status]"}
        set rec [vmin::rec_search [list vmin::rec_at $bench] [dict get $dc value]]
        if {[dict get $rec value] eq ""} {error "recovery search: [dict get $rec status]"}
        if {[dict get $rec steps] < 2} {error "the recovery search passed at once: no failing point below it"}
    } err opts]
    vmin::close_bench
    if {$rc} {return -options $opts $err}
    set figures [dict create dc [dict get $dc value] rec [dict get $rec value]]
    return $figures
}

# the kit's inv_1 from its CDL: its two devices, W and L only
proc kit_inverter {pdk} {
    set text [readf $pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl]
    if {![regexp {\.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n(.*?)\.ENDS} $text -> body]} {
        error "kit CDL: no inv_1"
    }
    set n [regexp -all -line {^M\S+ Y A VGND VNB nfet_01v8 m=1 w=(\S+) l=(\S+) } $body -> wn ln]
    set p [regexp -all -line {^M\S+ Y A VPWR VPB pfet_01v8_hvt m=1 w=(\S+) l=(\S+) } $body -> wp lp]
    if {$n != 1 || $p != 1} {error "kit CDL: inv_1 is not one nfet and one pfet"}
    return ".subckt load_inv A VGND VNB VPB VPWR Y\nXn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=$wn l=$ln\nXp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=$wp l=$lp\n.ends\n"
}

# each case {kind mv a b}: a DC operating point, or 10 us from xo, xn forced to the wrong rails
proc repeat_deck {cases pdk options} {
    set d "* vmin repeat: sulk_xxn2_1, tt, 25 C\n"
    append d ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include $options\n.temp 25\n"
    append d ".param supply=1.8 va=0 vb=0 xo_start=0 xn_start=0\n.include cell.cdl\n.include load.spice\n"
    append d "Vsupply vpwr 0 {supply}\nVa a 0 {va}\nVb b 0 {vb}\n"
    append d "Xcell a b 0 0 vpwr vpwr out outn sulk_xxn2_1\n"
    append d "Xl1 out 0 0 vpwr vpwr l1 load_inv\nXl2 outn 0 0 vpwr vpwr l2 load_inv\n"
    append d ".ic v(xcell.xo)={xo_start} v(xcell.xn)={xn_start}\n.control\n"
    foreach c $cases {
        lassign $c kind mv a b
        set v [expr {$mv / 1000.0}]
        set xor [expr {$a ^ $b}]
        append d "alterparam supply=$v\nalterparam va=[expr {($a ? 0.9 : 0.1) * $v}]\nalterparam vb=[expr {($b ? 0.9 : 0.1) * $v}]\n"
        append d "alterparam xo_start=[expr {$xor ? 0 : $v}]\nalterparam xn_start=[expr {$xor ? $v : 0}]\nreset\n"
        if {$kind eq "dc"} {
            append d "op\nlet o1 = v(out)\nlet o2 = v(outn)\necho RESULT dc $mv $a$b \$&o1 \$&o2\n"
        } else {
            append d "tran 5n 10u\nmeas tran o1 find v(out) at=10u\nmeas tran o2 find v(outn) at=10u\n"
            append d "let s1 = v(xcell.xo)\[0\]\nlet s2 = v(xcell.xn)\[0\]\n"
            append d "echo RESULT rec $mv $a$b \$&o1 \$&o2 \$&s1 \$&s2\n"
        }
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# kind,mv -> 1 if every vector's outputs are within 10 % of VDD of their rails
proc repeat_verdicts {text cases} {
    if {[regexp -line {^.*(Error|failed!|aborted|too small).*$} $text line]} {error "ngspice: $line"}
    set seen [dict create]
    foreach line [split $text \n] {
        if {![string match "RESULT *" $line]} continue
        set f [lrange $line 1 end]
        lassign $f kind mv ab
        set nums [lrange $f 3 end]
        if {[llength $nums] != ($kind eq "dc" ? 2 : 4)} {error "garbled line: $line"}
        foreach x $nums {
            if {![regexp {^-?[0-9.]+([eE][-+][0-9]+)?$} $x]} {error "garbled number '$x' in: $line"}
        }
        if {[dict exists $seen $kind,$mv,$ab]} {error "twice: $line"}
        dict set seen $kind,$mv,$ab $nums
    }
    set verdict [dict create]
    foreach c $cases {
        lassign $c kind mv a b
        if {![dict exists $seen $kind,$mv,$a$b]} {error "no result for $kind $mv mV vector $a$b"}
        set v [expr {$mv / 1000.0}]
        set xor [expr {$a ^ $b}]
        lassign [dict get $seen $kind,$mv,$a$b] o1 o2 s1 s2
        if {$kind eq "rec" && (abs($s1 - ($xor ? 0 : $v)) > 0.01 * $v || abs($s2 - ($xor ? $v : 0)) > 0.01 * $v)} {
            error "rec $mv mV vector $a$b: xo, xn started at $s1, $s2 V, not at the wrong rails"
        }
        set ok [expr {abs($o1 - $xor * $v) <= 0.1 * $v && abs($o2 - (1 - $xor) * $v) <= 0.1 * $v}]
        if {![dict exists $verdict $kind,$mv]} {dict set verdict $kind,$mv 1}
        if {!$ok} {dict set verdict $kind,$mv 0}
    }
    return $verdict
}

proc repeat_run {} {
    global root env CELL repeat
    if {[info exists repeat]} {return $repeat}
    set f [driver_figures]
    set cases {}
    foreach kind {dc rec} {
        set at [dict get $f $kind]
        foreach mv [list [expr {$at - 20}] [expr {$at - 10}] $at [expr {$at + 10}]] {
            foreach {a b} {0 0 0 1 1 0 1 1} {lappend cases [list $kind $mv $a $b]}
        }
    }
    set dir [file join $root build test vmin_repeat plain]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root cells $CELL $CELL.cdl] [file join $dir cell.cdl]
    writef [file join $dir load.spice] [kit_inverter $env(PDK_ROOT)]
    writef [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writef [file join $dir deck.cir] [repeat_deck $cases $env(PDK_ROOT) [file join $root tech spice_options.spice]]
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $here
    if {$rc} {error "ngspice failed: $err (see $dir/ngspice.log)"}
    set repeat [dict merge $f [dict create verdicts [repeat_verdicts [readf [file join $dir ngspice.log]] $cases]]]
    return $repeat
}

# lowest supply of the four: the lowest from which every higher one passes, if the one below it fails
proc lowest {verdicts kind at} {
    set points [list [expr {$at - 20}] [expr {$at - 10}] $at [expr {$at + 10}]]
    set low {}
    foreach mv [lreverse $points] {
        if {![dict get $verdicts $kind,$mv]} break
        set low $mv
    }
    if {$low eq "" || $low == [lindex $points 0]} {return "none within the four"}
    return $low
}

test vmin_repeat-verdicts-bad {a garbled, missing or doubled result, or a failed run, is an error} -body {
    set cases {{rec 600 0 1}}
    set good "RESULT rec 600 01 5.99e-01 2.1e-04 0.0 6.0e-01\n"
    set r [list [repeat_verdicts $good $cases]]
    foreach text [list "RESULT rec 600 01 5.99.e-01 2.1e-04 0.0 6.0e-01\n" "RESULT rec 600 01 5.99e-01 2.1e-04\n" \
            "" "$good$good" "Error: no such vector\n$good"] {
        lappend r [catch {repeat_verdicts $text $cases} m]
    }
    lappend r [catch {repeat_verdicts "RESULT rec 600 01 5.99e-01 2.1e-04 0.3 6.0e-01\n" $cases} m] $m
} -result {{rec,600 1} 1 1 1 1 1 1 {rec 600 mV vector 01: xo, xn started at 0.3, 6.0e-01 V, not at the wrong rails}}

test vmin_repeat-recovery {the recovery verdict at vmin.tcl's figure (pass) and 10 mV below (fail) agrees} -body {
    set r [repeat_run]
    set at [dict get $r rec]
    list [dict get $r verdicts rec,$at] [dict get $r verdicts rec,[expr {$at - 10}]]
} -result {1 0}

test vmin_repeat-lowest {the plain deck's lowest recovering and DC supplies are within one 10 mV step of vmin.tcl's} -body {
    set r [repeat_run]
    set out {}
    foreach kind {rec dc} {
        set low [lowest [dict get $r verdicts] $kind [dict get $r $kind]]
        lappend out [expr {[string is integer -strict $low] && abs($low - [dict get $r $kind]) <= 10}]
    }
    set out
} -result {1 1}

cleanupTests
