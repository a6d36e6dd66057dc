supply_range VDD 3.0 3.6
supply_range VDDL 1.08 1.32

cell tap {
    physical tap
}

cell fill {
    physical fill
}

cell inv_x1 {
    input A VDD
    output Y VDD {!A}
}

cell lsup_x1 {
    input A VDDL
    output Y VDD {A}
    level_shifter LH
}

cell lsdn_x1 {
    input A VDD
    output Y VDDL {A}
    level_shifter HL
}

cell isolo_x1 {
    input A VDD
    input ISO VDD
    output Y VDD {A&!ISO}
    isolation ISO
}
