# OpenROAD side of checks/pin_access.tcl: PA_MODE survey or access, inputs in PA_* variables
proc fail {msg} {
    puts "PA_ERROR $msg"
    exit 1
}

foreach name {PA_MODE PA_TECH_LEF PA_KIT_LEF PA_LEF PA_MACRO} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set macro $::env(PA_MACRO)
set db [ord::get_db]

# libraries
read_lef $::env(PA_TECH_LEF)
read_lef $::env(PA_KIT_LEF)
set kit_lib [lindex [$db getLibs] end]
# the kit's cells are checked from the merged LEF as read, not read twice
if {[file normalize $::env(PA_LEF)] eq [file normalize $::env(PA_KIT_LEF)]} {
    set master [$kit_lib findMaster $macro]
} else {
    set known [$db getLibs]
    read_lef $::env(PA_LEF)
    set master NULL
    foreach lib [$db getLibs] {
        if {$lib ni $known && $master eq "NULL"} { set master [$lib findMaster $macro] }
    }
    if {$master ne "NULL" && [$kit_lib findMaster $macro] ne "NULL"} {
        fail "MACRO $macro is also a kit cell; check it from $::env(PA_KIT_LEF)"
    }
}
if {$master eq "NULL"} { fail "no MACRO $macro in $::env(PA_LEF)" }

if {$::env(PA_MODE) eq "survey"} {
    set site NULL
    foreach lib [$db getLibs] {
        if {$site eq "NULL"} { set site [$lib findSite unithd] }
    }
    if {$site eq "NULL"} { fail "no SITE unithd in the platform's LEFs" }
    puts "PA_DBU [$db getDbuPerMicron]"
    puts "PA_SITE [$site getWidth] [$site getHeight]"
    puts "PA_SIZE [$master getWidth] [$master getHeight]"
    foreach mterm [$master getMTerms] {
        puts "PA_PIN [$mterm getName] [$mterm getSigType]"
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                set layer [$box getTechLayer]
                if {$layer ne "NULL" && [$layer getName] eq "met1"} {
                    puts "PA_MET1 [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
                }
            }
        }
    }
    foreach box [$master getObstructions] {
        set layer [$box getTechLayer]
        if {$layer ne "NULL" && [$layer getName] eq "met1"} {
            puts "PA_MET1 [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
    }
    puts "PA_END"
    exit 0
}

if {$::env(PA_MODE) ne "access"} { fail "PA_MODE $::env(PA_MODE) is neither survey nor access" }
foreach name {PA_DEF PA_TRACKS PA_INST PA_PIN} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}

# placement and tracks
read_def $::env(PA_DEF)
source $::env(PA_TRACKS)
set_routing_layers -signal met1-met5

# a pin with no access point stops pin_access here with DRT-0073
pin_access

set inst [[ord::get_db_block] findInst $::env(PA_INST)]
if {$inst eq "NULL"} { fail "no instance $::env(PA_INST) in $::env(PA_DEF)" }
set iterm [$inst findITerm $::env(PA_PIN)]
if {$iterm eq "NULL"} { fail "no terminal $::env(PA_INST)/$::env(PA_PIN)" }
puts "PA_ACCESS $::env(PA_INST)/$::env(PA_PIN) [llength [$iterm getPrefAccessPoints]]"
exit 0
