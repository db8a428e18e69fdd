# the sizing study of one adder in one ngspice -p session; -merge joins the studies' parts

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here measure.tcl]
source [file join $here search.tcl]
source [file join $here modules.tcl]
source [file join $here ngpipe.tcl]

if {[lindex $argv 0] eq "-step5"} {
    source [file join $here step5.tcl]
    exit [step5::main [lrange $argv 1 end]]
}
if {[lindex $argv 0] eq "-step5-kit"} {
    source [file join $here step5.tcl]
    exit [step5::kit_main [lrange $argv 1 end]]
}

set FLOOR_N [search::um $search::FLOOR_N]
set FLOOR_P [search::um $search::FLOOR_P]

proc die {msg} {puts stderr "size.tcl: $msg"; exit 1}
proc readf {f} {
    if {![file readable $f]} {die "cannot read $f"}
    set h [open $f]; set s [read $h]; close $h; return $s
}
proc writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

# transient and accuracy options
set TRAN $measure::TRAN
set ACCURACY $measure::ACCURACY
set MAX_LINES 20000          ;# lines one step may print before its marker
set MAX_MATRICES 8           ;# step 2 stops after this many matrices (reported)
set FA_KIT sky130_fd_sc_hd__fa_1
# the study sizes widths at one length; step 5 then chooses the lengths
set STUDY_L 0.15

proc commit_id {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} c]} {return "unknown"}
    set dirty [expr {[catch {exec git -C $root status --porcelain} s] || $s ne "" ? "dirty" : "clean"}]
    return "$c ($dirty)"
}

# netlist with W as {wn_M} or {wp_M} and L at the study's length, and the W and L of each device
proc parametrise {text entry} {
    global STUDY_L
    set devs [dict get $entry devices]
    set seen [dict create]; set out {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> dev rest]} {
            if {![regexp {\s(sky130_fd_pr__\S+)\s} " $rest " -> model]} {error "no model on: $line"}
            if {![dict exists $devs $dev]} {error "device $dev is not in sizing/modules.tcl"}
            if {[dict exists $seen $dev]} {error "device $dev twice"}
            lassign [dict get $devs $dev] mod type
            set want [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
            if {$model ne $want} {error "device $dev: model $model, modules.tcl says type $type"}
            if {![regexp { W=([0-9.]+) } $line -> w] || ![regexp { L=([0-9.]+) } $line -> l]} {
                error "device $dev: no W= or L= on: $line"
            }
            dict set seen $dev [list $w $STUDY_L]
            regsub { W=[0-9.]+ } $line " W=\{w${type}_$mod\} " line
            regsub { L=[0-9.]+ } $line " L=$STUDY_L " line
        }
        lappend out $line
    }
    dict for {dev mt} $devs {
        if {![dict exists $seen $dev]} {error "device $dev of modules.tcl is not in the netlist"}
    }
    return [list [join $out \n] $seen]
}

# instance line on the bench's nets
proc instance {text cell name {sfx ""}} {
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {error "no .subckt $cell"}
    set map [list A a B b CIN cin VGND 0 VNB 0 VPB vdd$sfx VPWR vdd$sfx COUT cout$sfx SUM sum$sfx]
    set nets {}
    foreach p $ports {
        if {![dict exists $map $p]} {error "$cell: port $p has no net in the bench"}
        lappend nets [dict get $map $p]
    }
    if {[llength $nets] != 9} {error "$cell: [llength $nets] ports, want 9"}
    return "$name $nets $cell"
}

proc ng_start {dir} {
    global ng
    set ng(h) [ngpipe::start $dir]
}
# everything printed up to the end marker, the time of each step in the log
proc ng_do {lines} {
    global ng MAX_LINES
    set text [ngpipe::run $ng(h) $lines $MAX_LINES]
    ngpipe::note $ng(h) "step [ngpipe::count $ng(h)]: [clock milliseconds] ms"
    return $text
}
proc ng_stop {} {
    global ng
    ngpipe::stop $ng(h)
}

# figures of one point, each point simulated once
proc sim {params} {
    global cache plan nodes mods names mlines TRAN nsim
    set key [join [lmap {p v} $params {format %s=%s $p $v}] " "]
    if {[dict exists $cache $key]} {return [dict get $cache $key]}
    set cmds {}
    dict for {p v} $params {lappend cmds "alterparam $p=$v"}
    lappend cmds "destroy all" reset $TRAN
    set ans [ng_do [concat $cmds $mlines]]
    incr nsim
    lassign [measure::parse $ans $names] values failed   ;# garbled, missing: error (study fails)
    if {[catch {measure::figures $plan $nodes $mods $values $failed} r]} {
        if {![string match "does not work*" $r]} {error $r}
        set r [dict create status "fails: [string range $r 15 end]" works 0]
    } else {
        dict set r works [expr {[dict get $r errors] == 0}]
        dict set r status [expr {[dict get $r errors] == 0 ? "ok" : "fails: [dict get $r errors] output errors"}]
    }
    dict set r key $key
    dict set cache $key $r
    return $r
}

proc fmt_ps {s} {format %.1f [expr {$s * 1e12}]}
proc fmt_fj {j} {format %.2f [expr {$j * 1e15}]}
proc fmt_uw {w} {format %.3f [expr {$w * 1e6}]}

# one results.csv line
proc csv_row {stage point params r eligible} {
    global adder mods
    set metrics {}
    foreach m [dict keys $mods] {
        if {[dict exists $r ${m}_metric]} {
            set v [dict get $r ${m}_metric]
            lappend metrics [expr {[dict get $mods $m kind] eq "xor" ? "$m=[fmt_ps $v]ps" : "$m=[format %.4f $v]"}]
        }
    }
    set f {}
    foreach {k fn} {delay fmt_ps power fmt_uw pdp fmt_fj errors {} xx_worst fmt_ps xx_margin fmt_ps} {
        lappend f [expr {![dict exists $r $k] ? "" : ($fn eq "" ? [dict get $r $k] : [$fn [dict get $r $k]])}]
    }
    set ps [join [lmap {p v} $params {format %s=%s $p $v}] " "]
    return [join [concat [list $adder $stage $point $ps $eligible [dict get $r status]] $f [list [join $metrics " "]]] ,]
}

if {[lindex $argv 0] eq "-cells"} {
    foreach a [lrange $argv 1 end] {
        if {[catch {modules::entry $a} e]} {die $e}
        puts [dict get $e cell]
    }
    exit 0
}

# answers of one study's report, each part required
proc answers_of {text adder} {
    set out ""
    foreach {what re} {
        "step 1" {### Step 1 summary\n\n(\|[^\n]*\n)+}
        "step 2" {(Pick m1 [^\n]*the iteration stops here\.)}
        "step 3" {(Worst: [^\n]*)}
        "step 4" {## Step 4[^\n]*\n\n(\|[^\n]*\n)+}
        "step 5" {## Step 5[^\n]*\n\n[^\n]*\n\n(\|[^\n]*\n)+}
    } {
        if {![regexp $re $text block]} { error "answers_of: $adder: no $what part in its report" }
        append out "[dict get {
            "step 1" "Ratios inside each module (step 1):"
            "step 2" "Least-PDP module scaling (step 2):"
            "step 3" "XOR/XNOR transition criterion (step 3):"
            "step 4" "Beside the paper's ratios (step 4):"
            "step 5" "At the final sizes, beside the kit's fa_1 (step 5):"} $what]\n\n" \
            [string trimright [regsub {^#+ [^\n]*\n\n} $block {}] \n] "\n\n"
    }
    set least [regexp -all -inline -line {^Least PDP of the whole matrix[^\n]*$} $text]
    if {[llength $least]} { append out [join $least "\n"] "\n" }
    return $out
}

# sizes of the cells outside the studies, at module1's W and L in MODULE1_FROM's part
proc base_part {part} {
    set SIZES {}
    source $part
    set entry [modules::entry $modules::MODULE1_FROM]
    set from [dict get $entry cell]
    set wl [dict create]
    dict for {dev mt} [dict get $entry devices] {
        lassign $mt m t
        if {$m ne "m1"} continue
        if {![dict exists $SIZES $from $dev]} {error "$part: no $from $dev"}
        set got [dict get $SIZES $from $dev]
        if {[dict exists $wl $t] && [dict get $wl $t] ne $got} {
            error "$part: module1's $t devices differ ($dev {$got}, not {[dict get $wl $t]})"
        }
        dict set wl $t $got
    }
    set s "# not studied yet: these take module1's W and L of the $modules::MODULE1_FROM study\n"
    dict for {cell devs} [modules::base] {
        foreach {dev t} $devs {append s "dict set SIZES $cell $dev {[dict get $wl $t]}\n"}
    }
    return $s
}

# -merge: the three files from the studies' parts
if {[lindex $argv 0] eq "-merge"} {
    set adders [lrange $argv 1 end]
    if {[llength $adders] == 0} {die "usage: tclsh sizing/size.tcl -merge ADDER ..."}
    set out [file join $root build sizing]
    set made "made by: tclsh sizing/size.tcl -merge [join $adders { }] (commit [commit_id]), from build/sizing/ADDER/"
    set rep "<!-- $made -->\n# Sizing study (architecture section 8)\n\nStudies: [join $adders {, }].\
Each part below names the command that made it.\n"
    set siz "# build/sizing/sizes.tcl $made\n# dict SIZES: cell -> device -> {W L} (um)\nset SIZES {}\n"
    set csv "# build/sizing/results.csv $made\n"
    set head {}
    # answers first
    append rep "\n## Answers (copied from each study's part below)\n"
    foreach a $adders {
        if {[catch {modules::ready $a} e]} {die $e}
        if {[catch {answers_of [readf [file join $out $a report.md]] $a} ans]} {die $ans}
        append rep "\n### [dict get [modules::entry $a] cell]\n\n" $ans
    }
    foreach a $adders {
        set rr [readf [file join $out $a report.md]]
        append rep "\n" [regsub -all -line {^(#+) } [regsub {^<!--[^\n]*-->\n} $rr {}] {#\1 }]
        append siz [readf [file join $out $a sizes.tcl]]
        set lines [split [string trimright [readf [file join $out $a results.csv]] \n] \n]
        if {[llength $lines] < 3 || ![string match "# *" [lindex $lines 0]]} {die "$a: results.csv garbled"}
        if {$head eq ""} {set head [lindex $lines 1]; append csv $head \n
        } elseif {[lindex $lines 1] ne $head} {die "$a: results.csv header differs"}
        append csv [join [lrange $lines 2 end] \n] \n
    }
    if {$modules::MODULE1_FROM in $adders} {
        if {[catch {base_part [file join $out $modules::MODULE1_FROM sizes.tcl]} b]} {die $b}
        append siz $b
    } else {
        puts "size.tcl: no $modules::MODULE1_FROM part, so the cells outside the studies are left out"
    }
    # step 5, where its parts exist, and the kit's cells extracted
    source [file join $here step5.tcl]
    set parts [dict create]
    set s5 {}
    foreach c [dict keys $step5::CELLS] {
        set dir [file join $out step5 $c]
        set have [lmap f {sizes.tcl report.md} {file exists [file join $dir $f]}]
        if {$have eq "0 0"} continue
        if {$have ne "1 1"} {die "step 5 of $c: $dir holds only one of sizes.tcl and report.md"}
        dict set parts $c [readf [file join $dir sizes.tcl]]
        lappend s5 $c [readf [file join $dir report.md]]
    }
    if {[dict size $parts]} {
        if {[catch {step5::fold_sizes $siz $parts} siz]} {die $siz}
        set ans "\n## Answers of step 5 (copied from each cell's part below)\n"
        set body "\n## Sizing step 5: lengths, leakage and lowest supply\n"
        foreach {c r} $s5 {
            if {[catch {step5::answers_of $r $c} a]} {die $a}
            append ans "\n### $c\n\n" $a
            append body "\n" [regsub -all -line {^(#+) } [regsub {^<!--[^\n]*-->\n} $r {}] {##\1 }]
        }
        set kit [file join $out step5 kit report.md]
        if {[file exists $kit]} {
            set k [regsub {^<!--[^\n]*-->\n} [readf $kit] {}]
            if {![regexp {\n(\| kit cell \|[^\n]*\n(\|[^\n]*\n)+)} $k -> table]} {die "$kit: no table"}
            append ans "\n### The kit's cells extracted\n\n$table"
            append body "\n" [regsub -all -line {^(#+) } $k {#\1 }]
        }
        set vals [file join $root build signoff sulk spec values.csv]
        if {[file exists $vals]} {
            if {[catch {step5::pdp_section [readf $vals] $csv $s5} sec]} {die "$vals: $sec"}
            append ans $sec
        }
        set at [string first "\n## Sizing study: " $rep]
        if {$at < 0} {set at [string length $rep]}
        set rep "[string range $rep 0 [expr {$at - 1}]]$ans[string range $rep $at end]$body"
    }
    writef [file join $out report.md] $rep
    writef [file join $out sizes.tcl] $siz
    writef [file join $out results.csv] $csv
    puts "size.tcl: wrote $out/report.md, sizes.tcl, results.csv"
    exit 0
}

set usage "usage: tclsh sizing/size.tcl ADDER ?-netlist FILE? ?-quick|-accuracy? | -merge ADDER ... | -cells ADDER ... | -step5 CELL | -step5-kit"
# -accuracy: the base widths under the study's transient settings and under tmax 10 ps
# -quick: a smoke run of the driver (r = 0.9 .. 1.5, scales 1.0 1.2), never a study
set cmdline "tclsh sizing/size.tcl [join $argv { }]"
set accuracy [expr {[lindex $argv end] eq "-accuracy"}]
if {$accuracy} {set argv [lrange $argv 0 end-1]}
set quick [expr {[lindex $argv end] eq "-quick"}]
if {$quick} {
    set search::WIDE {9 15}
    set search::SCALES {10 12}
    set argv [lrange $argv 0 end-1]
}
if {[llength $argv] ni {1 3}} {die $usage}
set adder [lindex $argv 0]
if {[catch {modules::ready $adder} entry]} {die $entry}
set cell [dict get $entry cell]
set netlist [file join $root build cdl $cell.cdl]
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-netlist"} {die $usage}
    set netlist [file normalize [lindex $argv 2]]
}
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/sky130A]} {
    die "PDK_ROOT must name the folder holding sky130A"
}
if {[auto_execok ngspice] eq ""} {die "ngspice not found"}
set options [file join $root tech spice_options.spice]
if {[catch {ngpipe::floor $options} gmin_want]} {die $gmin_want}
set fa_net [file join $root build extracted $FA_KIT.spice]
set fa_text [readf $fa_net]
set run [file join $root build [expr {$quick || $accuracy ? "sizing_dev" : "sizing"}] $adder[expr {$accuracy ? "_accuracy" : ""}]]
file delete -force $run
file mkdir $run
set commit [commit_id]
set t0 [clock milliseconds]

# the deck
if {[catch {parametrise [readf $netlist] $entry} pr]} {die "$netlist: $pr"}
lassign $pr celltext drawn
writef $run/cell.spice $celltext
set mods [dict create]
dict for {m spec} [dict get $entry modules] {
    dict set mods $m [dict create kind [dict get $spec kind] nodes [dict get $spec nodes]]
}
set nodes [dict get $entry nodes]
set plan [measure::plan $nodes]
set names [lmap m $plan {lindex $m 0}]
set mlines [measure::meas_lines $plan $nodes]
set allmods [dict keys [dict get $entry modules]]
set studied [lmap m $allmods {expr {[dict get $entry modules $m studied] ? $m : [continue]}}]
set base [dict create]
foreach m $allmods {dict set base wn_$m $FLOOR_N; dict set base wp_$m $FLOOR_P}

set lib ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
# inputs take dc {va} for operating points and the walk's PWL for the transient
proc bench {title inst includes params {extra ""} {option ""}} {
    global lib options ACCURACY
    set s "* $title (written by sizing/size.tcl)\n$lib\n.include $options\n$ACCURACY\n"
    if {$option ne ""} {append s "$option\n"}
    append s ".temp 25\n.param [join [lmap {p v} [dict merge $params {va 0 vb 0 vc 0}] {format %s=%s $p $v}] { }]\n"
    foreach i $includes {append s ".include $i\n"}
    append s "vvdd vdd 0 $measure::VDD\n"
    append s "VA a 0 dc {va} [measure::pwl 2]\nVB b 0 dc {vb} [measure::pwl 1]\nVC cin 0 dc {vc} [measure::pwl 0]\n"
    append s "$inst\nCsum sum 0 100f\nCcout cout 0 100f\n"
    if {$extra ne ""} {append s "$extra\n"}
    append s ".end\n"
    return $s
}
if {[catch {instance $celltext $cell X1} inst]} {die $inst}
writef $run/deck.cir [bench "sizing study: $cell" $inst $run/cell.spice $base]
writef $run/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# -accuracy: one session, the base widths three ways
if {$accuracy} {
    set keep $ACCURACY; set ACCURACY "* (no accuracy options)"
    writef $run/plain.cir [bench "sizing study: $cell, without the accuracy options" $inst $run/cell.spice $base]
    set ACCURACY $keep
    set cache [dict create]; set nsim 0
    ng_start $run
    set rows {}
    if {[catch {
        foreach {deck tran what} [list deck.cir $TRAN "study: `$TRAN`, `$ACCURACY`" \
                deck.cir "tran 10p 575n" "`tran 10p 575n` (tmax 10 ps), `$ACCURACY`" \
                plain.cir "tran 10p 575n" "`tran 10p 575n` (tmax 10 ps), ngspice's default tolerances"] {
            ng_do [list "source $deck"]
            set t1 [clock milliseconds]
            set TRAN $tran; set cache [dict create]
            set r [sim $base]
            set sec [expr {([clock milliseconds] - $t1) / 1000.0}]
            set rows [concat $rows [list [list $what $sec $r]]]
        }
        set TRAN $measure::TRAN
    } err]} {ng_stop; die "$err (see $run/session.log)"}
    ng_stop
    set t "<!-- made by: $cmdline (commit $commit) -->\n"
    append t "| transient | s (step) | worst delay (ps) | power (uW) | PDP (fJ) | [join [lmap m $allmods {format "%s" $m}] { | }] | xo/xn 10-90 (ps) |\n"
    append t "|---|---|---|---|---|[string repeat ---| [llength $allmods]]---|\n"
    foreach row $rows {
        lassign $row what sec r
        set ms [lmap m $allmods {expr {[dict get $mods $m kind] eq "xor" ? "[fmt_ps [dict get $r ${m}_metric]] ps" : [format %.4f [dict get $r ${m}_metric]]}}]
        append t "| $what | $sec | [fmt_ps [dict get $r delay]] | [fmt_uw [dict get $r power]] | [fmt_fj [dict get $r pdp]] | [join $ms { | }] | [fmt_ps [dict get $r xx_worst]] |\n"
    }
    writef $run/accuracy.md $t
    puts -nonewline $t
    exit 0
}

# the session
set cache [dict create]; set nsim 0
set csv {}
ng_start $run
if {[catch {
    ng_do [list "source deck.cir"]
    set r0 [sim $base]
    set opts [ng_do [list option]]
    set checks [list gmin $gmin_want]
    foreach kv [lrange $ACCURACY 1 end] {lappend checks {*}[split $kv =]}
    foreach {name want} $checks {
        if {![regexp -line "^\\s*$name\\s*(?:\\(\[^)\]*\\))?\\s*=\\s*(\\S+)" $opts -> got]} {error "no $name in ngspice's option listing"}
        if {$got != $want} {error "ngspice ran at $name $got, want $want"}
    }

    # step 1: each module alone
    set step1 [dict create]
    foreach m $studied {
        set kind [dict get $mods $m kind]
        set rows {}
        foreach k [search::ratios {*}$search::WIDE] {
            lassign [search::draw $k] wn wp note
            set p [dict replace $base wn_$m $wn wp_$m $wp]
            set r [sim $p]
            set el [search::eligible $wn $wp]
            lappend csv [csv_row step1_$m r=[format %.1f [expr {$k/10.0}]] $p $r $el]
            set fig [expr {[dict get $r works] ? [dict get $r ${m}_metric] : 1e99}]
            lappend rows [list $k $wn $wp $note $r $el $fig]
        }
        set narrow [lmap row $rows {expr {[lindex $row 0] >= 10 && [lindex $row 0] <= 15 ? $row : [continue]}}]
        set opt [search::best [lmap row $narrow {list [lindex $row 0] [lindex $row 6] [dict get [lindex $row 4] works]}]]
        set pick [search::best [lmap row $narrow {list [lindex $row 0] [lindex $row 6] [expr {[lindex $row 5] && [dict get [lindex $row 4] works]}]}]]
        set wide [search::best [lmap row $rows {list [lindex $row 0] [lindex $row 6] [dict get [lindex $row 4] works]}]]
        dict set step1 $m [dict create rows $rows opt $opt pick $pick wide $wide edge [search::edge $opt]]
    }

    # step 2: module1 against the others, least PDP
    set at [dict create]
    foreach m $studied {
        lassign [search::draw [dict get $step1 $m pick]] wn wp
        dict set at $m [list $wn $wp]
    }
    proc point {scales} {
        global base at
        set p $base
        dict for {m s} $scales {
            lassign [dict get $at $m] wn wp
            dict set p wn_$m [search::scale $wn $s]
            dict set p wp_$m [search::scale $wp $s]
        }
        return $p
    }
    proc point_eligible {p} {
        foreach {n v} $p {
            global FLOOR_N FLOOR_P
            if {[string match wn_* $n] && ![search::eligible $v $FLOOR_P]} {return 0}
            if {[string match wp_* $n] && ![search::eligible $FLOOR_N $v]} {return 0}
        }
        return 1
    }
    set scales [dict create]
    foreach m $studied {dict set scales $m 10}
    set cur [sim [point $scales]]
    if {![dict get $cur works]} {error "the step-1 picks together do not work: [dict get $cur status]"}
    lappend csv [csv_row step2_start all_1.0 [point $scales] $cur 1]
    set start_pdp [dict get $cur pdp]
    set against [dict get $entry against]
    set matrices {}
    for {set i 0} {$i < $MAX_MATRICES} {incr i} {
        set mx [lindex $against [expr {$i % [llength $against]}]]
        set cells {}; set grid [dict create]
        foreach s1 $search::SCALES {
            foreach sx $search::SCALES {
                set sc [dict replace $scales m1 $s1 $mx $sx]
                set p [point $sc]
                set r [sim $p]
                set el [point_eligible $p]
                lappend csv [csv_row step2_m1x${mx}_[expr {$i+1}] m1=[format %.1f [expr {$s1/10.0}]]/$mx=[format %.1f [expr {$sx/10.0}]] $p $r $el]
                dict set grid $s1,$sx [list $r $el]
                lappend cells [list $s1,$sx [expr {[dict get $r works] ? [dict get $r pdp] : 1e99}] [expr {$el && [dict get $r works]}]]
            }
        }
        set best [search::best $cells]
        set free [search::best [lmap c $cells {lassign $c key fig ok; list $key $fig [expr {$fig < 1e90}]}]]
        lassign [split $best ,] b1 bx
        set bpdp [dict get [lindex [dict get $grid $best] 0] pdp]
        set lowered [expr {$bpdp < [dict get $cur pdp]}]
        lappend matrices [dict create mx $mx grid $grid best $best free $free before [dict get $cur pdp] after $bpdp lowered $lowered scales $scales]
        if {$lowered} {
            set scales [dict replace $scales m1 $b1 $mx $bx]
            set cur [lindex [dict get $grid $best] 0]
        }
        if {$i >= [llength $against] - 1 && !$lowered} break
    }
    set capped [expr {$i == $MAX_MATRICES}]
    set final_p [point $scales]
    set final [sim $final_p]
    lappend csv [csv_row final final $final_p $final [point_eligible $final_p]]
    if {[dict get $final errors] != 0 || ![dict get $final works]} {
        error "final sizes: [dict get $final status]"
    }

    # the final sizes and the kit's fa_1 on the same bench (second deck, abstol 1e-16):
    # one transient (both cells, each its own supply and loads), then leakage: a DC operating
    # point in each of the 8 input states (the sources' dc values; the transient uses the PWL)
    if {[catch {instance $fa_text $FA_KIT X2 2} fa_inst]} {error $fa_inst}
    set fs [bench "final sizes of $cell and $FA_KIT, the same bench" $inst \
        [list $run/cell.spice $fa_net] [dict merge $final_p {va 0 vb 0 vc 0}] \
        "$fa_inst\nvvdd2 vdd2 0 $measure::VDD\nCsum2 sum2 0 100f\nCcout2 cout2 0 100f" \
        ".option abstol=1e-16"]
    writef $run/final.cir $fs
    ng_do [list "source final.cir"]
    set fa_nodes [dict create sum2 [list sum2 [lindex [dict get $nodes sum] 1] out] cout2 [list cout2 [lindex [dict get $nodes cout] 1] out]]
    set both [dict merge $nodes $fa_nodes]
    set fa_plan [measure::plan $both]
    set fa_names [lmap m $fa_plan {lindex $m 0}]
    set ans [ng_do [concat [list $TRAN] [measure::meas_lines $fa_plan $both] \
        [list "meas tran iavg2 avg i(vvdd2) from=[format %.6g $measure::T_VEC] to=[format %.6g [expr {57*$measure::T_VEC}]]"]]]
    lassign [measure::parse $ans [concat $fa_names iavg2]] v f
    set opts [ng_do [list option]]
    if {![regexp -line {^\s*abstol\s*(?:\([^)]*\))?\s*=\s*(\S+)} $opts -> got] || $got != 1e-16} {
        error "final deck: abstol is not 1e-16"
    }
    # the adder again (this deck, abstol 1e-16), and the kit's cell
    set again [measure::figures [measure::plan $nodes] $nodes $mods $v $f]
    dict set v iavg [dict get $v iavg2]
    set fa [measure::figures [measure::plan $fa_nodes] $fa_nodes {} $v $f]
    set leak [dict create]
    for {set n 0} {$n < 8} {incr n} {
        lassign [measure::bits $n] a b c
        set ans [ng_do [list "alterparam va=[expr {$a*$measure::VDD}]" "alterparam vb=[expr {$b*$measure::VDD}]" \
            "alterparam vc=[expr {$c*$measure::VDD}]" reset op "let lk1_$n = -i(vvdd)" "let lk2_$n = -i(vvdd2)" \
            "let o1_$n = v(sum)" "let o2_$n = v(cout)" "let o3_$n = v(sum2)" "let o4_$n = v(cout2)" \
            "print lk1_$n" "print lk2_$n" "print o1_$n" "print o2_$n" "print o3_$n" "print o4_$n"]]
        lassign [measure::parse $ans [list lk1_$n lk2_$n o1_$n o2_$n o3_$n o4_$n]] v f
        if {[llength $f]} {error "leakage: state $n failed"}
        foreach o {sum cout sum cout} i {1 2 3 4} {
            set e [measure::expect [lindex [dict get $nodes $o] 1] $n]
            if {abs([dict get $v o${i}_$n] - $e*$measure::VDD) > 0.1*$measure::VDD} {
                error "leakage: state $n: output o$i ($o) = [dict get $v o${i}_$n] V, wrong"
            }
        }
        dict set leak $n [list [dict get $v lk1_$n] [dict get $v lk2_$n]]
    }
} err]} {
    set info $::errorInfo
    ng_stop
    die "$adder: $err (see $run/session.log)\n$info"
}
ng_stop
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]


set R {}
proc line {s} {global R; append R $s \n}
set made "made by: $cmdline (commit $commit)"
line "<!-- $made -->"
line "# Sizing study: $cell ($adder)"
line ""
line "Every table below: \`$cmdline\`, commit $commit; one ngspice -p process, $nsim transient runs,\
$secs s. Bench: the schematic netlist [file tail $netlist] (W as parameters), tt, 25 C, VDD 1.80 V,\
100 fF on SUM and COUT, the walk of sizing/measure.tcl (all 56 transitions, 10 ns a vector, 100 ps\
ramps), \`$TRAN\`, \`$ACCURACY\`, gmin $gmin_want (tech/spice_options.spice, checked in ngspice's\
option listing). Delays: input 50 % to node 50 %. PDP = worst SUM/COUT delay x mean supply power\
(supply VPWR and VPB; input charge excluded). W in um; pfet W <= [search::um $search::WP_MAX] and nfet W <= [search::um $search::WN_MAX] to be pickable."
line ""
line "## Step 1: each module alone (the others at nfet $FLOOR_N, pfet $FLOOR_P)"
line ""
line "Figure: xor module: worst |t(xo) - t(xn)| at 0.9 V over the edges where they toggle (ps);\
static and tg modules: |rise - fall| / (rise + fall) of the worst rise and fall delays of the\
module's output node(s). Each W drawn: nfet $FLOOR_N, pfet r x $FLOOR_N; below r = 1.0 the pfet stays at\
$FLOOR_P and the nfet is $FLOOR_P / r (0.01 um grid)."
foreach m $studied {
    set kind [dict get $mods $m kind]
    set d [dict get $step1 $m]
    line ""
    line "### $m ($kind: [join [dict get $mods $m nodes] {, }]; [llength [lmap {dv mt} [dict get $entry devices] {expr {[lindex $mt 0] eq $m ? 1 : [continue]}}]] devices)"
    line ""
    if {$kind eq "xor"} {
        line "| r | nfet W | pfet W | skew xo/xn (ps) | PDP (fJ) | pickable | status |"
        line "|---|---|---|---|---|---|---|"
    } else {
        line "| r | nfet W | pfet W | worst rise (ps) | worst fall (ps) | imbalance | PDP (fJ) | pickable | status |"
        line "|---|---|---|---|---|---|---|---|---|"
    }
    foreach row [dict get $d rows] {
        lassign $row k wn wp note r el fig
        set rr [format %.1f [expr {$k/10.0}]]
        set mark {}
        if {$k == [dict get $d pick]} {lappend mark "**pick**"}
        if {$k == [dict get $d opt] && $k != [dict get $d pick]} {lappend mark "optimum of 1.0..1.5"}
        if {$k == [dict get $d wide]} {lappend mark "balance point 0.5..4.0"}
        set st [join [concat [list [dict get $r status]] $mark] "; "]
        set pdp [expr {[dict exists $r pdp] ? [fmt_fj [dict get $r pdp]] : "-"}]
        set yn [expr {$el ? "yes" : "no"}]
        if {![dict get $r works]} {
            line "| $rr | $wn | $wp | - | [expr {$kind eq "xor" ? "" : "- | - | "}]$pdp | $yn | $st |"
        } elseif {$kind eq "xor"} {
            line "| $rr | $wn | $wp | [fmt_ps $fig] | $pdp | $yn | $st |"
        } else {
            line "| $rr | $wn | $wp | [fmt_ps [dict get $r ${m}_rise]] | [fmt_ps [dict get $r ${m}_fall]] | [format %.4f $fig] | $pdp | $yn | $st |"
        }
    }
    set fo [format %.1f [expr {[dict get $d opt]/10.0}]]
    line ""
    line "$m: optimum of 1.0 .. 1.5: r = $fo ([dict get $d edge]); pick (pickable, works):\
r = [format %.1f [expr {[dict get $d pick]/10.0}]] (W [join [search::draw [dict get $d pick]] { / }]);\
balance point of 0.5 .. 4.0: r = [format %.1f [expr {[dict get $d wide]/10.0}]]."
}
line ""
line "### Step 1 summary"
line ""
line "| module | kind | optimum of 1.0 .. 1.5 | edge/inside | pick (pickable) | figure at the pick | balance point of 0.5 .. 4.0 | figure there |"
line "|---|---|---|---|---|---|---|---|"
foreach m $studied {
    set d [dict get $step1 $m]
    set figat [dict create]
    foreach row [dict get $d rows] {dict set figat [lindex $row 0] [lindex $row 6]}
    set f [expr {[dict get $mods $m kind] eq "xor" ? "fmt_ps" : "format %.4f"}]
    set u [expr {[dict get $mods $m kind] eq "xor" ? " ps" : ""}]
    line "| $m | [dict get $mods $m kind] | [format %.1f [expr {[dict get $d opt]/10.0}]] | [dict get $d edge] |\
[format %.1f [expr {[dict get $d pick]/10.0}]] | [{*}$f [dict get $figat [dict get $d pick]]]$u |\
[format %.1f [expr {[dict get $d wide]/10.0}]] | [{*}$f [dict get $figat [dict get $d wide]]]$u |"
}
line ""
line "## Step 2: module1 against [join $against {, then }], least PDP"
line ""
line "Start: every studied module at its step-1 pick ([join [lmap m $studied {format "%s nfet %s pfet %s" $m {*}[dict get $at $m]}] {; }];\
[join [lmap m $allmods {expr {$m in $studied ? [continue] : $m}}] {, }] at $FLOOR_N / $FLOOR_P): PDP [fmt_fj $start_pdp] fJ.\
Scales multiply a module's step-1 widths (0.01 um grid). Cells: PDP in fJ; * = not pickable (a W past\
the layout's limits), x = does not work; **bold** = the matrix's pick (least PDP among pickable cells)."
set mi 0
foreach mat $matrices {
    incr mi
    set mx [dict get $mat mx]
    set others [join [lmap {m s} [dict get $mat scales] {expr {$m in [list m1 $mx] ? [continue] : "$m x[format %.1f [expr {$s/10.0}]]"}}] {, }]
    line ""
    line "### Matrix $mi: m1 (rows) x $mx (columns); $others"
    line ""
    line "| m1 \\ $mx | [join [lmap s $search::SCALES {format %.1f [expr {$s/10.0}]}] { | }] |"
    line "|---|[string repeat ---| [llength $search::SCALES]]"
    foreach s1 $search::SCALES {
        set cells {}
        foreach sx $search::SCALES {
            lassign [dict get $mat grid $s1,$sx] r el
            if {![dict get $r works]} {set c x} else {
                set c [fmt_fj [dict get $r pdp]]
                if {!$el} {append c *}
                if {"$s1,$sx" eq [dict get $mat best]} {set c "**$c**"}
            }
            lappend cells $c
        }
        line "| [format %.1f [expr {$s1/10.0}]] | [join $cells { | }] |"
    }
    lassign [split [dict get $mat best] ,] b1 bx
    lassign [split [dict get $mat free] ,] f1 fx
    line ""
    line "Least PDP of the whole matrix, the layout's limits aside: m1 x[format %.1f [expr {$f1/10.0}]],\
$mx x[format %.1f [expr {$fx/10.0}]], [fmt_fj [dict get [lindex [dict get $mat grid [dict get $mat free]] 0] pdp]] fJ."
    line "Pick m1 x[format %.1f [expr {$b1/10.0}]], $mx x[format %.1f [expr {$bx/10.0}]]: PDP [fmt_fj [dict get $mat after]] fJ\
against [fmt_fj [dict get $mat before]] fJ before: [expr {[dict get $mat lowered] ? "lowered" : "not lowered"}][expr {$mi == [llength $matrices] && !$capped ? "; the iteration stops here" : ""}]."
}
if {$capped} {line ""; line "The iteration stopped at its limit of $MAX_MATRICES matrices while still lowering the PDP."}

line ""
line "## Final sizes"
line ""
line "| module | kind | nfet W | pfet W | Wp/Wn | pickable |"
line "|---|---|---|---|---|---|"
foreach m $allmods {
    set wn [dict get $final_p wn_$m]; set wp [dict get $final_p wp_$m]
    line "| $m | [dict get $mods $m kind] | $wn | $wp | [format %.2f [expr {$wp/$wn}]] | [expr {[search::eligible $wn $wp] ? "yes" : "no"}] |"
}
line ""
line "## Step 3: XOR/XNOR transition criterion at the final sizes"
line ""
line "Reading: each 10-90 % transition of xo and xn is at most 10 % longer than the 10-90 % time of\
the A/B ramp that caused it (80 ps of the 100 ps linear ramp): limit 88 ps, on every edge where A or\
B moves."
line ""
if {[dict exists $final xx_worst]} {
    set mg [dict get $final xx_margin]
    line "Worst: [fmt_ps [dict get $final xx_worst]] ps ([dict get $final xx_at]); margin 88 ps - worst =\
[fmt_ps $mg] ps: [expr {$mg >= 0 ? "met" : "NOT met"}]."
} else {
    line "No xo/xn transition was measured."
}
line ""
line "## Step 4: the paper's ratios beside the study's (never used as targets)"
line ""
line "| module | paper Wp:Wn | paper Wp/Wn | step-1 pick | final Wp/Wn |"
line "|---|---|---|---|---|"
foreach m $studied {
    set pp [expr {[dict exists $entry paper $m] ? [dict get $entry paper $m] : "-"}]
    set pv [expr {$pp eq "-" ? "-" : [format %.2f [expr {double([lindex [split $pp :] 0]) / [lindex [split $pp :] 1]}]]}]
    line "| $m | $pp | $pv | [format %.1f [expr {[dict get $step1 $m pick]/10.0}]] |\
[format %.2f [expr {[dict get $final_p wp_$m] / [dict get $final_p wn_$m]}]] |"
}
line ""
line "## Step 5: the final sizes beside the kit's $FA_KIT"
line ""
line "$FA_KIT: build/extracted/$FA_KIT.spice (\`signoff extract signoff/sulk.toml $FA_KIT\`, extracted,\
with wiring capacitance); $cell: the schematic netlist (no wiring capacitance). Same bench, same session.\
Leakage: DC operating point in each of the 8 input states, abstol 1e-16, current of the supply feeding\
VPWR and VPB, mean of the 8 (in pA, as the leakage benches print it; the kit's fa_1 mean here is the\
architecture's 4.85 pA anchor, section 6)."
line ""
set lk1 0; set lk2 0
foreach n [dict keys $leak] {lassign [dict get $leak $n] x y; set lk1 [expr {$lk1 + $x/8.0}]; set lk2 [expr {$lk2 + $y/8.0}]}
line "| cell | output errors | worst delay (ps) | at | power (uW) | PDP (fJ) | mean leakage (pA) |"
line "|---|---|---|---|---|---|---|"
line "| $cell | [dict get $final errors] | [fmt_ps [dict get $final delay]] | [dict get $final at] | [fmt_uw [dict get $final power]] | [fmt_fj [dict get $final pdp]] | [format %.2f [expr {$lk1*1e12}]] |"
line "| $FA_KIT | [dict get $fa errors] | [fmt_ps [dict get $fa delay]] | [string map {SUM2 SUM COUT2 COUT} [dict get $fa at]] | [fmt_uw [dict get $fa power]] | [fmt_fj [dict get $fa pdp]] | [format %.2f [expr {$lk2*1e12}]] |"
line ""
line "The final sizes simulated again on this second deck (abstol 1e-16, the kit's cell beside):\
PDP [fmt_fj [dict get $again pdp]] fJ against [fmt_fj [dict get $final pdp]] fJ in the study\
([format %+.2f [expr {([dict get $again pdp] / [dict get $final pdp] - 1) * 100}]] %)."
line ""
line "| state (A B CIN) | [join [lmap n [dict keys $leak] {join [measure::bits $n] {}}] { | }] |"
line "|---|[string repeat ---| [dict size $leak]]"
line "| $cell (pA) | [join [lmap n [dict keys $leak] {format %.2f [expr {[lindex [dict get $leak $n] 0]*1e12}]}] { | }] |"
line "| $FA_KIT (pA) | [join [lmap n [dict keys $leak] {format %.2f [expr {[lindex [dict get $leak $n] 1]*1e12}]}] { | }] |"
writef $run/report.md $R

# sizes, with module1 copied to the cells that hold it
set S "# build/sizing/$adder/sizes.tcl $made\n"
append S "# W and L (um) of every device of $cell at the study's final sizes.\n"
dict for {dev mt} [dict get $entry devices] {
    lassign $mt m t
    append S "dict set SIZES $cell $dev {W [dict get $final_p w${t}_$m] L [lindex [dict get $drawn $dev] 1]}\n"
}
if {$modules::MODULE1_FROM eq $adder} {
    append S "# module1 (MP1-5, MN1-5) of [join $modules::MODULE1_CELLS {, }]: this study's module1\n"
    foreach c $modules::MODULE1_CELLS {
        dict for {dev mt} [dict get $entry devices] {
            lassign $mt m t
            if {$m ne "m1"} continue
            append S "dict set SIZES $c $dev {W [dict get $final_p w${t}_m1] L [lindex [dict get $drawn $dev] 1]}\n"
        }
    }
}
writef $run/sizes.tcl $S
writef $run/results.csv "# build/sizing/$adder/results.csv $made\nadder,stage,point,params,pickable,status,delay_ps,power_uw,pdp_fj,errors,xx_worst_ps,xx_margin_ps,metrics\n[join $csv \n]\n"
puts "size.tcl: $adder done in $secs s ($nsim runs): final PDP [fmt_fj [dict get $final pdp]] fJ, $FA_KIT [fmt_fj [dict get $fa pdp]] fJ; $run/report.md"
