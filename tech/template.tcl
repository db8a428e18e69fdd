# sky130_fd_sc_hd row template and drawing procedures, sourced by every cells/CELL/CELL.tcl in Magic.
# Coordinates are in um; Magic's grid is 5 nm (magscale 1 2 in the saved .mag).

namespace eval tpl {
    variable H      2.72
    variable SITE   0.46
    variable RAIL_M1 0.24
    variable RAIL_LI 0.085
    # implant bands, full width, written as mask hints by tpl::finish
    variable NWELL  {1.305 2.91}
    variable NSDM   {-0.19 1.015}
    variable PSDM   {1.355 2.91}
    variable HVTP   {1.25 2.72}
    variable NPC    {0.975 1.345}
    # nfet diffusion rises from NBOT, pfet diffusion hangs from PTOP
    variable NBOT   0.27
    variable PTOP   2.485
    # first contact column, and contact to contact across a diffusion gap (2 x 0.145 + 0.27)
    variable X0     0.28
    variable GAP    0.56
    # heights of the met1 jumpers over the nfet and pfet contacts
    variable JN     0.495
    variable JP     2.225
    variable W      0
    variable NAME   ""
    variable LEN    {n 0.15 p 0.15}
    variable GL     {}
    variable BREAKS {}
    variable PCONS  {}
}

proc tpl::u {v} { return [expr {int(round($v / 0.005))}] }

proc tpl::rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# contacted gate pitch: licon 0.17, 0.055 licon to gate on both sides
proc tpl::pitch_for {l} { return [expr {max(0.46, $l + 0.28)}] }

# gate lengths: the cell's {n LN p LP}, and GL for the gates drawn at other lengths
proc tpl::glen {i kind} {
    variable GL; variable LEN
    if {[dict exists $GL $i $kind]} { return [dict get $GL $i $kind] }
    return [dict get $LEN $kind]
}
# the poly across the channel of gate i, as wide as its longer device
proc tpl::gwidth {i} { return [expr {max([glen $i n], [glen $i p])}] }

# columns and gates; the contacted pitch of each gate sets the columns, a break sets GAP
proc tpl::col {i} {
    variable X0; variable BREAKS; variable GAP
    set x $X0
    for {set j 0} {$j < $i} {incr j} {
        set x [expr {$x + ([expr {$j + 1}] in $BREAKS ? $GAP : [pitch_for [gwidth $j]])}]
    }
    return $x
}
proc tpl::gate {i} { return [expr {([col $i] + [col [expr {$i + 1}]]) / 2.0}] }
# poly edge of gate i on side -1 (left) or 1 (right)
proc tpl::gedge {i side} { return [expr {[gate $i] + $side * [gwidth $i] / 2.0}] }
proc tpl::gate_v {i y1 y2} { rect poly [gedge $i -1] $y1 [gedge $i 1] $y2 }

# The cell's frame. l is the gate length, or {n LN p LP}; gl gives the gates of other lengths
# (gate -> {n L p L}); breaks lists the columns that start a new diffusion island. The width is
# sites unithd sites, or with sites {to N} the least that holds columns 0 .. N.
proc tpl::begin {name sites {l 0.15} {breaks {}} {gl {}}} {
    variable H; variable SITE; variable W; variable NAME; variable LEN; variable GL
    variable NWELL; variable RAIL_M1; variable RAIL_LI; variable BREAKS; variable PCONS
    if {[llength $l] == 1} { set l [list n $l p $l] }
    foreach v [concat [dict values $l] {*}[lmap {i d} $gl { dict values $d }]] {
        if {$v < 0.15 - 1e-9 || $v > 0.50 + 1e-9} { error "tpl::begin: L $v outside 0.15 .. 0.50 um" }
    }
    set NAME $name
    set LEN $l
    set GL $gl
    set BREAKS $breaks
    set PCONS {}
    if {[lindex $sites 0] eq "to"} { set sites [sites_for [lindex $sites 1]] }
    set W [expr {$sites * $SITE}]
    drc off
    # standard-cell device types are locked in the tech file
    tech unlock scnmos
    tech unlock scpmoshvt
    snap internal
    cellname rename (UNNAMED) $name
    load $name
    rect nwell -0.19 [lindex $NWELL 0] [expr {$W + 0.19}] [lindex $NWELL 1]
    rect pwell 0 0 $W 1.0
    rect metal1 0 -$RAIL_M1 $W $RAIL_M1
    rect metal1 0 [expr {$H - $RAIL_M1}] $W [expr {$H + $RAIL_M1}]
    rect locali 0 -$RAIL_LI $W $RAIL_LI
    rect locali 0 [expr {$H - $RAIL_LI}] $W [expr {$H + $RAIL_LI}]
    for {set x 0.23} {$x < $W} {set x [expr {$x + $SITE}]} {
        rect viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect viali [expr {$x - 0.085}] [expr {$H - 0.085}] [expr {$x + 0.085}] [expr {$H + 0.085}]
    }
    property FIXED_BBOX "0 0 [u $W] [u $H]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# The least sites that hold columns 0 .. last.
proc tpl::sites_for {last} {
    variable X0; variable SITE
    return [expr {int(ceil(([col $last] + $X0) / $SITE - 1e-9))}]
}

# A diffusion strip of kind n or p from column i0, finger width wf; items alternate c (contact)
# and g (gate), starting and ending with c. Returns the column of every contact.
proc tpl::strip {kind i0 wf items} {
    variable NBOT; variable PTOP
    if {$kind eq "n"} {
        set y1 $NBOT; set y2 [expr {$NBOT + $wf}]
        set diff ndiff; set cont ndiffc; set fet scnmos
    } else {
        set y2 $PTOP; set y1 [expr {$PTOP - $wf}]
        set diff pdiff; set cont pdiffc; set fet scpmoshvt
    }
    set ncont [expr {([llength $items] + 1) / 2}]
    set last [expr {$i0 + $ncont - 1}]
    rect $diff [expr {[col $i0] - 0.145}] $y1 [expr {[col $last] + 0.145}] $y2
    lassign [contacts $kind $wf] nc span cy1
    set i $i0
    set cols {}
    foreach it $items {
        switch -- $it {
            c {
                set x [col $i]
                for {set k 0} {$k < $nc} {incr k} {
                    set yb [expr {$cy1 + $k * 0.34}]
                    rect $cont [expr {$x - 0.085}] $yb [expr {$x + 0.085}] [expr {$yb + 0.17}]
                }
                rect locali [expr {$x - 0.085}] [expr {$cy1 - 0.08}] [expr {$x + 0.085}] [expr {$cy1 + $span + 0.08}]
                lappend cols $i
            }
            g {
                # the channel as the standard-cell device type alone: poly over diffusion would be
                # Magic's plain nmos/pmos, held to the 0.42 um minimum
                set x [gate $i]
                set h [expr {[glen $i $kind] / 2.0}]
                box values [u [expr {$x - $h}]] [u $y1] [u [expr {$x + $h}]] [u $y2]
                erase $diff
                paint $fet
                rect poly [expr {$x - $h}] [expr {$y1 - 0.13}] [expr {$x + $h}] $y1
                rect poly [expr {$x - $h}] $y2 [expr {$x + $h}] [expr {$y2 + 0.13}]
                incr i
            }
            default { error "tpl::strip: item '$it' is neither c nor g" }
        }
    }
    return $cols
}

# li1 over a contact column of a row of finger width wf: {ylo yhi}
proc tpl::stub {kind wf} {
    lassign [contacts $kind $wf] nc span cy1
    return [list [expr {$cy1 - 0.08}] [expr {$cy1 + $span + 0.08}]]
}

# the rows of finger widths wn and wp: {ntop pbot nlo nhi plo phi gn gp}, the diffusion edges
# between the rows, the li1 over each row's contacts, and where the gates' poly ends
proc tpl::rows {wn wp} {
    variable NBOT; variable PTOP
    set ntop [expr {$NBOT + $wn}]
    set pbot [expr {$PTOP - $wp}]
    return [concat $ntop $pbot [stub n $wn] [stub p $wp] [expr {$ntop + 0.13}] [expr {$pbot - 0.13}]]
}

# Licons of one contact column: {count span first_bottom}. As many as fit at a 0.34 pitch 0.04
# inside the diffusion, but few enough that the li1 over them keeps 0.17 from the rail's li1.
proc tpl::contacts {kind wf} {
    variable NBOT; variable PTOP; variable H; variable RAIL_LI
    if {$kind eq "n"} { set y1 $NBOT; set y2 [expr {$NBOT + $wf}] } else { set y2 $PTOP; set y1 [expr {$PTOP - $wf}] }
    set nc [expr {int(floor(($wf - 0.08 - 0.17) / 0.34 + 1e-9)) + 1}]
    if {$nc < 1} { error "tpl::contacts: a $wf um finger holds no licon" }
    while {1} {
        set span [expr {0.17 + ($nc - 1) * 0.34}]
        set cy1 [expr {($y1 + $y2 - $span) / 2.0}]
        set lo [expr {$cy1 - 0.08}]; set hi [expr {$cy1 + $span + 0.08}]
        if {$lo >= $RAIL_LI + 0.17 - 1e-9 && $hi <= $H - $RAIL_LI - 0.17 + 1e-9} break
        if {$nc == 1} { error "tpl::contacts: the li1 over a $wf um $kind finger meets the rail" }
        incr nc -1
    }
    return [list $nc $span $cy1]
}

# li1 wires 0.17 wide, and a poly bar 0.27 tall
proc tpl::li_v {x y1 y2} { rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc tpl::li_h {y x1 x2} { rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
proc tpl::poly_h {y x1 x2} { rect poly $x1 [expr {$y - 0.135}] $x2 [expr {$y + 0.135}] }

# A poly contact at (x, yc) with its poly and li1 pads. orient v: li1 0.17 wide and 0.33 tall,
# poly 0.05 past the licon in x and 0.08 in y; orient h: the other way round. A contact outside
# the npc band gets npc of its own (tpl::npc_rects).
proc tpl::pcon {x yc {orient v}} {
    variable PCONS
    set a 0.085
    if {$orient eq "v"} { set px 0.135; set py 0.165; set lx $a; set ly 0.165 } \
    elseif {$orient eq "h"} { set px 0.165; set py 0.135; set lx 0.165; set ly $a } \
    else { error "tpl::pcon: orient '$orient' is neither v nor h" }
    rect poly [expr {$x - $px}] [expr {$yc - $py}] [expr {$x + $px}] [expr {$yc + $py}]
    rect polycont [expr {$x - $a}] [expr {$yc - $a}] [expr {$x + $a}] [expr {$yc + $a}]
    rect locali [expr {$x - $lx}] [expr {$yc - $ly}] [expr {$x + $lx}] [expr {$yc + $ly}]
    lappend PCONS [list $x $yc]
}

# npc: the band, grown over every poly contact outside it (0.1 past the licon), pieces closer than
# the npc spacing (0.27) joined
proc tpl::npc_rects {} {
    variable PCONS; variable NPC; variable W
    lassign $NPC b1 b2
    set ext {}
    foreach p $PCONS {
        lassign $p x yc
        set y1 [expr {$yc - 0.185}]; set y2 [expr {$yc + 0.185}]
        if {$y1 >= $b1 - 1e-9 && $y2 <= $b2 + 1e-9} continue
        # half the npc spacing from a side edge, so a neighbour's npc keeps its distance
        if {$x - 0.185 < 0.135 - 1e-9 || $x + 0.185 > $W - 0.135 + 1e-9} {
            error "tpl::npc_rects: the poly contact at ($x, $yc) is outside the npc band and too near a side edge for npc of its own"
        }
        lappend ext [list [expr {$x - 0.185}] [expr {min($y1, $b1)}] [expr {$x + 0.185}] [expr {max($y2, $b2)}]]
    }
    set ext [lsort -real -index 0 $ext]
    set out {}
    foreach r $ext {
        if {[llength $out] && [lindex $r 0] - [lindex $out end 2] < 0.27} {
            lassign [lindex $out end] x1 y1 x2 y2
            set out [lreplace $out end end [list $x1 [expr {min($y1, [lindex $r 1])}] \
                [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]]
        } else { lappend out $r }
    }
    return [concat [list [list 0 $b1 $W $b2]] $out]
}

# A met1 jumper at height yc over the contacts at xs: an mcon and its landing (0.29 x 0.23) on each,
# joined by met1 0.14 wide. Only inner nets take one; a pin's net stays on li1.
proc tpl::jumper {yc xs} {
    set xs [lsort -real $xs]
    foreach x $xs {
        rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x - 0.145}] [expr {$yc - 0.115}] [expr {$x + 0.145}] [expr {$yc + 0.115}]
    }
    if {[llength $xs] > 1} {
        rect metal1 [lindex $xs 0] [expr {$yc - 0.07}] [lindex $xs end] [expr {$yc + 0.07}]
    }
}

# An li1 bar just inside a row, 0.17 clear of the contacts' li1, joining the contacts of the listed
# columns; returns the bar's centre height.
proc tpl::bar {kind wf cols} {
    lassign [stub $kind $wf] lo hi
    set xs [lmap i $cols { col $i }]
    if {$kind eq "n"} {
        set y [expr {$hi + 0.255}]
        foreach x $xs { li_v $x $lo [expr {$y + 0.085}] }
    } else {
        set y [expr {$lo - 0.255}]
        foreach x $xs { li_v $x [expr {$y - 0.085}] $hi }
    }
    li_h $y [expr {[lindex $xs 0] - 0.085}] [expr {[lindex $xs end] + 0.085}]
    return $y
}

# The track x a li1 column at x reaches over y1..y2: the nearest one if the column covers it, else
# one on side 1 (right) or -1 (left) by a tab. Above L 0.18 the columns drift off the track grid.
proc tpl::reach {x y1 y2 side} {
    set k [expr {($x - 0.23) / 0.46}]
    set gx [expr {0.23 + 0.46 * round($k)}]
    if {abs($gx - $x) <= 0.085 + 1e-9} { return $gx }
    set gx [expr {0.23 + 0.46 * ($side > 0 ? ceil($k) : floor($k))}]
    rect locali [expr {min($x, $gx) - 0.085}] $y1 [expr {max($x, $gx) + 0.085}] $y2
    return $gx
}

# contact columns to the rails
proc tpl::to_vgnd {x ytop} { li_v $x 0 $ytop }
proc tpl::to_vpwr {x ybot} { variable H; li_v $x $ybot $H }

# A signal pin: its label on li1 at the track point (x, y), which the pin's li1 must cover.
proc tpl::pin {name idx x y dir} {
    box values [u [expr {$x - 0.02}]] [u [expr {$y - 0.02}]] [u [expr {$x + 0.02}]] [u [expr {$y + 0.02}]]
    label $name c locali
    port make $idx
    port class $dir
    port use signal
}

# Power, ground and the two bodies in the kit's order; the rails abut as the kit's do.
proc tpl::power_pins {idx_vgnd idx_vnb idx_vpb idx_vpwr} {
    variable W; variable H
    box values 0 [u -0.24] [u $W] [u 0.24]
    label VGND c metal1
    port make $idx_vgnd; port class bidirectional; port use ground; port shape abutment
    box values 0 [u [expr {$H - 0.24}]] [u $W] [u [expr {$H + 0.24}]]
    label VPWR c metal1
    port make $idx_vpwr; port class bidirectional; port use power; port shape abutment
    box values [u 0.02] [u 0.66] [u 0.12] [u 0.76]
    label VNB c pwell
    port make $idx_vnb; port class bidirectional; port use ground
    box values [u 0.02] [u 1.40] [u 0.12] [u 1.50]
    label VPB c nwell
    port make $idx_vpb; port class bidirectional; port use power
}

# Save to dir/NAME.mag, then write into the text what Magic 8.3 drops when set from Tcl: the implant
# bands as mask hints in the file's units, and a fixed timestamp.
proc tpl::finish {cmd {dir build/mag}} {
    variable NAME; variable W
    variable NSDM; variable PSDM; variable HVTP; variable NPC
    box values 0 0 0 0
    select clear
    file mkdir $dir
    set path [file join $dir $NAME.mag]
    save $path
    set f [open $path r]; set text [read $f]; close $f
    set unit [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]
    set hints ""
    foreach {key rects} [list NSDM [list [list 0 {*}[lindex $NSDM 0] $W [lindex $NSDM 1]]] \
                              PSDM [list [list 0 [lindex $PSDM 0] $W [lindex $PSDM 1]]] \
                              HVTP [list [list 0 [lindex $HVTP 0] $W [lindex $HVTP 1]]] \
                              NPC [npc_rects]] {
        set vals {}
        foreach r $rects { foreach v $r { lappend vals [expr {int(round($v / $unit))}] } }
        append hints "string MASKHINTS_$key [join $vals { }]\n"
    }
    regsub -line -all {^string MASKHINTS_.*\n} $text "" text
    regsub -line {^<< end >>$} $text "$hints<< end >>" text
    regsub -line {^timestamp [0-9]+$} $text "timestamp 0" text
    # the generator, as a property (a .mag must open with the word magic)
    regsub -line {^<< properties >>$} $text "<< properties >>\nstring GENERATOR $cmd" text
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
