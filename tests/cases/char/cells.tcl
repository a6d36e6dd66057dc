supply_range VDD 3.0 3.6
supply_range VDDL 1.08 1.32

cell shifter_case {
    input A VDDL
    output Y VDD A
    level_shifter LH
}

cell isolation_case {
    input A VDD
    input ISO VDD
    output Y VDD {A & !ISO}
    isolation ISO
}
