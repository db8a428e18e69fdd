# writes the function benches and pdp_compare into DIR (default benches)
#   tclsh benches/function.tcl ?DIR?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing measure.tcl]
source [file join $root sizing vmin.tcl]

set T_VEC 10
set T_RAMP 0.1
set T_SAMPLE 0.5
set TRAN "10p %sn 0 1n"
# tmax 1 ns with tight charge control and a looser truncation error, as the sizing study
# measured: its PDP was within 0.1 % of tmax 10 ps at a tenth of the time
set ACCURACY ".option chgtol=1e-15 trtol=3"
set COMMAND "tclsh benches/function.tcl"

if {[vmin::walk 8] ne [join [measure::walk]]} { error "the walk of 8 vectors differs from sizing/measure.tcl's" }

proc cell_info {name} {
    global root
    set cell [vmin::cell_info [file join $root cells $name cell.tcl]]
    set cdl [open [file join $root cells $name $name.cdl]]
    set text [read $cdl]
    close $cdl
    if {![regexp -line "^\\.subckt $name (.*)\$" $text -> ports] || [string trim $ports] ne [dict get $cell ports]} {
        error "$name: the .subckt line of $name.cdl and cell.tcl's ports differ"
    }
    return $cell
}

proc ns {t} { format %.6gn $t }

# terms joined by op, a few to each continuation line
proc lines {terms op count} {
    set out {}
    for {set i 0} {$i < [llength $terms]} {incr i $count} {
        lappend out [join [lrange $terms $i [expr {$i + $count - 1}]] $op]
    }
    return [join $out "[string trimright $op]\n+ "]
}

proc pwl {walk bit} {
    global T_VEC T_RAMP
    set level [expr {([lindex $walk 0] >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    for {set k 1} {$k < [llength $walk]} {incr k} {
        set next [expr {([lindex $walk $k] >> $bit) & 1}]
        if {$next == $level} continue
        lappend points [ns [expr {$k * $T_VEC}]] [expr {$level ? "{vdd}" : 0}]
        lappend points [ns [expr {$k * $T_VEC + $T_RAMP}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    set pairs {}
    foreach {t v} $points { lappend pairs "$t $v" }
    return "pwl([lines $pairs { } 8])"
}

# instance, sources and measures of one cell; every name begins with prefix
# returns {netlist measures may_fail}
proc cell_text {cell walk prefix} {
    global T_VEC T_SAMPLE
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell functions]]
    set supply v${prefix}vpwr
    set net [dict create VGND 0 VNB 0 VPB ${prefix}vpwr VPWR ${prefix}vpwr]
    foreach p [concat $inputs $outputs] { dict set net $p $prefix[string tolower $p] }
    set last [llength $walk]

    set netlist "$supply ${prefix}vpwr 0 {vdd}\n"
    set bit [llength $inputs]
    foreach i $inputs {
        incr bit -1
        append netlist "v$prefix[string tolower $i] [dict get $net $i] 0 [pwl $walk $bit]\n"
    }
    append netlist "x${prefix}dut [lmap p [dict get $cell ports] {dict get $net $p}] $name\n"
    foreach o $outputs {
        append netlist "c$prefix[string tolower $o] [dict get $net $o] 0 {cload}\n"
    }

    # each output 0.5 ns before the next edge, then the samples away from their rails
    set measures "* samples\n"
    set wrong {}
    for {set k 0} {$k < $last} {incr k} {
        foreach o $outputs {
            set sample ${prefix}sample_${k}_[string tolower $o]
            set at [ns [expr {($k + 1) * $T_VEC - $T_SAMPLE}]]
            append measures ".meas tran $sample find v([dict get $net $o]) at=$at\n"
            set level [vmin::value [dict get $cell functions $o] $inputs [lindex $walk $k]]
            lappend wrong "(abs($sample[expr {$level ? "-vdd" : ""}])>0.1*vdd)"
        }
    }
    append measures ".meas tran ${prefix}errors param='[lines $wrong + 4]'\n"

    # 50 % of the input that moved to 50 % of each output that toggles
    append measures "* delays\n"
    set delays {}
    for {set k 1} {$k < $last} {incr k} {
        set from [lindex $walk [expr {$k - 1}]]
        set to [lindex $walk $k]
        set bit [llength $inputs]
        set moved {}
        foreach i $inputs {
            incr bit -1
            if {(($from ^ $to) >> $bit) & 1} { lappend moved $i }
        }
        set trig [dict get $net [lindex $moved 0]]
        set td [ns [expr {$k * $T_VEC}]]
        foreach o $outputs {
            set f [dict get $cell functions $o]
            set was [vmin::value $f $inputs $from]
            set now [vmin::value $f $inputs $to]
            if {$was == $now} continue
            set delay ${prefix}delay_${k}_[string tolower $o]
            append measures ".meas tran $delay trig v($trig) val={vdd/2} td=$td cross=1\
                targ v([dict get $net $o]) val={vdd/2} td=$td [expr {$now ? "rise" : "fall"}]=1\n"
            lappend delays $delay
        }
    }
    # ngspice's max() of a failed measure and then a found one gives 1, so the sum of every delay,
    # which fails when one did, is added at zero weight
    set worst [lindex $delays 0]
    foreach d [lrange $delays 1 end] { set worst "max($worst,\n+ $d)" }
    append measures ".meas tran ${prefix}delay_ps param='1e12*$worst\n+ + 0*([lines $delays + 6])'\n"

    # supply and input power over the walk, from the first edge
    set from [ns $T_VEC]
    set to [ns [expr {$last * $T_VEC}]]
    append measures "* power\n"
    append measures ".meas tran ${prefix}supply_a avg i($supply) from=$from to=$to\n"
    set ins {}
    foreach i $inputs {
        set s v$prefix[string tolower $i]
        append measures ".meas tran ${prefix}input_[string tolower $i]_w avg par('-v([dict get $net $i])*i($s)') from=$from to=$to\n"
        lappend ins ${prefix}input_[string tolower $i]_w
    }
    append measures ".meas tran ${prefix}power_uw param='-1e6*vdd*${prefix}supply_a'\n"
    append measures ".meas tran ${prefix}power_in_uw param='1e6*([join $ins +])'\n"
    append measures ".meas tran ${prefix}power_all_uw param='${prefix}power_uw+${prefix}power_in_uw'\n"
    append measures ".meas tran ${prefix}pdp_fj param='1e-3*${prefix}delay_ps*${prefix}power_uw'\n"

    return [list $netlist $measures [concat $delays ${prefix}delay_ps ${prefix}pdp_fj]]
}

proc write_deck {dir bench text} {
    set f [open [file join $dir $bench.sp] w]
    puts -nonewline $f $text
    close $f
}

proc function_deck {name} {
    global T_VEC TRAN ACCURACY COMMAND
    set cell [cell_info $name]
    set inputs [dict get $cell inputs]
    set walk [vmin::walk [expr {1 << [llength $inputs]}]]
    lassign [cell_text $cell $walk ""] net meas fails
    set bench function_[string range $name 5 end]
    set d "$bench: $name through every transition of its [expr {1 << [llength $inputs]}] vectors (made by $COMMAND)\n"
    append d "* walk [join $walk]\n"
    append d "$ACCURACY\n$net"
    append d ".tran [format $TRAN [expr {[llength $walk] * $T_VEC}]]\n$meas.end\n"
    return [list $bench $d $fails]
}

proc compare_deck {} {
    global T_VEC TRAN ACCURACY COMMAND
    set walk [vmin::walk 8]
    set d "pdp_compare: sulk_fa_hlm4_1 and sulk_fa_hyb_1 on one walk (made by $COMMAND)\n"
    append d "* walk [join $walk]\n$ACCURACY\n"
    set meas ""
    set fails {}
    foreach name {sulk_fa_hlm4_1 sulk_fa_hyb_1} prefix {hlm4_ hyb_} {
        lassign [cell_text [cell_info $name] $walk $prefix] netlist measures failing
        append d $netlist
        append meas $measures
        lappend fails {*}$failing
    }
    append d ".tran [format $TRAN [expr {[llength $walk] * $T_VEC}]]\n$meas"
    append d ".meas tran hlm4_over_hyb param='hlm4_pdp_fj/hyb_pdp_fj'\n.end\n"
    lappend fails hlm4_over_hyb
    return [list pdp_compare $d $fails]
}

set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $root benches]}]
file mkdir $dir
foreach deck [list {*}[lmap c {sulk_ha_1 sulk_fa_hlm4_1 sulk_fa_hyb_1} {function_deck $c}] [compare_deck]] {
    lassign $deck bench text fails
    write_deck $dir $bench $text
    # the bench's may_fail for signoff/sulk.toml
    set quoted [lmap f $fails {format {"%s",} $f}]
    puts "$bench\nmay_fail = \["
    for {set i 0} {$i < [llength $quoted]} {incr i 6} { puts "    [join [lrange $quoted $i [expr {$i + 5}]]]" }
    puts "\]"
}
