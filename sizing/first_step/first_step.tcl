# First P/N step search, one cell: one ngspice process (one thread) runs every step r = 1.0 to
# 3.0 by 0.1 (WP = r*0.84, floor 0.84, 0.01 um grid; every nfet 0.84) on the schematic netlist
# build/cdl/CELL.cdl, tt, 1.80 V, 25 C, the project's gmin (tech/spice_options.spice).
# Every step is simulated and listed; only steps with WP <= WP_MAX (1.20) can be picked.
#
#   tclsh sizing/first_step/first_step.tcl CELL ?-slow N?     (run from the repository top)
#
# Writes build/first_step/CELL/: cell.spice (netlist, pfet W = {wp}), deck.cir, .spiceinit,
# ngspice.log, table.md.  Exit status 1 on any failure (missing netlist, ngspice error, a
# garbled answer, gmin not the project's, an nfet W other than WN, no eligible step).  A step where the cell does not
# work is kept in the table, marked, and cannot be picked.

set here [file dirname [file normalize [info script]]]
source [file join $here pick.tcl]
source [file join $here decks.tcl]
source [file join $here .. ngpipe.tcl]

proc die {msg} {puts stderr "first_step: $msg"; exit 1}

proc read_file {f} {
    if {![file readable $f]} {die "cannot read $f"}
    set h [open $f]; set s [read $h]; close $h; return $s
}
proc write_file {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}


# ---- arguments
set argv0 first_step.tcl
if {[llength $argv] ni {1 3}} {die "usage: tclsh sizing/first_step/first_step.tcl CELL ?-slow N?"}
set cell [lindex $argv 0]
set slow 1
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-slow" || ![string is integer -strict [lindex $argv 2]]} {
        die "usage: tclsh sizing/first_step/first_step.tcl CELL ?-slow N?"
    }
    set slow [lindex $argv 2]
}
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/sky130A]} {
    die "PDK_ROOT must name the folder holding sky130A"
}
if {[auto_execok ngspice] eq ""} {die "ngspice not found"}

set root [file normalize [file join $here .. ..]]
set netlist [file join $root build cdl $cell.cdl]
set options [file join $root tech spice_options.spice]
if {[catch {ngpipe::floor $options} gmin_want]} {die $gmin_want}
set run [file join $root build first_step [expr {$slow == 1 ? $cell : "${cell}_slow$slow"}]]
file mkdir $run

set ks {}
for {set k 10} {$k <= 30} {incr k} {lappend ks $k}

if {[catch {firststep::parametrise [read_file $netlist]} cellnet]} {die "$netlist: $cellnet"}
write_file $run/cell.spice $cellnet
# the kit's ngspice settings (libs.tech/ngspice/spinit) and one thread
write_file $run/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set head [firststep::deck_head $cell $env(PDK_ROOT) $options $run/cell.spice]
switch -- $cell {
    sulk_inv_st_1 {
        set kind schmitt
        set deck [firststep::schmitt_deck $cell $head $ks $slow]
        set keys {vtp vtm ylo yhi}
    }
    sulk_xxn2_1 - sulk_ha_1 {
        set kind logic
        set deck [firststep::logic_deck $cell $head $ks]
        set keys {}
        foreach m [firststep::logic_measures $cell] {lappend keys [lindex $m 0]}
    }
    default {die "no bench for cell '$cell'"}
}
write_file $run/deck.cir $deck

# ---- one ngspice process, one thread
set env(OMP_NUM_THREADS) 1
set t0 [clock milliseconds]
cd $run
if {[catch {exec ngspice -b deck.cir >& ngspice.log} err]} {
    die "ngspice failed ($err); see $run/ngspice.log"
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set log [read_file $run/ngspice.log]
if {![regexp {OPTIONS-BEGIN(.*)OPTIONS-END} $log -> opts]
    || ![regexp -line {^\s*gmin\s+\(devices\)\s*=\s*(\S+)} $opts -> gmin_got]} {
    die "no gmin in ngspice's option listing; see $run/ngspice.log"
}
if {$gmin_got != $gmin_want} {die "ngspice ran at gmin $gmin_got, the project's floor is $gmin_want"}
if {[catch {firststep::parse_steps $log $keys $ks} rows]} {die $rows}

# ---- evaluate each step
set VDD $firststep::VDD
set picks {}
set works {}
set table {}
set capmark "WP > [format %.2f $firststep::WP_MAX], not pickable"
foreach d $rows {
    set k [dict get $d k]; set wp [dict get $d wp]
    set r [format %.1f [expr {$k/10.0}]]
    if {$wp != [firststep::wp_of $k]} {die "step $k: deck drew WP $wp, expected [firststep::wp_of $k]"}
    set why {}
    if {$kind eq "schmitt"} {
        set vtp [dict get $d vtp]; set vtm [dict get $d vtm]
        if {[dict get $d ylo] > 0.1*$VDD} {lappend why "Y not low at A=VDD"}
        if {[dict get $d yhi] < 0.9*$VDD} {lappend why "Y not high at A=0"}
        if {$vtp <= 0 || $vtp >= $VDD} {lappend why "no VT+"}
        if {$vtm <= 0 || $vtm >= $VDD} {lappend why "no VT-"}
        if {$why eq "" && $vtp <= $vtm} {lappend why "no hysteresis"}
        if {[llength $why] == 0} {
            set imb [firststep::schmitt_imbalance $vtp $vtm $VDD]
            set centre [format %+.1f [expr {(($vtp + $vtm)/2 - $VDD/2) * 1000}]]
            set hyst [format %.3f [expr {($vtp - $vtm) / $VDD}]]
        } else {
            set imb 1e9; set centre -; set hyst -
        }
        set works1 [expr {$why eq ""}]
        if {![firststep::pickable_wp $wp]} {lappend why $capmark}
        lappend table [list $r $wp [format %.4f $vtp] [format %.4f $vtm] $centre $hyst \
                           [expr {$why eq "" ? "ok" : [join $why {; }]}]]
    } else {
        set worst_rise 0; set worst_fall 0; set err_mv 0; set rise_at -; set fall_at -
        foreach m [firststep::logic_measures $cell] {
            lassign $m name mkind arg o
            set v [dict get $d $name]
            if {$mkind eq "sample"} {
                set kv [lindex [split $name _] 1]
                set e [firststep::expect $cell $o [lindex $firststep::WALK $kv]]
                set dev [expr {abs($v - $e*$VDD) * 1000}]
                if {$dev > $err_mv} {set err_mv $dev}
                if {$dev > 0.1*$VDD*1000} {lappend why "$o wrong in vector $kv"}
            } else {
                # a crossing must come after this transition's edge and before the next
                set t50 [expr {$arg + $firststep::T_RAMP/2}]
                if {$v < $arg || $v > $arg + $firststep::T_VEC - 0.5e-9} {
                    lappend why "$o: no $mkind after edge [lindex [split $name _] 1]"
                    continue
                }
                set dl [expr {($v - $t50) * 1e12}]
                set ke [lindex [split $name _] 1]
                set at "[string toupper $o] [lindex $firststep::WALK [expr {$ke-1}]]->[lindex $firststep::WALK $ke]"
                if {$mkind eq "rise"} {
                    if {$dl > $worst_rise} {set worst_rise $dl; set rise_at $at}
                } elseif {$dl > $worst_fall} {set worst_fall $dl; set fall_at $at}
            }
        }
        if {$worst_rise > 0 && $worst_fall > 0} {
            set imb [firststep::delay_imbalance $worst_rise $worst_fall]
            set ratio [format %.3f [expr {$worst_rise / $worst_fall}]]
        } else {
            set imb 1e9; set ratio -
            lappend why "no delay"
        }
        set why [lsort -unique $why]
        set works1 [expr {$why eq ""}]
        if {![firststep::pickable_wp $wp]} {lappend why $capmark}
        lappend table [list $r $wp [format %.1f $worst_rise] $rise_at [format %.1f $worst_fall] $fall_at $ratio \
                           [format %.2f $err_mv] \
                           [expr {$why eq "" ? "ok" : [join $why {; }]}]]
    }
    lappend picks [list $k $imb [expr {$why eq ""}]]
    lappend works [list $k $imb $works1]
}
if {[catch {firststep::pick $picks} kbest]} {die $kbest}
# where the balance is best over the whole range, the cap aside (every working step)
if {[catch {firststep::pick $works} kall]} {die $kall}

# ---- table
if {$kind eq "schmitt"} {
    set md "| r | WP (um) | VT+ (V) | VT- (V) | centre - VDD/2 (mV) | hyst_frac | status |\n"
    append md "|---|---|---|---|---|---|---|\n"
} else {
    set md "| r | WP (um) | worst rise (ps) | at (output, vector N=2A+B) | worst fall (ps) | at | rise/fall | worst output error (mV) | status |\n"
    append md "|---|---|---|---|---|---|---|---|---|\n"
}
foreach row $table {
    set mark [expr {[lindex $row 0] == [format %.1f [expr {$kbest/10.0}]] ? " **chosen**" : ""}]
    if {$kall != $kbest && [lindex $row 0] == [format %.1f [expr {$kall/10.0}]]} {
        append mark " (best balance of the whole range)"
    }
    append md "| [join $row { | }]$mark |\n"
}
set chosen "chosen r = [format %.1f [expr {$kbest/10.0}]], WP = [firststep::wp_of $kbest] um"
append md "\n$cell: $chosen (ngspice run of ${secs} s, gmin $gmin_got)\n"
set allbest "r = [format %.1f [expr {$kall/10.0}]], WP = [firststep::wp_of $kall] um"
append md "$cell: best balance over the whole range r = 1.0 .. 3.0 (cap aside): $allbest"
append md [expr {$kall == $kbest ? " (the pick)\n" : " (WP > [format %.2f $firststep::WP_MAX], past the cap)\n"}]
write_file $run/table.md $md
puts -nonewline $md
