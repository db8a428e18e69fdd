set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech xor_core.tcl]
source [file join $here .. .. sizing sizes_of.tcl]

set cell sulk_fa_hyb_1
set p0 27
lassign [core::sizes $cell $p0 3] wn wp gl
lassign [row_of $cell {{MN6 MN7} {MN8 MN9 MN12 MN13} {MN10 MN11 MN14}}] wn_own lns
lassign [row_of $cell {{MP6 MP7} {MP8 MP9 MP12 MP13} {MP10 MP11 MP14}}] wp_own lps
if {$wn_own != $wn || $wp_own != $wp} { error "$cell: the adder is drawn at the core's finger widths" }
foreach gates {{13 14 18 19} {8 9 10 11 22 23 24 25} {0 1 3 4 5 6}} ln $lns lp $lps {
    foreach i $gates { dict set gl $i [list n $ln p $lp] }
}
tpl::begin $cell [list to [expr {$p0 + 12}]] [dict get $gl 0] \
    [list 3 8 13 16 17 18 21 22 $p0 [expr {$p0 + 5}] [expr {$p0 + 10}]] $gl
core::draw $p0 $wn $wp 3
for {set i 0} {$i <= $p0} {incr i} { set c($i) [tpl::col $i] }

# Everything but the core sits left of it (16, 17 and 21 are empty columns):
#   0..2    nfet VGND |c0| COUT |c0| VGND                     pfet VPWR |c0| COUT |c0| VPWR
#   3..7    nfet VGND |s0| SUM |s0| VGND |CIN| cb |CIN| VGND   pfet the same with VPWR
#   8..12   nfet n9 |CIN| VGND |CIN| n9 |xo| c0 |xo| n9        pfet p9 |CIN| VPWR |CIN| p9 |xn| c0 |xn| p9
#   13..15  nfet s0 |xo| CIN |xo| s0                           pfet s0 |xn| CIN |xn| s0
#   18..20  nfet s0 |xn| cb |xn| s0                            pfet s0 |xo| cb |xo| s0
#   22..26  nfet n8 |xn| c0 |xn| n8 |A| VGND |A| n8            pfet p8 |xo| c0 |xo| p8 |A| VPWR |A| p8
# xn and xo leave the core on met1 and drop to pads in the gap at 21, whose poly bars (xn low, xo
# high) run through the gates of 18..23. In the gap at 16, 17 xo steps down on poly and xn up on
# li1, so the bars of 10..14 carry them the other way round. c0 links its trapped contacts at
# 11 and 23 on met1 in both rows; s0 and cb cross the islands on met1 as well.
foreach k {n p} w [list $wn $wp] {
    tpl::strip $k 0 $w {c g c g c}
    tpl::strip $k 3 $w {c g c g c g c g c}
    tpl::strip $k 8 $w {c g c g c g c g c}
    tpl::strip $k 13 $w {c g c g c}
    tpl::strip $k 18 $w {c g c g c}
    tpl::strip $k 22 $w {c g c g c g c g c}
}
lassign [tpl::rows $wn $wp] ntop pbot nlo nhi plo phi gn gp
set y_lo $core::y_lo
set y_hi $core::y_hi
# CIN between the bars of 8..12, and the s0 and cb wires
set y_cin [expr {$nhi + 0.17 + 0.34 + 0.085}]
set y_sn 0.85
set y_sp 1.87
set y_cb 1.19

# gap columns: pads of the first bars, the c0 link, and the step of xo and xn. A pad keeps 0.34
# from a column's li1, the c0 link 0.355 from a landing, and the step 0.42 from a pad's poly.
set x1 [expr {$c(20) + 0.745}]
set xv [expr {$c(20) + 0.37}]
set x3 [expr {$c(18) - 0.38}]
set xj [expr {$c(18) - 0.84}]
set x4 [expr {$c(18) - 1.30}]

# poly: whole gates, then the split ones (nfet part low, pfet part high)
foreach i {0 1 3 4 5 6 8 9 24 25} { tpl::gate_v $i $gn $gp }
foreach i {10 11 13 14 18 19 22 23} {
    tpl::gate_v $i $gn [expr {$y_lo + 0.135}]
    tpl::gate_v $i [expr {$y_hi - 0.135}] $gp
}
tpl::poly_h $y_lo [tpl::gedge 0 -1] [expr {$c(2) + 0.165}]
tpl::pcon $c(2) $y_lo h
tpl::poly_h $y_lo [expr {$c(3) - 0.165}] [tpl::gedge 4 1]
tpl::pcon $c(3) $y_lo h
tpl::poly_h $y_cin [tpl::gedge 5 -1] [tpl::gedge 9 1]
tpl::pcon $c(9) $y_cin h
# xn low and xo high from the pads at x1 through 18..23; xn low ends at x3, xo steps down at xj
tpl::poly_h $y_lo [expr {$x3 - 0.135}] [tpl::gedge 23 1]
tpl::poly_h $y_hi [expr {$xj - 0.075}] [tpl::gedge 23 1]
tpl::pcon $x1 $y_lo v
tpl::pcon $x1 $y_hi v
tpl::pcon $x3 $y_lo v
tpl::rect poly [expr {$xj - 0.075}] [expr {$y_lo - 0.135}] [expr {$xj + 0.075}] [expr {$y_hi + 0.135}]
tpl::poly_h $y_lo [tpl::gedge 10 -1] [expr {$xj + 0.075}]
tpl::poly_h $y_hi [tpl::gedge 10 -1] [expr {$x4 + 0.135}]
tpl::pcon $x4 $y_hi v
# A on the core's bar
tpl::poly_h $core::y_a [tpl::gedge 24 -1] [tpl::gedge $p0 1]

# supplies
foreach i {0 2 3 5 7 9 25} { tpl::to_vgnd $c($i) $nhi; tpl::to_vpwr $c($i) $plo }
# outputs, cb, CIN of 14 and s0 of 18, 20
foreach i {1 4 6 14 18 19 20} { tpl::li_v $c($i) $nlo $phi }
# n9, p9, n8, p8 on bars
tpl::bar n $wn {8 10 12}
tpl::bar p $wp {8 10 12}
tpl::bar n $wn {22 24 26}
tpl::bar p $wp {22 24 26}
# s0 of 13 and 15: each row's contact reaches its met1 wire, clear of CIN between them
foreach i {13 15} {
    tpl::li_v $c($i) $nlo [expr {$y_sn + 0.085}]
    tpl::li_v $c($i) [expr {$y_sp - 0.085}] $phi
}
# xn from its low pad to its high pad
tpl::li_h $y_lo [expr {$x4 - 0.085}] [expr {$x3 + 0.085}]
tpl::li_v $x4 [expr {$y_lo - 0.085}] $y_hi
# CIN: from 14 to the pad at 9, and a bar over two track points at 14
tpl::li_h $y_cin [expr {$c(9) - 0.165}] $c(14)
set gcin [expr {0.23 + 0.46 * floor(($c(14) - 0.23) / 0.46 + 1e-9)}]
tpl::rect locali [expr {$gcin - 0.085}] [expr {$y_cin - 0.085}] [expr {$gcin + 0.545}] 1.615

# met1: xn and xo from the core's left column to the pads at x1
tpl::rect metal1 [expr {$c($p0) - 0.07}] $tpl::JN [expr {$c($p0) + 0.07}] 0.92
tpl::rect metal1 [expr {$x1 - 0.07}] 0.78 [expr {$c($p0) + 0.07}] 0.92
tpl::rect metal1 [expr {$x1 - 0.07}] 0.78 [expr {$x1 + 0.07}] $y_lo
tpl::jumper $y_lo [list $x1]
tpl::rect metal1 [expr {$c($p0) - 0.07}] 1.80 [expr {$c($p0) + 0.07}] $tpl::JP
tpl::rect metal1 [expr {$x1 - 0.07}] 1.80 [expr {$c($p0) + 0.07}] 1.94
tpl::rect metal1 [expr {$x1 - 0.145}] $y_hi [expr {$x1 + 0.145}] 1.94
tpl::jumper $y_hi [list $x1]
# c0: both rows from 23 to 11, linked at xv; the nfet wire on to the COUT inverter's pad
tpl::jumper $tpl::JN [list $c(11) $c(23)]
tpl::jumper $tpl::JP [list $c(11) $c(23)]
tpl::rect metal1 [expr {$xv - 0.07}] $tpl::JN [expr {$xv + 0.07}] $tpl::JP
tpl::rect metal1 [expr {$c(2) - 0.07}] [expr {$tpl::JN - 0.07}] $c(11) [expr {$tpl::JN + 0.07}]
tpl::rect metal1 [expr {$c(2) - 0.07}] $tpl::JN [expr {$c(2) + 0.07}] $y_lo
tpl::jumper $y_lo [list $c(2)]
# s0: one wire a row over 13..20, the nfet one on to the SUM inverter's pad
tpl::jumper $y_sn [list $c(13) $c(15) $c(18) $c(20)]
tpl::jumper $y_sp [list $c(13) $c(15) $c(18) $c(20)]
tpl::rect metal1 [expr {$c(3) - 0.07}] [expr {$y_sn - 0.07}] $c(13) [expr {$y_sn + 0.07}]
tpl::rect metal1 [expr {$c(3) - 0.07}] [expr {$y_sn - 0.07}] [expr {$c(3) + 0.07}] $y_lo
tpl::jumper $y_lo [list $c(3)]
# cb
tpl::jumper $y_cb [list $c(6) $c(19)]

# ports in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM
tpl::pin A 1 $core::grid(A) 1.53 input
tpl::pin B 2 $core::grid(B) 1.19 input
tpl::pin CIN 3 $gcin 1.53 input
tpl::power_pins 4 5 6 7
set cout [tpl::reach $c(1) 1.105 1.615 -1]
tpl::pin COUT 8 $cout 1.53 output
set sum [tpl::reach $c(4) 1.105 1.615 1]
tpl::pin SUM 9 $sum 1.53 output

tpl::finish "make build/mag/$cell.mag"
quit -noprompt
