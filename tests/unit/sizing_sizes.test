package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing modules.tcl]
set sizes_file [file join $root sizing sizes.tcl]
set tmp [file join $root build test sizing_sizes]
file mkdir $tmp

# device -> {W L} of a netlist's X lines
proc cdl_sizes {file} {
    if {![file readable $file]} {error "$file: missing"}
    set h [open $file]; set text [read $h]; close $h
    set d [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s} $line -> dev]} continue
        if {![regexp { W=([0-9.]+) } $line -> w] || ![regexp { L=([0-9.]+) } $line -> l]} {
            error "$file: no W= or L= on device $dev"
        }
        if {[dict exists $d $dev]} {error "$file: device $dev twice"}
        dict set d $dev [list $w $l]
    }
    if {[dict size $d] == 0} {error "$file: no device"}
    return $d
}

# differences between the sizes and the netlist, both ways
proc compare {cell want} {
    global root
    set got [cdl_sizes [file join $root cells $cell $cell.cdl]]
    set diffs {}
    dict for {dev wl} $want {
        if {![dict exists $got $dev]} {lappend diffs "$dev: not in the netlist"; continue}
        lassign [dict get $got $dev] w l
        if {$w != [dict get $wl W] || $l != [dict get $wl L]} {
            lappend diffs "$dev: W=$w L=$l drawn, sizes.tcl W=[dict get $wl W] L=[dict get $wl L]"
        }
    }
    dict for {dev wl} $got {
        if {![dict exists $want $dev]} {lappend diffs "$dev: drawn, not in sizes.tcl"}
    }
    return $diffs
}

test sizing_sizes-cdl-parse {the CDL reader takes W and L of every device (a kit-style line)} -body {
    set f [file join $tmp x.cdl]
    set h [open $f w]
    puts $h ".subckt x A Y\nXMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.18 nf=1 ad='W'\n+ ps='2*W'\n.ends"
    close $h
    cdl_sizes $f
} -result {MP1 {1.18 0.15}}
test sizing_sizes-cdl-garbled {a device line without W is an error} -body {
    set f [file join $tmp y.cdl]
    set h [open $f w]; puts $h "XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 nf=1"; close $h
    cdl_sizes $f
} -returnCodes error -match glob -result {*no W= or L=*}

test sizing_sizes-file {sizing/sizes.tcl exists and reads (make sizing; make sizing-views)} -body {
    if {![file readable $sizes_file]} {error "$sizes_file: missing"}
    set SIZES {}
    source $sizes_file
    expr {[dict size $SIZES] > 0}
} -result 1

set SIZES {}
if {[file readable $sizes_file] && [catch {source $sizes_file} msg]} {set SIZES {}}

# every cell with a netlist, every cell sizes.tcl holds, and every cell modules.tcl names
set cells [lmap f [glob -nocomplain -directory [file join $root cells] */*.cdl] {
    set c [file rootname [file tail $f]]
    expr {[file tail [file dirname $f]] eq $c ? $c : [continue]}
}]
foreach a $modules::ADDERS {
    set e [modules::entry $a]
    if {[dict get $e status] eq "ready"} {lappend cells [dict get $e cell]}
}
lappend cells {*}$modules::MODULE1_CELLS {*}[dict keys $modules::BASE] {*}[dict keys $SIZES]
set cells [lsort -unique $cells]
test sizing_sizes-cells {the five central cells are compared} -body {
    lmap c {sulk_fa_hlm4_1 sulk_fa_hyb_1 sulk_xxn2_1 sulk_ha_1 sulk_inv_st_1} {
        expr {$c in $cells ? [continue] : $c}
    }
} -result {}
foreach cell $cells {
    test sizing_sizes-$cell "every device of $cell's schematic netlist draws sizes.tcl's W and L" -body {
        if {![dict exists $SIZES $cell]} {error "sizes.tcl has no $cell"}
        compare $cell [dict get $SIZES $cell]
    } -result {}
}

cleanupTests
