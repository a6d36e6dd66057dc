set block [ord::get_db_block]
foreach {name type} {VDD POWER VDDL POWER VSS GROUND} {
    if {[$block findNet $name] eq "NULL"} {
        set net [odb::dbNet_create $block $name]
        $net setSpecial
        $net setSigType $type
    }
}

# Both libraries name a supply VDD, so the net is chosen by the library of
# each instance's master and never by the pin name alone.
set supply_nets {
    mostrand {VDD VDD VDDL VDDL VSS VSS}
    sg13g2_stdcell {VDD VDDL VSS VSS}
}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set library [[$master getLib] getName]
    if {![dict exists $supply_nets $library]} {
        error "instance [$inst getName] of [$master getName] is from library $library, neither mostrand nor sg13g2_stdcell"
    }
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] in {POWER GROUND}} {
            set pin [[$iterm getMTerm] getName]
            $iterm connect [$block findNet [dict get $supply_nets $library $pin]]
            $iterm setSpecial
        }
    }
}
