# checks/pin_access.tcl: OpenROAD pin access and met1 track blockage of one LEF macro
namespace eval ::pin_access {
    variable here [file dirname [file normalize [info script]]]
    variable supply_pins {VPWR VGND VPB VNB}
    variable orients {R0 u0 MX u1}
    variable site_margin 4
    variable timeout 120
    # inner met1 tracks in um, and the wire width and spacing that define a blocked track
    variable tracks {0.51 0.85 1.19 1.53 1.87 2.21}
    variable wire 0.14
    variable space 0.14
}

proc ::pin_access::platform {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "pin_access: FLOW_HOME is not set"
    }
    set base [file join $::env(FLOW_HOME) platforms sky130hd]
    set files [dict create \
        tech   [file join $base lef sky130_fd_sc_hd.tlef] \
        kit    [file join $base lef sky130_fd_sc_hd_merged.lef] \
        tracks [file join $base make_tracks.tcl]]
    dict for {key path} $files {
        if {![file isfile $path]} { error "pin_access: no such file: $path" }
    }
    return $files
}

# one openroad run: {code text}, code 0 or how it ended
proc ::pin_access::openroad {log vars} {
    variable here
    variable timeout
    foreach tool {openroad timeout} {
        if {[auto_execok $tool] eq ""} { error "pin_access: $tool is not on PATH" }
    }
    set files [platform]
    set inputs [dict merge [dict create PA_TECH_LEF [dict get $files tech] \
        PA_KIT_LEF [dict get $files kit] PA_TRACKS [dict get $files tracks]] $vars]
    dict for {name value} $inputs { set ::env($name) $value }
    file delete $log
    set code 0
    if {[catch {exec timeout -k 5 $timeout openroad -exit -no_init -threads 1 \
            [file join $here pin_access_run.tcl] >& $log} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code "exit [lindex $ec 2]" }
            CHILDKILLED { set code "signal [lindex $ec 2]" }
            default { set code "error $msg" }
        }
    }
    foreach name [dict keys $inputs] { unset ::env($name) }

    if {![file isfile $log]} { error "pin_access: openroad wrote no log $log" }
    set f [open $log r]
    set text [read $f]
    close $f
    if {[regexp -line {^PA_ERROR (.*)$} $text -> reason]} {
        error "pin_access: $reason (log $log)"
    }
    if {$code eq "exit 124"} { error "pin_access: openroad timed out after $timeout s (log $log)" }
    return [list $code $text]
}

proc ::pin_access::errors_of {text} {
    set errors [regexp -all -inline -line {^\[ERROR .*$} $text]
    return [expr {[llength $errors] > 0 ? ": [join $errors {; }]" : ""}]
}

# dbu, site, size, pins and met1 boxes of the macro as OpenROAD read them
proc ::pin_access::parse_survey {text} {
    set survey [dict create pins {} met1 {}]
    set ended 0
    foreach line [split $text \n] {
        if {![string match PA_* $line]} { continue }
        if {$ended} { error "pin_access: survey line after PA_END: $line" }
        if {[regexp {^PA_(DBU (\d+)|(SITE|SIZE) (\d+) (\d+))$} $line -> - dbu key x y]} {
            set key [expr {$dbu ne "" ? "dbu" : [string tolower $key]}]
            if {[dict exists $survey $key]} { error "pin_access: survey gives $key twice" }
            dict set survey $key [expr {$dbu ne "" ? $dbu : [list $x $y]}]
        } elseif {[regexp {^PA_PIN (\S+) (\S+)$} $line -> pin type]} {
            dict set survey pins $pin $type
        } elseif {[regexp {^PA_MET1 (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend survey met1 [list $x1 $y1 $x2 $y2]
        } elseif {$line eq "PA_END"} {
            set ended 1
        } else {
            error "pin_access: survey line not understood: $line"
        }
    }
    foreach key {dbu site size} {
        if {![dict exists $survey $key]} { error "pin_access: survey gives no $key" }
    }
    if {!$ended} { error "pin_access: survey has no PA_END" }
    if {[dict size [dict get $survey pins]] == 0} { error "pin_access: survey lists no pin" }
    return $survey
}

proc ::pin_access::survey {lef macro rundir} {
    if {![file isfile $lef]} { error "pin_access: no such file: $lef" }
    file mkdir $rundir
    set log [file join $rundir survey.log]
    lassign [openroad $log [dict create PA_MODE survey PA_LEF [file normalize $lef] \
        PA_MACRO $macro]] code text
    if {$code ne "0"} {
        error "pin_access: openroad ended with $code in the survey[errors_of $text] (log $log)"
    }
    set survey [parse_survey $text]
    lassign [dict get $survey site] site_width site_height
    lassign [dict get $survey size] width height
    if {$height != $site_height} {
        error "pin_access: $macro is [expr {$height / double([dict get $survey dbu])}] um high,\
            not one unithd row"
    }
    return $survey
}

proc ::pin_access::is_signal {pin type} {
    variable supply_pins
    # the kit's supply names count as power whatever their USE
    return [expr {$type ni {POWER GROUND} && $pin ni $supply_pins}]
}

# A track is blocked where a 0.14 um met1 wire centred on it would come closer than the 0.14 um
# met1 spacing to a shape: the shape's y-range meets the open interval (y - 0.21, y + 0.21), and
# its x-range grown by 0.14 each side and clipped to the cell is blocked.
proc ::pin_access::blockage {width rects dbu} {
    variable tracks
    variable wire
    variable space
    set reach [expr {round(($wire / 2.0 + $space) * $dbu)}]
    set grow [expr {round($space * $dbu)}]
    set shares [dict create]
    foreach y_um $tracks {
        set y [expr {round($y_um * $dbu)}]
        set spans {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$y1 < $y + $reach && $y2 > $y - $reach} {
                set lo [expr {max(0, $x1 - $grow)}]
                set hi [expr {min($width, $x2 + $grow)}]
                if {$hi > $lo} { lappend spans [list $lo $hi] }
            }
        }
        set covered 0
        set end 0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span lo hi
            if {$hi <= $end} { continue }
            incr covered [expr {$hi - max($lo, $end)}]
            set end $hi
        }
        dict set shares $y_um [expr {double($covered) / $width}]
    }
    return $shares
}

# greatest share and the first track that has it: {y share}
proc ::pin_access::greatest {shares} {
    set best {}
    dict for {y share} $shares {
        if {$best eq "" || $share > [lindex $best 1]} { set best [list $y $share] }
    }
    if {$best eq ""} { error "pin_access: no track to pick from" }
    return $best
}

proc ::pin_access::track_blockage {survey} {
    set width [lindex [dict get $survey size] 0]
    return [blockage $width [dict get $survey met1] [dict get $survey dbu]]
}

proc ::pin_access::write_def {path macro survey term} {
    variable site_margin
    set dbu [dict get $survey dbu]
    lassign [dict get $survey site] site_width site_height
    set width [lindex [dict get $survey size] 0]
    set sites [expr {($width + $site_width - 1) / $site_width + 2 * $site_margin}]
    set x [expr {$site_margin * $site_width}]
    lassign $term inst pin
    set f [open $path w]
    puts $f "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN pin_access ;"
    puts $f "UNITS DISTANCE MICRONS $dbu ;"
    puts $f "DIEAREA ( 0 0 ) ( [expr {$sites * $site_width}] [expr {2 * $site_height}] ) ;"
    puts $f "ROW row0 unithd 0 0 N DO $sites BY 1 STEP $site_width 0 ;"
    puts $f "ROW row1 unithd 0 $site_height FS DO $sites BY 1 STEP $site_width 0 ;"
    puts $f "COMPONENTS 2 ;"
    puts $f "- u0 $macro + PLACED ( $x 0 ) N ;"
    puts $f "- u1 $macro + PLACED ( $x $site_height ) FS ;"
    puts $f "END COMPONENTS"
    puts $f "NETS 1 ;\n- n_$pin ( $inst $pin ) ;\nEND NETS\nEND DESIGN"
    close $f
}

proc ::pin_access::stat {text name} {
    set values [regexp -all -inline -line "^#$name\\s+= (\\d+)\\s*\$" $text]
    if {[llength $values] != 2} { error "pin_access: no single #$name line" }
    return [lindex $values 1]
}

# count 0 on DRT-0073 for this terminal, else the count and the run's candidate statistics
proc ::pin_access::read_access {code text inst pin} {
    set term $inst/$pin
    set errors [regexp -all -inline -line {^\[ERROR .*$} $text]
    if {$code ne "0"} {
        set no_access "\[ERROR DRT-0073\] No access point for $term ("
        if {[llength $errors] == 1 && [string first $no_access [lindex $errors 0]] == 0} {
            return [dict create count 0]
        }
        error "pin_access: openroad ended with $code on $term[errors_of $text]"
    }
    if {[llength $errors] > 0} {
        error "pin_access: openroad ended with exit 0 after [lindex $errors 0]"
    }
    set counts [regexp -all -inline -line {^PA_ACCESS (\S+) (\d+)$} $text]
    if {[llength $counts] != 3 || [lindex $counts 1] ne $term} {
        error "pin_access: no single PA_ACCESS line for $term"
    }
    if {[stat $text stdCellPinCnt] != 1} {
        error "pin_access: pin_access saw [stat $text stdCellPinCnt] terminals on nets, not 1"
    }
    return [dict create count [lindex $counts 2] generated [stat $text stdCellGenAp] \
        via [stat $text stdCellValidViaAp] planar [stat $text stdCellValidPlanarAp]]
}

# {pin orient} pairs with no access point
proc ::pin_access::unreachable {pins} {
    set missing {}
    dict for {pin by_orient} $pins {
        dict for {orient result} $by_orient {
            if {[dict get $result count] < 1} { lappend missing [list $pin $orient] }
        }
    }
    return $missing
}

proc ::pin_access::check {lef macro rundir} {
    variable orients
    set survey [survey $lef $macro $rundir]
    set pins [dict create]
    dict for {pin type} [dict get $survey pins] {
        if {![is_signal $pin $type]} { continue }
        foreach {orient inst} $orients {
            set stem [file join $rundir [regsub -all {[^A-Za-z0-9_]} $pin _]_$orient]
            write_def $stem.def $macro $survey [list $inst $pin]
            lassign [openroad $stem.log [dict create PA_MODE access PA_LEF [file normalize $lef] \
                PA_MACRO $macro PA_DEF [file normalize $stem.def] PA_INST $inst PA_PIN $pin]] \
                code text
            dict set pins $pin $orient [read_access $code $text $inst $pin]
        }
    }
    if {[dict size $pins] == 0} { error "pin_access: $macro has no signal pin" }
    set shares [track_blockage $survey]
    return [dict create macro $macro pins $pins shares $shares greatest [greatest $shares] \
        unreachable [unreachable $pins]]
}

proc ::pin_access::percent {share} {
    return [format %.1f%% [expr {100.0 * $share}]]
}

proc ::pin_access::blockage_line {macro shares} {
    set parts {}
    dict for {y share} $shares { lappend parts "$y [percent $share]" }
    lassign [greatest $shares] y share
    return "$macro met1 track blockage: [join $parts {, }]; greatest [percent $share] (y $y)"
}

proc ::pin_access::report {result} {
    set macro [dict get $result macro]
    set lines {}
    dict for {pin by_orient} [dict get $result pins] {
        dict for {orient r} $by_orient {
            if {![dict exists $r generated]} {
                lappend lines "$macro $pin $orient: no access point (DRT-0073)"
            } else {
                lappend lines [format "%s %s %s: %d access point(s) (candidates %d, valid via %d,\
                    valid planar %d)" $macro $pin $orient [dict get $r count] \
                    [dict get $r generated] [dict get $r via] [dict get $r planar]]
            }
        }
    }
    lappend lines [blockage_line $macro [dict get $result shares]]
    set missing [dict get $result unreachable]
    if {[llength $missing] == 0} {
        lappend lines "$macro PASS: every signal pin has an access point in R0 and MX"
    } else {
        lappend lines "$macro FAIL: no access point for [join [lmap m $missing {join $m { }}] {, }]"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh checks/pin_access.tcl LEF MACRO ?RUNDIR?"
        exit 2
    }
    lassign $argv lef macro rundir
    if {$rundir eq ""} { set rundir [file join build pin_access $macro] }
    if {[catch {::pin_access::check $lef $macro $rundir} result]} {
        puts stderr "$macro ERROR: $result"
        exit 2
    }
    puts [::pin_access::report $result]
    exit [expr {[llength [dict get $result unreachable]] == 0 ? 0 : 1}]
}
