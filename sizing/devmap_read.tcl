namespace eval devmap {
    # ngspice counts a size within this many metres of a bin bound as inside the bin
    # (inpgmod.c, is_equal), so a size on a shared bound is held by two bins
    variable BIN_TOL 1e-9
    variable NUMBER {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc devmap::number {s} {
    variable NUMBER
    return [regexp $NUMBER $s]
}

proc devmap::prompt {line} {
    return [regexp {^ngspice [0-9]+ -> } $line]
}

# answer to print commands: name -> value, every asked name exactly once
proc devmap::parse_print {text names} {
    set want [dict create]
    foreach n $names {dict set want [string tolower $n] 1}
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [prompt $line]} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {error "unparsed line: $line"}
        set name [string tolower $name]
        if {![dict exists $want $name]} {error "unasked value '$name'"}
        if {[dict exists $values $name]} {error "'$name' answered twice"}
        if {![number $value]} {error "'$name' is not a number ('$value')"}
        dict set values $name $value
    }
    foreach n [dict keys $want] {
        if {![dict exists $values $n]} {error "no value for '$n'"}
    }
    return $values
}

# answer to op: one point at the asked temperature, nothing else said
proc devmap::parse_op {text temp} {
    set at {}
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [prompt $line]} continue
        if {[regexp {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} $line -> t]} {
            if {$at ne "" || ![number $t]} {error "garbled analysis line: $line"}
            set at $t
        } elseif {[regexp {^No\. of Data Rows : (\S+)$} $line -> rows]} {
        } elseif {[regexp {^Using \S.* as Direct Linear Solver$} $line]} {
        } elseif {[regexp {^Reference value : +(\S+)$} $line -> r] && [number $r]} {
        } else {
            error "unparsed line: $line"
        }
    }
    if {$at eq ""} {error "op: no analysis line"}
    if {abs($at - $temp) > 1e-6} {error "op ran at $at C, not $temp C"}
    if {$rows ne "1"} {error "op: '$rows' data rows, want 1"}
    return $at
}

# answer to `show DEVICE : KEY ...`: the bin ngspice took and the asked values
proc devmap::parse_show {text inst keys} {
    set got [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [prompt $line]} continue
        if {[regexp {^BSIM4\S*: } $line] || [regexp {^device \S+$} $line]} continue
        if {[regexp {^model +(\S+)$} $line -> m]} {
            if {[dict exists $got model]} {error "show: two model lines"}
            set parts [split $m :]
            if {[llength $parts] > 2 || ([llength $parts] == 2 && [string tolower [lindex $parts 0]] ne [string tolower $inst])} {
                error "show: model '$m' is not of $inst"
            }
            dict set got model [lindex $parts end]
            continue
        }
        if {![regexp {^(\S+) +(\S+)$} $line -> key value]} {error "unparsed line: $line"}
        if {$key ni $keys} {error "show: unasked '$key'"}
        if {[dict exists $got $key]} {error "show: '$key' twice"}
        if {![number $value]} {error "show: '$key' is not a number ('$value')"}
        dict set got $key $value
    }
    foreach key [concat model $keys] {
        if {![dict exists $got $key]} {error "show: no $key for $inst"}
    }
    return $got
}

# gmin (devices) from ngspice's option listing
proc devmap::option_gmin {text} {
    set found [regexp -all -inline -line {^\s*gmin\s+\(devices\)\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {error "option listing: [expr {[llength $found] / 2}] gmin lines, want 1"}
    set g [lindex $found 1]
    if {![number $g]} {error "option listing: gmin '$g'"}
    return $g
}

# files a section of a .lib file includes, as written
proc devmap::lib_includes {text section} {
    set in 0
    set files {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\\s*\$" $line]} {set in 1; continue}
        if {$in && [regexp -nocase "^\\.endl" $line]} {return $files}
        if {$in && [regexp -nocase {^\.include\s+"?([^"]+?)"?\s*$} $line -> f]} {lappend files $f}
    }
    error "no section '$section' closed by .endl"
}

# file defining a subcircuit, following the includes of a .lib section and of the files it
# includes, each relative to its own folder
proc devmap::find_subckt {libfile section subckt} {
    set h [open $libfile]; set text [read $h]; close $h
    set queue [lmap f [lib_includes $text $section] {file join [file dirname $libfile] $f}]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue f]
        set f [file normalize $f]
        if {$f in $seen} continue
        lappend seen $f
        if {![file readable $f]} {error "cannot read $f"}
        set h [open $f]; set text [read $h]; close $h
        if {[regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $subckt]\\s" $text]} {return [list $f $text]}
        foreach {- inc} [regexp -all -inline -nocase -line {^\.include\s+"?([^"\s]+)"?\s*$} $text] {
            lappend queue [file join [file dirname $f] $inc]
        }
    }
    error "no .subckt $subckt under section $section of $libfile"
}

# SPICE lines with continuations joined, comments dropped
proc devmap::cards {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {error "continuation before any line"}
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# model the subcircuit's one MOSFET names, without a bin suffix
proc devmap::subckt_model {text subckt} {
    set in 0
    set models {}
    foreach c [cards $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $c -> name]} {set in [expr {$name eq $subckt}]; continue}
        if {$in && [regexp -nocase {^\.ends} $c]} break
        if {$in && [regexp -nocase {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $c -> m]} {lappend models $m}
    }
    if {[llength $models] != 1} {error "subckt $subckt: [llength $models] MOSFETs, want 1"}
    return [lindex $models 0]
}

# name = value pairs of one card, names in lower case
proc devmap::card_params {card} {
    set p [dict create]
    foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s=]+)} $card] {
        dict set p [string tolower $name] $value
    }
    return $p
}

# bins BASE.N in file order: {name lmin lmax wmin wmax params} with bounds in metres
proc devmap::read_bins {text base} {
    set bins {}
    foreach c [cards $text] {
        if {![regexp -nocase "^\\.model\\s+([string map {. \\.} $base]\\.\[0-9\]+)\\s+(nmos|pmos)\\M" $c -> name]} continue
        set p [card_params $c]
        set b [dict create name $name params $p]
        foreach k {lmin lmax wmin wmax} {
            if {![dict exists $p $k] || ![number [dict get $p $k]]} {error "$name: no plain $k"}
            dict set b $k [dict get $p $k]
        }
        if {[dict get $b lmin] >= [dict get $b lmax] || [dict get $b wmin] >= [dict get $b wmax]} {
            error "$name: empty range"
        }
        lappend bins $b
    }
    if {![llength $bins]} {error "no bins $base.N"}
    return $bins
}

proc devmap::in_range {value min max} {
    variable BIN_TOL
    return [expr {abs($value - $min) < $BIN_TOL || abs($value - $max) < $BIN_TOL
                  || ($min < $value && $value < $max)}]
}

# bins holding a finger L x W (um), in file order. ngspice takes one of them; which one, where
# a size sits on a bound two bins share, depends on the other cards of the deck (hsa mode
# drops unused bins while it expands subcircuits), so the driver asks ngspice.
proc devmap::bins_of {bins l w} {
    foreach x [list $l $w] {if {![number $x] || $x <= 0} {error "bins_of: size '$x'"}}
    set lm [expr {$l * 1e-6}]
    set wm [expr {$w * 1e-6}]
    set held {}
    foreach b $bins {
        if {[in_range $lm [dict get $b lmin] [dict get $b lmax]] && [in_range $wm [dict get $b wmin] [dict get $b wmax]]} {
            lappend held $b
        }
    }
    if {![llength $held]} {error "no bin holds L $l W $w"}
    return $held
}
proc devmap::bin_names {held} {lmap b $held {dict get $b name}}

# axes (l, w) on which a finger sits on a bound two bins share
proc devmap::edges {bins l w} {
    set held [bins_of $bins $l $w]
    set out {}
    foreach axis {l w} {
        set ranges [lsort -unique [lmap b $held {list [dict get $b ${axis}min] [dict get $b ${axis}max]}]]
        if {[llength $ranges] > 1} {lappend out $axis}
    }
    return $out
}

# a size-dependent parameter of a bin at leff, weff (m): P + LP/L + WP/W + PP/(L W)
proc devmap::sized {bin name leff weff {default ""}} {
    set p [dict get $bin params]
    set base [expr {[dict exists $p $name] ? [dict get $p $name] : $default}]
    if {$base eq ""} {error "[dict get $bin name]: no $name"}
    set unit [expr {[dict exists $p binunit] && [dict get $p binunit] == 1 ? 1e-6 : 1.0}]
    set sum 0.0
    foreach {k factor} [list $name 1.0 l$name [expr {$unit / $leff}] w$name [expr {$unit / $weff}] \
                            p$name [expr {$unit * $unit / ($leff * $weff)}]] {
        if {$k eq $name} {
            set c $base
        } elseif {[dict exists $p $k]} {
            set c [dict get $p $k]
        } else {
            continue
        }
        if {![number $c]} {error "[dict get $bin name]: $k is not a plain number ('$c')"}
        set sum [expr {$sum + $c * $factor}]
    }
    return $sum
}

# key of the least value of a key value list; ties keep the first
proc devmap::least {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {error "least: want key value pairs, got '$pairs'"}
    set best {}
    foreach {k v} $pairs {
        if {![string is double -strict $v]} {error "least: '$v' of $k is not a number"}
        if {$best eq "" || $v < $bestv} {set best $k; set bestv $v}
    }
    return $best
}
