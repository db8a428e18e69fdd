set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech xor_core.tcl]
source [file join $here .. .. sizing sizes_of.tcl]

set cell sulk_fa_hlm4_1
set p0 33
lassign [core::sizes $cell $p0 3] wn wp gl
lassign [row_of $cell {{MN21 MN22 MN23 MN24} {MN31 MN32} {MN41 MN42} {MN30 MN33 MN43}}] wn_own lns
lassign [row_of $cell {{MP21 MP22 MP23 MP24} {MP31 MP32} {MP41 MP42} {MP30 MP33 MP43}}] wp_own lps
if {$wn_own != $wn || $wp_own != $wp} { error "$cell: the modules are drawn at the core's finger widths" }
foreach gates {{22 23 25 26 27 28 30 31} {5 6 19 20} {8 9 16 17} {0 1 2 3 12 13}} ln $lns lp $lps {
    foreach i $gates { dict set gl $i [list n $ln p $lp] }
}
tpl::begin $cell [list to [expr {$p0 + 12}]] [dict get $gl 0] {5 8 19 22 25 30 33 38 43} $gl
core::draw $p0 $wn $wp 3
for {set i 0} {$i <= $p0} {incr i} { set c($i) [tpl::col $i] }

# met1 0.14 wide along a track, and across tracks
proc m1_h {y x1 x2} { tpl::rect metal1 [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.07}] }
proc m1_v {x y1 y2} { tpl::rect metal1 [expr {$x - 0.07}] [expr {$y1 - 0.07}] [expr {$x + 0.07}] [expr {$y2 + 0.07}] }

# Left of the core (SUM = !s0, COUT = !c0, cb = !CIN):
#   0..4    SUM and COUT inverters  nfet VGND |s0| SUM |s0| VGND |c0| COUT |c0| VGND
#                                   pfet VPWR |s0| SUM |s0| VPWR |c0| COUT |c0| VPWR
#   5..7    MN32 / MP32             nfet xo |CIN| s0 |CIN| xo              pfet xo |cb| s0 |cb| xo
#   8..10   MN42 / MP42             nfet nr |CIN| c0 |CIN| nr              pfet nr |cb| c0 |cb| nr
#   11      pad of the cb gates above
#   12..14  CIN inverter            nfet VGND |CIN| cb |CIN| VGND          pfet VPWR |CIN| cb |CIN| VPWR
#   15      pad of the cb gates below
#   16..18  MN41 / MP41             nfet nd |cb| c0 |cb| nd                pfet nd |CIN| c0 |CIN| nd
#   19..21  MN31 / MP31             nfet xn |cb| s0 |cb| xn                pfet xn |CIN| s0 |CIN| xn
#   22..24  NOR, B half             nfet VGND |B| nr |B| VGND              pfet p2 |B| nr |B| p2
#   25..29  NAND                    nfet n2 |B| VGND |B| n2 |A| nd |A| n2  pfet nd |B| VPWR |B| nd |A| VPWR |A| nd
#   30..32  NOR, A half             nfet VGND |A| nr |A| VGND              pfet VPWR |A| p2 |A| VPWR
# The transmission gates have split gates, and each of their columns holds one net in both rows.
# CIN is one poly net: below from 5 through the CIN inverter, above from it to 20. The cb halves
# end on pads in the empty columns 11 and 15, where li1 reaches the inverter's output. The
# transmission gates' inputs, c0 and s0 link their columns on met1 along the tracks.
set row3 {c g c g c}
set row5 {c g c g c g c g c}
foreach k {n p} w [list $wn $wp] {
    foreach i {5 8 12 16 19 22 30} { tpl::strip $k $i $w $row3 }
    tpl::strip $k 0 $w $row5
    tpl::strip $k 25 $w $row5
}
lassign [tpl::rows $wn $wp] ntop pbot nlo nhi plo phi gn gp
set y_lo $core::y_lo
set y_hi $core::y_hi
set y_b [expr {max(1.24, $nhi + 0.595)}]
# the s0 pad sits in the npc band, clear of the cell edge
set y_s [expr {([lindex $tpl::NPC 0] + [lindex $tpl::NPC 1]) / 2.0}]
set y_c 1.19

# poly: inverters, NAND and NOR gates full height
foreach i {0 1 2 3 12 13 22 23 25 26 27 28 30 31} { tpl::gate_v $i $gn $gp }
tpl::rect poly [expr {$c(0) - 0.135}] [expr {$y_s - 0.165}] [tpl::gedge 1 1] [expr {$y_s + 0.165}]
tpl::pcon $c(0) $y_s v
tpl::poly_h $y_c [tpl::gedge 2 -1] [expr {$c(4) + 0.165}]
tpl::pcon $c(4) $y_c h
# transmission gates: lower and upper halves
foreach i {5 6 8 9 16 17 19 20} {
    tpl::gate_v $i $gn [expr {$y_lo + 0.135}]
    tpl::gate_v $i [expr {$y_hi - 0.135}] $gp
}
tpl::poly_h $y_lo [tpl::gedge 5 -1] [tpl::gedge 13 1]
tpl::poly_h $y_hi [tpl::gedge 12 -1] [tpl::gedge 20 1]
tpl::poly_h $y_hi [tpl::gedge 5 -1] [expr {$c(11) + 0.165}]
tpl::pcon $c(11) $y_hi h
tpl::poly_h $y_lo [expr {$c(15) - 0.165}] [tpl::gedge 20 1]
tpl::pcon $c(15) $y_lo h
# B on the NAND's pad, A on the core's bar
tpl::poly_h $y_b [tpl::gedge 22 -1] [tpl::gedge 26 1]
tpl::pcon $c(26) $y_b h
tpl::poly_h $core::y_a [tpl::gedge 27 -1] [tpl::gedge $p0 1]

# supplies
foreach i {0 2 4 12 14 22 24 26 30 32} { tpl::to_vgnd $c($i) $nhi }
foreach i {0 2 4 12 14 26 28 30 32} { tpl::to_vpwr $c($i) $plo }

# full-height columns: outputs, transmission gates, nr of the NOR's B half
foreach i {1 3 5 6 7 8 9 10 13 16 17 18 19 20 21 23} { tpl::li_v $c($i) $nlo $phi }

# cb: pads to the inverter's output
tpl::li_h $y_hi [expr {$c(11) - 0.165}] $c(13)
tpl::li_h $y_lo $c(13) [expr {$c(15) + 0.165}]

# NAND: nd from its nfet contact round the B pad to the pfet bar, n2 on met1
set pbar [tpl::bar p $wp {25 27 29}]
set y_nd [expr {$nhi + 0.255}]
tpl::li_v $c(28) $nlo [expr {$y_nd + 0.085}]
tpl::li_h $y_nd [expr {$c(25) - 0.085}] [expr {$c(28) + 0.085}]
tpl::li_v $c(25) [expr {$y_nd - 0.085}] $pbar
tpl::jumper $tpl::JN [list $c(25) $c(27) $c(29)]
# B: from the core's B column to the NAND's pad
tpl::li_h $y_b [expr {$c(26) - 0.165}] [lindex $core::bjog 1]
# nr of the A half up to its mcon
tpl::li_v $c(31) $nlo [expr {0.85 + 0.085}]

# nr, stepped up over the CIN inverter to keep the CIN pin's tracks free
tpl::jumper 0.85 [list $c(23) $c(31)]
m1_h 0.85 $c(15) $c(23)
m1_v $c(15) 0.85 1.53
tpl::jumper 1.53 [list $c(8) $c(10)]
m1_h 1.53 $c(10) $c(15)
# p2, nd, xn, xo
tpl::jumper $tpl::JP [list $c(22) $c(24) $c(31)]
tpl::jumper 1.19 [list $c(16) $c(18) $c(25)]
tpl::jumper 1.53 [list $c(19) $c(21)]
tpl::jumper 1.87 [list $c(5) $c(7)]
# xn and xo from the core's pass devices, stepped over the NOR's A half
set xj $c(32)
m1_h 1.53 $c(21) $xj
m1_v $xj $tpl::JN 1.53
m1_h $tpl::JN $xj $c($p0)
m1_h 1.87 $c(7) $xj
m1_v $xj 1.87 $tpl::JP
m1_h $tpl::JP $xj $c($p0)
# c0 and s0 to the inverters' pads
tpl::jumper $tpl::JN [list $c(9) $c(17)]
set xc [expr {($c(4) + $c(5)) / 2.0}]
m1_h $tpl::JN $xc $c(9)
m1_v $xc $tpl::JN $y_c
tpl::rect metal1 $c(4) [expr {$y_c - 0.115}] [expr {$xc + 0.07}] [expr {$y_c + 0.115}]
tpl::jumper $y_c [list $c(4)]
tpl::jumper $tpl::JP [list $c(6) $c(20)]
m1_h $tpl::JP $c(0) $c(6)
m1_v $c(0) $y_s $tpl::JP
# an upright landing keeps 0.165 um from the cell edge
tpl::rect viali [expr {$c(0) - 0.085}] [expr {$y_s - 0.085}] [expr {$c(0) + 0.085}] [expr {$y_s + 0.085}]
tpl::rect metal1 [expr {$c(0) - 0.115}] [expr {$y_s - 0.145}] [expr {$c(0) + 0.115}] [expr {$y_s + 0.145}]

# CIN: a pad on the lower bar near column 11, li1 over the track points 0.85 and 1.19
set cin [expr {0.23 + 0.46 * round(($c(11) - 0.23) / 0.46)}]
# li1 0.17 clear of column 10 and of the inverter's VGND contact
if {$cin < $c(10) + 0.34 - 1e-9 || $cin > $c(12) - 0.314 + 1e-9} {
    error "$cell: no track x for CIN between columns 10 and 12"
}
tpl::pcon $cin $y_lo v
tpl::li_v $cin [expr {0.85 - 0.085}] [expr {1.19 + 0.085}]

# ports in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM
tpl::pin A 1 $core::grid(A) 1.53 input
tpl::pin B 2 $core::grid(B) 1.19 input
tpl::pin CIN 3 $cin 1.19 input
tpl::power_pins 4 5 6 7
set cout [tpl::reach $c(3) 1.105 1.615 1]
tpl::pin COUT 8 $cout 1.19 output
set sum [tpl::reach $c(1) 1.105 1.615 1]
tpl::pin SUM 9 $sum 1.19 output

tpl::finish "make build/mag/$cell.mag"
quit -noprompt
