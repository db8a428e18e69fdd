set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech xor_core.tcl]
source [file join $here .. .. sizing sizes_of.tcl]

set cell sulk_ha_1
set p0 8
lassign [core::sizes $cell $p0 5] wn wp gl
lassign [row_of $cell {MN10 MN9 MN8}] wn_own lns
lassign [row_of $cell {MP10 MP9 MP8}] wp_own lps
if {$wn_own != $wn || $wp_own != $wp} { error "$cell: the NAND and COUT inverter are drawn at the core's finger widths" }
foreach gates {{0 1} {3 4} {5 6}} ln $lns lp $lps {
    foreach i $gates { dict set gl $i [list n $ln p $lp] }
}
tpl::begin $cell {to 22} [dict get $gl 0] {3 8 13 18} $gl
core::draw $p0 $wn $wp 5
for {set i 0} {$i <= 8} {incr i} { set c($i) [tpl::col $i]; set g($i) [tpl::gate $i] }

# COUT inverter and NAND left of the core (SUM = !xn):
#   0..2  nfet VGND |nd| COUT |nd| VGND              pfet VPWR |nd| COUT |nd| VPWR
#   3..7  nfet n2 |B| VGND |B| n2 |A| nd |A| n2      pfet nd |B| VPWR |B| nd |A| VPWR |A| nd
# The NAND's A gates share the bar of the core's first A gates; B runs on li1 from the core's B
# column to a pad between the NAND's B gates. nd's nfet contact joins the rest on met1.
set row5 {c g c g c g c g c}
foreach k {n p} w [list $wn $wp] {
    tpl::strip $k 0 $w {c g c g c}
    tpl::strip $k 3 $w $row5
}
lassign [tpl::rows $wn $wp] ntop pbot nlo nhi plo phi gn gp
set y_b [expr {max(1.24, $nhi + 0.595)}]

# poly: nd gates with a pad at 2; B gates with a pad at 4; A gates on the core's A bar
foreach i {0 1 3 4 5 6} { tpl::gate_v $i $gn $gp }
tpl::poly_h $core::y_hi [tpl::gedge 0 -1] $c(2)
tpl::pcon $c(2) $core::y_hi h
tpl::pcon $c(4) $y_b h
tpl::poly_h $core::y_a [tpl::gedge 5 -1] [tpl::gedge $p0 1]

# COUT inverter
foreach i {0 2} { tpl::to_vgnd $c($i) $nhi; tpl::to_vpwr $c($i) $plo }
tpl::li_v $c(1) $nlo $phi
# NAND: n2 on a bar over its nfet contacts, nd under its pfet contacts and down column 2
tpl::bar n $wn {3 5 7}
set pbar [tpl::bar p $wp {3 5 7}]
tpl::li_h $pbar [expr {$c(2) - 0.085}] $c(3)
tpl::to_vgnd $c(4) $nhi
foreach i {4 6} { tpl::to_vpwr $c($i) $plo }
tpl::li_v $c(2) [expr {$nhi + 0.17}] $pbar
tpl::rect locali [expr {$c(2) - 0.165}] [expr {$core::y_hi - 0.085}] [expr {$c(2) + 0.165}] $pbar
set y_nd [expr {$nhi + 0.17 + 0.085}]
tpl::jumper $tpl::JN [list $c(6)]
tpl::rect metal1 [expr {$c(2) - 0.07}] [expr {$tpl::JN - 0.07}] $c(6) [expr {$tpl::JN + 0.07}]
tpl::rect metal1 [expr {$c(2) - 0.07}] $tpl::JN [expr {$c(2) + 0.07}] $y_nd
tpl::jumper $y_nd [list $c(2)]
# B: from the core's B column to the NAND's pad
tpl::li_h $y_b [expr {$c(4) - 0.165}] [lindex $core::bjog 1]

# ports in the kit's order: A B VGND VNB VPB VPWR COUT SUM
tpl::pin A 1 $core::grid(A) 1.53 input
tpl::pin B 2 $core::grid(B) 1.19 input
tpl::power_pins 3 4 5 6
set cout [tpl::reach $c(1) 1.105 1.615 -1]
tpl::pin COUT 7 $cout 1.53 output
tpl::pin SUM 8 $core::grid(Y) 1.53 output

tpl::finish "make build/mag/$cell.mag"
quit -noprompt
