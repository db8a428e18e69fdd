namespace eval core {}

# The Hybrid full-swing XOR/XNOR (module1), its feedback pair and the inverter of xn, from column p0:
#   P  p0+0..4    nfet xn |A| B |A| xn |B| A |B| xn         pfet xo |A| B |A| xo |B| A |B| xo
#   Q  p0+5..9    nfet n1 |B| VGND |B| n1 |A| xo |A| n1     pfet p1 |B| xn |B| p1 |A| VPWR |A| p1
#   F  p0+10..14  nfet VGND |xn| xo |xn| VGND |xn| Y |xn| VGND
#                 pfet VPWR |xo| xn |xo| VPWR |xn| Y |xn| VPWR
#      p0+15..16  with nf 7: nfet |xo| Z |xo| VGND, pfet |xo| Z |xo| VPWR
#      with nf 3 F ends at p0+12, without the inverter (the adders' module1)
# B reaches Q's gates on one poly bar from P, and A runs on li1 from P to a pad in Q. P holds xn in
# its nfet row and xo in its pfet row, Q and F the other way round, so xn and xo change rows on met1.
# wn, wp are the finger widths, nf the contacts of F (3, 5, or 7 with Z = !xo). Sets core::y_lo,
# y_a, y_hi (channel heights), core::bjog (x of B's step) and core::grid(PIN), the track x of
# each pin (A and B, and Y and Z where drawn).
# {wn wp gl}: finger widths and the gate lengths (tpl::begin's gl) of the core in cell from column
# p0, a length a role: pass, stack under B, stack under A, feedback and, with nf 5 or 7, inverters
proc core::sizes {cell p0 nf} {
    set ng {{MN4 MN5} MN2 MN1 MN3}
    set pg {{MP1 MP2} MP4 MP3 MP5}
    if {$nf >= 5} { lappend ng MN6; lappend pg MP6 }
    if {$nf == 7} { lappend ng MN7; lappend pg MP7 }
    lassign [row_of $cell $ng] wn lns
    lassign [row_of $cell $pg] wp lps
    set gl {}
    foreach gates {{0 1 2 3} {5 6} {7 8} {10 11} {12 13} {14 15}} ln $lns lp $lps {
        if {$ln eq ""} break
        foreach i $gates { dict set gl [expr {$p0 + $i}] [list n $ln p $lp] }
    }
    return [list $wn $wp $gl]
}

# poly edge of the core's gate i on side -1 or 1
proc core::e {i side} { variable P0; return [tpl::gedge [expr {$P0 + $i}] $side] }

proc core::draw {p0 wn wp nf} {
    variable y_lo; variable y_a; variable y_hi; variable grid; variable P0; variable bjog
    set P0 $p0
    for {set i 0} {$i <= $nf + 9} {incr i} { set c($i) [tpl::col [expr {$p0 + $i}]]; set g($i) [tpl::gate [expr {$p0 + $i}]] }

    set row5 {c g c g c g c g c}
    foreach k {n p} w [list $wn $wp] {
        tpl::strip $k $p0 $w $row5
        tpl::strip $k [expr {$p0 + 5}] $w $row5
        tpl::strip $k [expr {$p0 + 10}] $w [lrange {c g c g c g c g c g c g c} 0 [expr {2 * $nf - 2}]]
    }
    lassign [tpl::rows $wn $wp] ntop pbot nlo nhi plo phi gn gp

    # pads clear of the diffusion (0.19 from ndiff, 0.235 from pdiff)
    set y_lo [expr {max(0.98, $ntop + 0.275)}]
    # A's strip in P clears B's below it; in Q it runs between the n1 and p1 bars
    set y_a [expr {max(1.40, $y_lo + 0.42)}]
    set y_aq [expr {max(1.40, $nhi + 0.595)}]
    if {$y_aq > $plo - 0.595 + 1e-9} { error "core::draw: no room for A's strip in Q" }
    set y_hi [expr {min(1.575, $pbot - 0.235 - 0.085)}]
    # met1 wires on the tracks at 0.85 and 1.53; xn's mcons 0.17 clear of the rows' li1
    set y_xn [expr {$nhi + 0.17 + 0.085}]
    set y_xw 0.85
    set y_xo 1.53

    # poly
    if {$nf ni {3 5 7}} { error "core::draw: nf $nf is not 3, 5 or 7" }
    set full {0 1 2 3 5 6 7 8}
    if {$nf >= 5} { lappend full 12 13 }
    if {$nf == 7} { lappend full 14 15 }
    foreach i $full { tpl::gate_v [expr {$p0 + $i}] $gn $gp }
    tpl::rect poly [e 2 -1] [expr {$y_lo - 0.135}] [e 6 1] [expr {$y_lo + 0.135}]
    set xb [expr {$g(2) + 0.01}]
    tpl::pcon $xb $y_lo v
    tpl::poly_h $y_a [e 0 -1] [e 1 1]
    tpl::pcon $g(1) $y_a v
    tpl::pcon $c(8) $y_aq h
    # split gates of the feedback pair: nfet parts xn, pfet parts xo
    foreach i {10 11} {
        tpl::gate_v [expr {$p0 + $i}] $gn [expr {$y_lo + 0.135}]
        tpl::gate_v [expr {$p0 + $i}] [expr {$y_hi - 0.135}] $gp
    }
    tpl::poly_h $y_hi [expr {$c(10) - 0.165}] [e 11 1]
    tpl::pcon $c(10) $y_hi h
    tpl::poly_h $y_lo [e 10 -1] [expr {$nf >= 5 ? [e 13 1] : $c(12) + 0.165}]
    tpl::pcon $c(12) $y_lo h
    if {$nf == 7} {
        tpl::poly_h $y_lo [e 14 -1] [expr {$c(16) + 0.165}]
        tpl::pcon $c(16) $y_lo h
    }

    # B: column 1, stepped left round the A pad, and a strip to its pad
    set bjog [list [expr {$c(1) - 0.195}] [expr {$c(1) - 0.025}]]
    lassign $bjog j1 j2
    tpl::rect locali [expr {$c(1) - 0.085}] $nlo [expr {$c(1) + 0.085}] [expr {$y_lo + 0.085}]
    tpl::rect locali $j1 [expr {$y_lo - 0.085}] $j2 [expr {$y_a + 0.505}]
    tpl::rect locali $j1 [expr {$y_a + 0.335}] [expr {$c(1) + 0.085}] [expr {$y_a + 0.505}]
    tpl::rect locali [expr {$c(1) - 0.085}] [expr {$y_a + 0.335}] [expr {$c(1) + 0.085}] $phi
    tpl::li_h $y_lo $j1 $xb
    # A: column 3, stepped right round the B pad, and one strip from the P pad to the Q pad
    tpl::rect locali [expr {$c(3) - 0.085}] $nlo [expr {$c(3) + 0.205}] $nhi
    tpl::rect locali [expr {$c(3) + 0.035}] [expr {$nhi - 0.17}] [expr {$c(3) + 0.205}] [expr {max($y_a, $y_aq) + 0.085}]
    tpl::rect locali [expr {$c(3) - 0.085}] [expr {$y_a - 0.085}] [expr {$c(3) + 0.085}] $phi
    tpl::li_h $y_a [expr {$g(1) - 0.085}] $c(3)
    tpl::li_h $y_aq [expr {$c(3) + 0.035}] [expr {$c(8) + 0.165}]

    # Q: n1 and p1 on bars just inside the rows
    set q [lmap i {5 7 9} { expr {$p0 + $i} }]
    tpl::bar n $wn $q
    tpl::bar p $wp $q
    tpl::to_vgnd $c(6) $nhi
    tpl::to_vpwr $c(8) $plo

    # F: xo from the nfet contact of 11 to the high pad, xn from its pfet contact to the low pad
    set sup {10 12}
    if {$nf >= 5} { lappend sup 14 }
    if {$nf == 7} { lappend sup 16 }
    foreach i $sup { tpl::to_vgnd $c($i) $nhi; tpl::to_vpwr $c($i) $plo }
    tpl::li_v $c(11) $nlo [expr {$y_lo + 0.085}]
    tpl::li_h $y_lo [expr {$c(10) - 0.085}] [expr {$c(11) + 0.085}]
    tpl::li_v $c(10) [expr {$y_lo - 0.085}] [expr {$y_hi + 0.085}]
    tpl::li_v $c(11) [expr {$y_hi - 0.085}] $phi
    tpl::li_h $y_hi [expr {$c(11) - 0.085}] [expr {$c(12) + 0.085}]
    tpl::li_v $c(12) [expr {$nhi + 0.17}] [expr {$y_hi + 0.085}]

    # outputs: columns with a tab to the track grid, the second one leftwards
    set outs {}
    if {$nf >= 5} { lappend outs 13 1 Y }
    if {$nf == 7} { lappend outs 15 -1 Z }
    foreach {i side name} $outs {
        tpl::li_v $c($i) $nlo $phi
        set grid($name) [tpl::reach $c($i) 1.105 1.615 $side]
    }
    # inputs: A on a bar over the track points either side of its column, B on its step
    set grid(A) [expr {0.23 + 0.46 * floor(($c(3) - 0.23) / 0.46 + 1e-9)}]
    set left [expr {$grid(A) - 0.085}]
    # a bar closer to the A pad than li1 spacing joins it
    if {$left - ($g(1) + 0.085) < 0.17 - 1e-9} { set left [expr {$g(1) - 0.085}] }
    tpl::li_h 1.53 $left [expr {$grid(A) + 0.545}]
    set grid(B) [tpl::reach [expr {($j1 + $j2) / 2.0}] 1.105 1.615 -1]

    # xn: over P's nfets, up in the gap to a wire to the pad at 12; over Q's and F's pfets from 6 to 11
    set xg [expr {$c(4) + 0.38}]
    tpl::jumper $tpl::JN [list $c(0) $c(2) $c(4)]
    tpl::rect metal1 $c(4) [expr {$tpl::JN - 0.07}] [expr {$xg + 0.07}] [expr {$tpl::JN + 0.07}]
    tpl::rect metal1 [expr {$xg - 0.07}] [expr {$tpl::JN - 0.07}] [expr {$xg + 0.07}] [expr {$y_xw + 0.07}]
    tpl::rect metal1 [expr {$xg - 0.07}] [expr {$y_xw - 0.07}] $c(12) [expr {$y_xw + 0.07}]
    tpl::jumper $y_xn [list $c(12)]
    tpl::jumper $tpl::JP [list $c(6) $c(11)]
    # xo: over P's pfets, down in the gap to a wire to the high pad at 10; over Q's nfets to 11,
    # and on to the pad of Z's gates
    tpl::jumper $tpl::JP [list $c(0) $c(2) $c(4)]
    tpl::rect metal1 $c(4) [expr {$tpl::JP - 0.07}] [expr {$xg + 0.07}] [expr {$tpl::JP + 0.07}]
    tpl::rect metal1 [expr {$xg - 0.07}] [expr {$y_xo - 0.07}] [expr {$xg + 0.07}] $tpl::JP
    tpl::rect metal1 [expr {$xg - 0.07}] [expr {$y_xo - 0.07}] $c(10) [expr {$y_xo + 0.07}]
    tpl::jumper $y_hi [list $c(10)]
    tpl::jumper $tpl::JN [list $c(8) $c(11)]
    if {$nf == 7} {
        tpl::rect metal1 $c(11) [expr {$tpl::JN - 0.07}] [expr {$c(16) + 0.07}] [expr {$tpl::JN + 0.07}]
        tpl::rect metal1 [expr {$c(16) - 0.07}] $tpl::JN [expr {$c(16) + 0.07}] $y_xn
        tpl::jumper $y_xn [list $c(16)]
        tpl::li_v $c(16) [expr {$nhi + 0.17}] $y_lo
    }
}
