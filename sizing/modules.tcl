# each adder as the sizing study sees it; size.tcl refuses an entry that is not ready
namespace eval modules {
    variable ADDERS {hlm4 hyb}
    # cells that hold module1 (MP1-5, MN1-5) and the study their widths come from
    variable MODULE1_CELLS {sulk_xxn2_1 sulk_ha_1}
    variable MODULE1_FROM hlm4
    variable A
}

# devices no study sizes yet; the merge gives them module1's nfet and pfet of MODULE1_FROM
set modules::BASE {
    sulk_inv_st_1 {MP1 p MP2 p MP3 p MN1 n MN2 n MN3 n}
    sulk_xxn2_1   {MP6 p MP7 p MN6 n MN7 n}
    sulk_ha_1     {MP6 p MP8 p MP9 p MP10 p MN6 n MN8 n MN9 n MN10 n}
}

# module1, the Hybrid full-swing XOR/XNOR, and the nodes every adder has
set modules::M1_DEVICES {
    MP1 {m1 p} MP2 {m1 p} MP3 {m1 p} MP4 {m1 p} MP5 {m1 p}
    MN1 {m1 n} MN2 {m1 n} MN3 {m1 n} MN4 {m1 n} MN5 {m1 n}
}
set modules::COMMON_NODES {
    sum  {sum      {$a ^ $b ^ $c}                 out}
    cout {cout     {($a & $b) | ($c & ($a ^ $b))} out}
    xo   {x1.xo    {$a ^ $b}                      xx}
    xn   {x1.xn    {!($a ^ $b)}                   xx}
}

# hlm4. devices: device -> {module type}, every device of the netlist. nodes: key -> {ngspice
# name, expected value as a Tcl expr of $a $b $c, role out|mod|xx}. An unstudied module keeps
# the floor widths.
dict set modules::A hlm4 cell sulk_fa_hlm4_1
dict set modules::A hlm4 status ready
dict set modules::A hlm4 devices [dict merge $modules::M1_DEVICES {
    MP21 {m2 p} MP22 {m2 p} MP23 {m2 p} MP24 {m2 p}
    MN21 {m2 n} MN22 {m2 n} MN23 {m2 n} MN24 {m2 n}
    MP30 {ci p} MN30 {ci n}
    MN31 {m3 n} MP31 {m3 p} MN32 {m3 n} MP32 {m3 p} MP33 {m3 p} MN33 {m3 n}
    MN41 {m4 n} MP41 {m4 p} MN42 {m4 n} MP42 {m4 p} MP43 {m4 p} MN43 {m4 n}
}]
dict set modules::A hlm4 modules {
    m1 {kind xor    nodes {xo xn}  studied 1}
    m2 {kind static nodes {nd nr}  studied 1}
    m3 {kind tg     nodes {sum}    studied 1}
    m4 {kind tg     nodes {cout}   studied 1}
    ci {kind static nodes {cb}     studied 0}
}
dict set modules::A hlm4 nodes [dict merge $modules::COMMON_NODES {
    nd   {x1.nd    {!($a & $b)}              mod}
    nr   {x1.nr    {!($a | $b)}              mod}
    cb   {x1.cb    {!$c}                     mod}
}]
dict set modules::A hlm4 against {m2 m3}
# the paper's ratios, printed beside the study's and never used as targets
dict set modules::A hlm4 paper {m1 4:3 m2 5:4 m3 4:3}

# hyb: m2 is the SUM module (transmission gates P6/N6 and P7/N7 on xo/xn, then the SUM
# inverter), m3 the carry module (clocked inverters P8/N8 and P9/N9, then the COUT inverter).
# module1 and module3 form the critical path, so m3 is scaled first.
dict set modules::A hyb cell sulk_fa_hyb_1
dict set modules::A hyb status ready
dict set modules::A hyb devices [dict merge $modules::M1_DEVICES {
    MP10 {ci p} MN10 {ci n}
    MN6 {m2 n} MP6 {m2 p} MN7 {m2 n} MP7 {m2 p} MP11 {m2 p} MN11 {m2 n}
    MP8 {m3 p} MN8 {m3 n} MP9 {m3 p} MN9 {m3 n} MP12 {m3 p} MN12 {m3 n}
    MP13 {m3 p} MN13 {m3 n} MP14 {m3 p} MN14 {m3 n}
}]
dict set modules::A hyb modules {
    m1 {kind xor    nodes {xo xn} studied 1}
    m2 {kind tg     nodes {sum}   studied 1}
    m3 {kind static nodes {cout}  studied 1}
    ci {kind static nodes {cb}    studied 0}
}
dict set modules::A hyb nodes [dict merge $modules::COMMON_NODES {
    cb   {x1.cb {!$c}                          mod}
}]
dict set modules::A hyb against {m3 m2}
dict set modules::A hyb paper {m1 4:3 m2 5:4 m3 4:3}

proc modules::entry {adder} {
    variable A
    if {![dict exists $A $adder]} {error "modules: no adder '$adder' (have: [dict keys $A])"}
    return [dict get $A $adder]
}

# the entry, checked
proc modules::ready {adder} {
    set e [entry $adder]
    if {[dict get $e status] ne "ready"} {
        error "modules: adder '$adder' is a [dict get $e status] entry in sizing/modules.tcl; fill it in first"
    }
    set mods [dict get $e modules]
    dict for {dev mt} [dict get $e devices] {
        lassign $mt m t
        if {![dict exists $mods $m]} {error "modules: $adder $dev: no module '$m'"}
        if {$t ni {n p}} {error "modules: $adder $dev: type '$t' is not n or p"}
    }
    dict for {m spec} $mods {
        foreach k [dict get $spec nodes] {
            if {![dict exists [dict get $e nodes] $k]} {error "modules: $adder $m: no node '$k'"}
        }
        if {[dict get $spec kind] ni {xor static tg}} {error "modules: $adder $m: kind [dict get $spec kind]"}
    }
    if {![dict exists $mods m1] || [dict get $mods m1 kind] ne "xor"} {
        error "modules: $adder: module m1 must be the xor module"
    }
    foreach m [dict get $e against] {
        if {![dict exists $mods $m] || $m eq "m1"} {error "modules: $adder: 'against' names '$m'"}
    }
    return $e
}

# BASE, checked: types n or p, and no module1 device of a cell that takes module1
proc modules::base {} {
    variable BASE
    variable MODULE1_CELLS
    variable M1_DEVICES
    dict for {cell devs} $BASE {
        if {[llength $devs] % 2} {error "modules: BASE $cell: not a list of device and type"}
        foreach {dev t} $devs {
            if {$t ni {n p}} {error "modules: BASE $cell $dev: type '$t' is not n or p"}
            if {$cell in $MODULE1_CELLS && [dict exists $M1_DEVICES $dev]} {
                error "modules: BASE $cell $dev: a module1 device, sized by the study"
            }
        }
    }
    return $BASE
}
