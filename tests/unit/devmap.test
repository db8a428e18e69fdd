package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing devmap_read.tcl]
set tmp [file join $root build test devmap]
file delete -force $tmp
file mkdir $tmp
proc writef {f s} {set h [open $f w]; puts -nonewline $h $s; close $h}

# print answers
set NAMES {v01#branch @m.x01.msky130_fd_pr__nfet_01v8[igidl]}
set GOOD "ngspice 12 -> print v01#branch @m.x01.msky130_fd_pr__nfet_01v8\[igidl\]
v01#branch = -1.463552e-12
@m.x01.msky130_fd_pr__nfet_01v8\[igidl\] = 0.000000e+00
"
test print-good {each asked value once, prompts and blank lines passed over} -body {
    set v [devmap::parse_print $GOOD $NAMES]
    list [dict get $v v01#branch] [dict get $v {@m.x01.msky130_fd_pr__nfet_01v8[igidl]}] [dict size $v]
} -result {-1.463552e-12 0.000000e+00 2}
test print-garbled {a garbled value fails} -body {
    devmap::parse_print [string map {-1.463552e-12 -1.46x552e-12} $GOOD] $NAMES
} -returnCodes error -match glob -result {'v01#branch' is not a number*}
test print-nan {nan is not a number} -body {
    devmap::parse_print [string map {-1.463552e-12 nan} $GOOD] $NAMES
} -returnCodes error -match glob -result {'v01#branch' is not a number*}
test print-missing {a missing value fails} -body {
    devmap::parse_print $GOOD [concat $NAMES v02#branch]
} -returnCodes error -result {no value for 'v02#branch'}
test print-unparsed {a line that is no answer fails} -body {
    devmap::parse_print "$GOOD\nWarning from checkvalid: vector v02#branch is not available or has zero length.\n" $NAMES
} -returnCodes error -match glob -result {unparsed line: Warning from checkvalid*}
test print-twice {a value answered twice fails} -body {
    devmap::parse_print "$GOOD\nv01#branch = 1e-12\n" $NAMES
} -returnCodes error -result {'v01#branch' answered twice}
test print-unasked {an unasked value fails} -body {
    devmap::parse_print "$GOOD\nv09#branch = 1e-12\n" $NAMES
} -returnCodes error -result {unasked value 'v09#branch'}

# op answers
set OP "ngspice 5 -> op
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
"
test op-good {one point at the asked temperature} -body {devmap::parse_op $OP 100} -result 100.000000
test op-temperature {another temperature fails} -body {
    devmap::parse_op $OP 25
} -returnCodes error -result {op ran at 100.000000 C, not 25 C}
test op-unparsed {a warning fails} -body {
    devmap::parse_op "$OP\nWarning: singular matrix:  check node m.x33.msky130_fd_pr__pfet_01v8_hvt#source\n" 100
} -returnCodes error -match glob -result {unparsed line: Warning: singular matrix*}
test op-none {no analysis line fails} -body {
    devmap::parse_op "ngspice 5 -> op\n" 100
} -returnCodes error -result {op: no analysis line}
test op-rows {more than one point fails} -body {
    devmap::parse_op [string map {"Rows : 1" "Rows : 2"} $OP] 100
} -returnCodes error -result {op: '2' data rows, want 1}

# show answers
set SHOW "ngspice 9 -> show m.x01.msky130_fd_pr__nfet_01v8 : leff weff
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x01.msky130_fd_pr__
      model  x01:nshort_model.47
       leff            1.56136e-07
       weff            3.76282e-07
"
test show-good {bin and values} -body {
    devmap::parse_show $SHOW x01 {leff weff}
} -result {model nshort_model.47 leff 1.56136e-07 weff 3.76282e-07}
test show-other {the bin of another instance fails} -body {
    devmap::parse_show $SHOW x02 {leff weff}
} -returnCodes error -result {show: model 'x01:nshort_model.47' is not of x02}
test show-missing {a missing value fails} -body {
    devmap::parse_show $SHOW x01 {leff weff vth}
} -returnCodes error -result {show: no vth for x01}
test show-garbled {a value of dashes fails} -body {
    devmap::parse_show [string map {1.56136e-07 ---------} $SHOW] x01 {leff weff}
} -returnCodes error -match glob -result {show: 'leff' is not a number*}

# option listing
test gmin-good {gmin from the listing} -body {
    devmap::option_gmin "Conductances:\ngmin     (devices)  = 1e-17\ndiaggmin (stepping) = 0\n"
} -result 1e-17
test gmin-none {no gmin line fails} -body {
    devmap::option_gmin "Conductances:\ndiaggmin (stepping) = 0\n"
} -returnCodes error -result {option listing: 0 gmin lines, want 1}

# bins
set CARDS {
* two lengths by two widths, as the kit orders them
.subckt dev d g s b
.param l = 1 w = 1
Mdev d g s b nch l = {l} w = {w}
.ends
.model nch.1 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5 binunit = 2
+ agidl = 1E-9 lagidl = 1E-16 wagidl = -2E-16 pagidl = 1E-23
.model nch.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
.model nch.3 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7 wmax = 5.5E-7
.model nch.4 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
+ agidl = {sw_agidl}
}
set BINS [devmap::read_bins $CARDS nch]
proc held {l w} {devmap::bin_names [devmap::bins_of $::BINS $l $w]}

test bins-read {every card in file order} -body {devmap::bin_names $BINS} -result {nch.1 nch.2 nch.3 nch.4}
test bins-subckt {the model the subcircuit's MOSFET names} -body {devmap::subckt_model $CARDS dev} -result nch
test bins-inside {a finger inside one bin} -body {held 0.16 0.42} -result nch.4
test bins-edge {on a shared bound both bins hold it} -body {
    list [held 0.18 0.42] [devmap::edges $BINS 0.18 0.42]
} -result {{nch.3 nch.4} l}
test bins-past {a finger just past a bound lands in the next bin} -body {
    list [held 0.1811 0.42] [held 0.1789 0.42] [held 0.16 0.5511] [held 0.16 0.5489]
} -result {nch.3 nch.4 nch.2 nch.4}
test bins-tolerance {within ngspice's 1 nm of a bound both bins still hold it} -body {
    held 0.1805 0.42
} -result {nch.3 nch.4}
test bins-corner {a finger on both bounds is held by four bins} -body {
    list [held 0.18 0.55] [devmap::edges $BINS 0.18 0.55]
} -result {{nch.1 nch.2 nch.3 nch.4} {l w}}
test bins-outside {a finger no bin holds fails} -body {
    held 0.30 0.42
} -returnCodes error -result {no bin holds L 0.30 W 0.42}
test bins-garbled {a card without a plain bound fails} -body {
    devmap::read_bins ".model nch.1 nmos\n+ lmin = 1.5E-7 lmax = {lx} wmin = 4.2E-7 wmax = 5.5E-7\n" nch
} -returnCodes error -result {nch.1: no plain lmax}
test bins-empty {an empty range fails} -body {
    devmap::read_bins ".model nch.1 nmos\n+ lmin = 1.8E-7 lmax = 1.5E-7 wmin = 4.2E-7 wmax = 5.5E-7\n" nch
} -returnCodes error -result {nch.1: empty range}
test bins-two-mosfets {a subcircuit with two MOSFETs fails} -body {
    devmap::subckt_model ".subckt dev d g s b\nM1 d g s b nch\nM2 d g s b nch\n.ends\n" dev
} -returnCodes error -result {subckt dev: 2 MOSFETs, want 1}

test sized-terms {agidl with its L, W and L W terms (binunit 2: metres)} -body {
    format %.6g [devmap::sized [lindex $BINS 0] agidl 2e-7 5e-7]
} -result [format %.6g [expr {1e-9 + 1e-16 / 2e-7 - 2e-16 / 5e-7 + 1e-23 / (2e-7 * 5e-7)}]]
test sized-default {a missing parameter takes the default} -body {
    expr {[devmap::sized [lindex $BINS 1] bgidl 2e-7 5e-7 2.3e9] == 2.3e9}
} -result 1
test sized-expression {an expression is refused} -body {
    devmap::sized [lindex $BINS 3] agidl 2e-7 5e-7
} -returnCodes error -match glob -result {nch.4: agidl is not a plain number*}

# the least of unequal values, both orders
test least-first {the least value first} -body {devmap::least {0.18 3e-15 0.15 3e-14}} -result 0.18
test least-second {the least value second} -body {devmap::least {0.15 3e-14 0.18 3e-15}} -result 0.18
test least-garbled {a value that is not a number fails} -body {
    devmap::least {0.15 3e-14 0.18 x}
} -returnCodes error -result {least: 'x' of 0.18 is not a number}
test least-empty {no values fails} -body {devmap::least {}} -returnCodes error -match glob -result {least: want*}

# includes
test find-subckt {through a .lib section and two includes, each relative to its folder} -body {
    file mkdir $tmp/a/b
    writef $tmp/top.lib ".lib tt\n.include a/one.spice\n.endl tt\n.lib ss\n.include a/none.spice\n.endl ss\n"
    writef $tmp/a/one.spice ".param x = 1\n.include \"b/two.spice\"\n"
    writef $tmp/a/b/two.spice $CARDS
    lassign [devmap::find_subckt $tmp/top.lib tt dev] file text
    list [file tail $file] [devmap::subckt_model $text dev]
} -result {two.spice nch}
test find-subckt-missing {a missing include fails} -body {
    devmap::find_subckt $tmp/top.lib ss dev
} -returnCodes error -match glob -result {cannot read *none.spice}
test lib-section {a section without .endl fails} -body {
    devmap::lib_includes ".lib tt\n.include a.spice\n" tt
} -returnCodes error -result {no section 'tt' closed by .endl}

# the kit's own cards: the map's 0.42 um nfet at L 0.18 sits on a bound
test kit-bins {the 0.42 um nfet finger at L 0.18 and just past it, from the kit's model file} -body {
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    lassign [devmap::find_subckt $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt sky130_fd_pr__nfet_01v8] file text
    set bins [devmap::read_bins $text [devmap::subckt_model $text sky130_fd_pr__nfet_01v8]]
    list [devmap::bin_names [devmap::bins_of $bins 0.18 0.42]] [devmap::bin_names [devmap::bins_of $bins 0.182 0.42]]
} -result {{nshort_model.47 nshort_model.48} nshort_model.47}

cleanupTests
