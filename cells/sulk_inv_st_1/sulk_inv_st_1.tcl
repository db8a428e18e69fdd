set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. sizing sizes_of.tcl]

lassign [row_of sulk_inv_st_1 {{MN1 MN2} MN3}] wn lns
lassign [row_of sulk_inv_st_1 {{MP1 MP2} MP3}] wp lps
lassign $lns ln lnf
lassign $lps lp lpf
# the feedback devices' gates take their own lengths
set gl [dict create 0 [list n $lnf p $lnf] 1 [list n $lnf p $lnf] 6 [list n $lpf p $lpf] 7 [list n $lpf p $lpf]]
tpl::begin sulk_inv_st_1 {to 8} [list n $ln p $lp] {} $gl
for {set i 0} {$i <= 8} {incr i} { set c($i) [tpl::col $i]; set g($i) [tpl::gate $i] }

# columns 0..8, gates between them:
#   nfet  0 nx |Y| 1 VPWR |Y| 2 nx |A| 3 VGND |A| 4 nx |A| 5 Y |A| 6 nx
#   pfet                      2 px |A| 3 VPWR |A| 4 px |A| 5 Y |A| 6 px |Y| 7 VGND |Y| 8 px
# Each feedback device sits where the other row is empty, so its supply reaches the far rail on
# li1; nx and px link their contacts on met1 over the rows.
tpl::strip n 0 $wn {c g c g c g c g c g c g c}
tpl::strip p 2 $wp {c g c g c g c g c g c g c}
lassign [tpl::rows $wn $wp] ntop pbot nlo nhi plo phi gn gp

# heights in the channel
set y_yl [expr {max(1.00, $ntop + 0.19 + 0.085)}]
set y_yr 1.16
set y_a  [expr {min(1.53, $pbot - 0.19 - 0.085)}]

# Y gates of the nfet feedback: a pad on g1 above the nfet row
set pl [expr {$g(1) + 0.01}]
tpl::pcon $pl $y_yl v
tpl::rect poly [tpl::gedge 0 -1] [expr {$y_yl - 0.165}] [expr {$pl + 0.135}] [expr {$y_yl + 0.165}]
foreach i {0 1} { tpl::gate_v $i $gn $y_yl }

# A gates, full height, joined under the A pin
foreach i {2 3 4 5} { tpl::gate_v $i $gn $gp }
tpl::poly_h $y_a [tpl::gedge 2 -1] [tpl::gedge 5 1]
tpl::pcon $c(3) $y_a h

# Y gates of the pfet feedback: a pad on g6 below the pfet row
set pr [expr {$g(6) - 0.03}]
tpl::pcon $pr $y_yr v
tpl::rect poly [expr {$pr - 0.135}] [expr {$y_yr - 0.165}] [tpl::gedge 7 1] [expr {$y_yr + 0.165}]
foreach i {6 7} { tpl::gate_v $i $y_yr $gp }

# supplies: VPWR of MN3 beside its column, VGND of MP3 beside its column
tpl::rect locali [expr {$c(1) - 0.185}] $nlo [expr {$c(1) + 0.085}] $nhi
tpl::rect locali [expr {$c(1) - 0.185}] [expr {$nhi - 0.17}] [expr {$c(1) - 0.015}] $tpl::H
tpl::to_vgnd $c(3) $nhi
tpl::to_vpwr $c(3) $plo
tpl::rect locali [expr {$c(7) - 0.085}] $plo [expr {$c(7) + 0.185}] $phi
tpl::rect locali [expr {$c(7) + 0.015}] 0 [expr {$c(7) + 0.185}] [expr {$plo + 0.17}]

# Y: the output column and both feedback pads
tpl::li_v $c(5) $nlo $phi
tpl::li_h $y_yl [expr {$pl - 0.085}] $c(5)
tpl::li_h $y_yr $c(5) [expr {$pr + 0.085}]

# A: a bar over two track points from the one left of its pad
set ga [expr {0.23 + 0.46 * floor(($c(3) - 0.23) / 0.46 + 1e-9)}]
tpl::li_h $y_a [expr {$ga - 0.085}] [expr {$ga + 0.545}]
set gy [tpl::reach $c(5) [expr {$y_yr - 0.085}] [expr {$y_a + 0.085}] 1]

# nx and px
tpl::jumper $tpl::JN [list $c(0) $c(2) $c(4) $c(6)]
tpl::jumper $tpl::JP [list $c(2) $c(4) $c(6) $c(8)]

# ports in the kit's order: A VGND VNB VPB VPWR Y
tpl::pin A 1 $ga $y_a input
tpl::power_pins 2 3 4 5
tpl::pin Y 6 $gy $y_a output

tpl::finish "make build/mag/sulk_inv_st_1.mag"
quit -noprompt
