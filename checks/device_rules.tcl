# device rules signoff does not check; a netlist the check cannot judge raises an error

source [file join [file dirname [file normalize [info script]]] .. sizing limits.tcl]

namespace eval ::device_rules {
    # comparisons allow this much, so a total exactly at the rule passes
    variable tol 1e-9
    variable lmin $::limits::L_MIN
    # model -> body net, kind, least finger and least total W (um)
    variable rules {}
    foreach {model body kind} {
        sky130_fd_pr__nfet_01v8     VNB nfet
        sky130_fd_pr__pfet_01v8_hvt VPB pfet
    } {
        set finger [dict get $::limits::RULE_FINGER [string index $kind 0]]
        dict set rules $model [dict create body $body kind $kind finger $finger \
            total [expr {$::limits::RULE_TOTAL_FINGERS * $finger}]]
    }
    unset model body kind finger
}

# {lineno text} of each card, comments dropped and continuations joined
proc ::device_rules::logical_lines {path} {
    if {![file isfile $path]} {
        error "device_rules: no such file: $path"
    }
    set f [open $path r]
    set data [read $f]
    close $f
    set out {}
    set n 0
    foreach raw [split $data \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} {
                error "device_rules: $path:$n: continuation line with nothing before it"
            }
            lassign [lindex $out end] ln text
            lset out end [list $ln "$text [string range $line 1 end]"]
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}

# tokens of a card; quotes and braces keep their spaces, and a `$` or `;` that begins a token
# starts a comment
proc ::device_rules::tokens {line} {
    set toks {}
    set cur ""
    set depth 0
    set quote ""
    foreach c [split $line ""] {
        if {$quote ne ""} {
            append cur $c
            if {$c eq $quote} { set quote "" }
            continue
        }
        if {$depth > 0} {
            append cur $c
            if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1 }
            continue
        }
        if {[string is space $c]} {
            if {$cur ne ""} { lappend toks $cur; set cur "" }
            continue
        }
        if {$cur eq "" && ($c eq "\$" || $c eq ";")} {
            break
        }
        append cur $c
        if {$c eq "'" || $c eq "\""} { set quote $c }
        if {$c eq "\{"} { incr depth }
    }
    if {$quote ne "" || $depth > 0} {
        error "unbalanced quote or brace"
    }
    if {$cur ne ""} { lappend toks $cur }
    # join `a = b`, `a= b`, `a =b`
    set out {}
    set i 0
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "=" || [string index $t 0] eq "="} {
            if {[llength $out] == 0} { error "'=' with no name before it" }
            set t "[lindex $out end]$t"
            set out [lrange $out 0 end-1]
        }
        while {[string index $t end] eq "=" && $i + 1 < $n} {
            incr i
            append t [lindex $toks $i]
        }
        lappend out $t
        incr i
    }
    return $out
}

# netlist as subckts, elements and scale (metres per unit, or "" without .option scale)
proc ::device_rules::parse {path} {
    set lines [logical_lines $path]
    if {[llength $lines] == 0} {
        error "device_rules: $path: empty netlist"
    }
    set subckts [dict create]
    set elements {}
    set scale ""
    set scope ""
    foreach entry $lines {
        lassign $entry ln text
        if {[catch {tokens $text} toks]} {
            error "device_rules: $path:$ln: cannot parse: $toks: $text"
        }
        set first [lindex $toks 0]
        if {[string index $first 0] eq "."} {
            set card [string tolower $first]
            switch -- $card {
                .subckt {
                    if {$scope ne ""} {
                        error "device_rules: $path:$ln: .subckt inside .subckt $scope"
                    }
                    set name [lindex $toks 1]
                    if {$name eq "" || [string first = $name] >= 0} {
                        error "device_rules: $path:$ln: .subckt with no name"
                    }
                    if {[dict exists $subckts $name]} {
                        error "device_rules: $path:$ln: .subckt $name defined twice"
                    }
                    set ports {}
                    foreach t [lrange $toks 2 end] {
                        if {[string first = $t] < 0} { lappend ports $t }
                    }
                    dict set subckts $name [dict create line $ln ports $ports ndev 0]
                    set scope $name
                }
                .ends {
                    if {$scope eq ""} {
                        error "device_rules: $path:$ln: .ends with no open .subckt"
                    }
                    set scope ""
                }
                .end {
                    break
                }
                .global {
                }
                .option - .options - .opt {
                    foreach t [lrange $toks 1 end] {
                        if {[regexp -nocase {^scale=(.*)$} $t -> v]} {
                            if {[catch {spice_number $v} s] || $s <= 0} {
                                error "device_rules: $path:$ln: cannot read scale: $t"
                            }
                            set scale $s
                        }
                    }
                }
                default {
                    error "device_rules: $path:$ln: unsupported card $first"
                }
            }
            continue
        }
        set letter [string toupper [string index $first 0]]
        if {![string is alpha -strict $letter]} {
            error "device_rules: $path:$ln: cannot parse: $text"
        }
        set pos {}
        set params [dict create]
        foreach t [lrange $toks 1 end] {
            set eq [string first = $t]
            if {$eq < 0} {
                if {[dict size $params] > 0} {
                    error "device_rules: $path:$ln: node or model after a parameter: $text"
                }
                lappend pos $t
                continue
            }
            set key [string tolower [string range $t 0 [expr {$eq - 1}]]]
            set val [string range $t [expr {$eq + 1}] end]
            if {![regexp {^[a-z_][a-z0-9_]*$} $key] || $val eq ""} {
                error "device_rules: $path:$ln: cannot parse parameter '$t': $text"
            }
            if {[dict exists $params $key]} {
                error "device_rules: $path:$ln: parameter $key given twice: $text"
            }
            dict set params $key $val
        }
        if {$letter in {X M} && [llength $pos] < 2} {
            error "device_rules: $path:$ln: instance with no nodes or no model: $text"
        }
        if {$letter in {X M}} {
            set model [lindex $pos end]
            set nets [lrange $pos 0 end-1]
        } else {
            set model ""
            set nets $pos
        }
        lappend elements [dict create scope $scope line $ln name $first letter $letter \
            nets $nets model $model params $params]
        if {$scope ne ""} {
            dict set subckts $scope ndev [expr {[dict get $subckts $scope ndev] + 1}]
        }
    }
    if {$scope ne ""} {
        error "device_rules: $path: .subckt $scope has no .ends"
    }
    if {[llength $elements] == 0} {
        error "device_rules: $path: no devices"
    }
    dict for {name info} $subckts {
        if {[dict get $info ndev] == 0} {
            error "device_rules: $path: .subckt $name is empty"
        }
    }
    return [dict create subckts $subckts elements $elements scale $scale]
}

# spice number with an optional suffix
proc ::device_rules::spice_number {tok} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $tok -> mant suf]} {
        error "not a number: $tok"
    }
    set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} \
        [string tolower $suf]]
    return [expr {double($mant) * $mult}]
}

# a length in um from a CDL value: a plain number or a u suffix, nothing else
proc ::device_rules::cdl_um {tok} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(u)?$} \
            $tok -> mant suf]} {
        error "not a length in um: $tok"
    }
    return [plausible [expr {double($mant)}] $tok]
}

# A length in um from a flat netlist. Without its own `.option scale` the kit models' 1e-6
# applies, and Magic 8.3.629 writes `w=0.42 l=0.15` with no scale.
proc ::device_rules::spice_um {tok scale} {
    if {$scale eq ""} { set scale 1e-6 }
    return [plausible [expr {[spice_number $tok] * $scale * 1e6}] $tok]
}

proc ::device_rules::plausible {um tok} {
    if {$um < 1e-3 || $um > 1e3} {
        error "length $tok reads as $um um, outside 0.001 to 1000 um (a unit slip?)"
    }
    return $um
}

# nf or m: "2" and "2.0" are read, 0, 1.5 and words are errors
proc ::device_rules::count_param {params key} {
    if {![dict exists $params $key]} { return "" }
    set v [dict get $params $key]
    if {![string is double -strict $v] || $v < 1 || $v != floor($v)} {
        error "$key=$v is not a positive whole number"
    }
    return [expr {int($v)}]
}

# W, L (um), nf and m of a device
proc ::device_rules::sizes {el format scale} {
    set params [dict get $el params]
    set out [dict create]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "no [string toupper $key]"
        }
        set v [dict get $params $key]
        if {$format eq "cdl"} {
            dict set out $key [cdl_um $v]
        } else {
            dict set out $key [spice_um $v $scale]
        }
    }
    set nf [count_param $params nf]
    dict set out nf [expr {$nf eq "" ? 1 : $nf}]
    set m [count_param $params m]
    set mult [count_param $params mult]
    if {$m ne "" && $mult ne "" && $m != $mult} {
        error "m=$m and mult=$mult disagree"
    }
    if {$m eq ""} { set m $mult }
    dict set out m [expr {$m eq "" ? 1 : $m}]
    return $out
}

proc ::device_rules::fmt {x} {
    return [format %.6g $x]
}

# violations of the per-device rules, and the devices for the total-W rule
proc ::device_rules::walk {path format} {
    variable rules
    variable lmin
    variable tol
    set net [parse $path]
    set subckts [dict get $net subckts]
    set scale [dict get $net scale]
    if {$format eq "cdl"} {
        if {[dict size $subckts] == 0} {
            error "device_rules: $path: no .subckt"
        }
        if {$scale ne ""} {
            error "device_rules: $path: .option scale in a CDL netlist is not supported"
        }
    }
    set tail [file tail $path]
    set viol {}
    set devs {}
    foreach el [dict get $net elements] {
        set where "$tail:[dict get $el line]: [dict get $el scope] [dict get $el name]"
        set model [dict get $el model]
        # in an extracted netlist, a plain two-node capacitor with a value is a wiring parasitic
        # (Magic's Cw lines), not a device; a capacitor with a model or more nodes is judged
        if {$format ne "cdl" && [dict get $el letter] eq "C" && [dict get $el model] eq ""
                && [llength [dict get $el nets]] == 3
                && ![catch {spice_number [lindex [dict get $el nets] 2]} cv] && $cv > 0} {
            continue
        }
        if {[dict get $el letter] ni {X M}} {
            lappend viol "$where: element [dict get $el name] is not an allowed device\
                (only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt)"
            continue
        }
        if {![dict exists $rules $model]} {
            if {[dict get $el letter] eq "X" && [dict exists $subckts $model]} {
                if {$format ne "cdl"} {
                    error "device_rules: $where: instance of subcircuit $model in a netlist\
                        that should be flat"
                }
                continue
            }
            lappend viol "$where: model $model is not allowed\
                (only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt)"
            continue
        }
        set rule [dict get $rules $model]
        if {[llength [dict get $el nets]] != 4} {
            error "device_rules: $where: $model needs 4 nodes (d g s b), has\
                [llength [dict get $el nets]]"
        }
        if {[catch {sizes $el $format $scale} sz]} {
            error "device_rules: $where: $sz"
        }
        set kind [dict get $rule kind]
        set body [lindex [dict get $el nets] 3]
        if {$body ne [dict get $rule body]} {
            lappend viol "$where: $kind body on $body, not [dict get $rule body]"
        }
        set l [dict get $sz l]
        if {$l < $lmin - $tol} {
            lappend viol "$where: $kind L [fmt $l] um < $lmin um"
        }
        # the kit's symbols and BSIM4 take W as the total over nf fingers
        set finger [expr {[dict get $sz w] / [dict get $sz nf]}]
        if {$finger < [dict get $rule finger] - $tol} {
            lappend viol "$where: $kind finger W [fmt $finger] um (W/nf) <\
                [dict get $rule finger] um"
        }
        lappend devs [list $el $sz $rule $where]
    }
    return [list $viol $devs]
}

# schematic netlist: total W is W*m of an instance
proc check_devices {cdlfile} {
    lassign [::device_rules::walk $cdlfile cdl] viol devs
    foreach d $devs {
        lassign $d el sz rule where
        set total [expr {[dict get $sz w] * [dict get $sz m]}]
        if {$total < [dict get $rule total] - $::device_rules::tol} {
            lappend viol "$where: [dict get $rule kind] total W [::device_rules::fmt $total] um\
                (W*m) < [dict get $rule total] um"
        }
    }
    return $viol
}

# flat netlist: total W is the sum over parallel fingers (same scope, model, body, gate, L, and
# drain and source in either order)
proc check_devices_flat {spicefile} {
    lassign [::device_rules::walk $spicefile flat] viol devs
    set groups [dict create]
    foreach d $devs {
        lassign $d el sz rule where
        lassign [dict get $el nets] dn g sn b
        set key [list [dict get $el scope] [dict get $el model] $b $g \
            [lsort [list $dn $sn]] [::device_rules::fmt [dict get $sz l]]]
        dict lappend groups $key [list [dict get $el name] \
            [expr {[dict get $sz w] * [dict get $sz m]}] $rule]
    }
    set tail [file tail $spicefile]
    dict for {key members} $groups {
        lassign $key scope model b g ds l
        set total 0.0
        set names {}
        foreach mem $members {
            lassign $mem name w rule
            set total [expr {$total + $w}]
            lappend names $name
        }
        if {$total < [dict get $rule total] - $::device_rules::tol} {
            lappend viol "$tail: $scope [join $names ,]: [dict get $rule kind] gate $g between\
                [join $ds { and }]: total W [::device_rules::fmt $total] um <\
                [dict get $rule total] um"
        }
    }
    return $viol
}
