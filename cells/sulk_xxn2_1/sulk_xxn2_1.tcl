set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. tech xor_core.tcl]
source [file join $here .. .. sizing sizes_of.tcl]

set cell sulk_xxn2_1
lassign [core::sizes $cell 0 7] wn wp gl
tpl::begin $cell {to 16} [dict get $gl 0] {5 10} $gl
# X = !xn, X_N = !xo
core::draw 0 $wn $wp 7

# ports in the kit's order: A B VGND VNB VPB VPWR X X_N
tpl::pin A 1 $core::grid(A) 1.53 input
tpl::pin B 2 $core::grid(B) 1.19 input
tpl::power_pins 3 4 5 6
tpl::pin X 7 $core::grid(Y) 1.53 output
tpl::pin X_N 8 $core::grid(Z) 1.53 output

tpl::finish "make build/mag/$cell.mag"
quit -noprompt
