# mostrand

mostrand is a library of thick-oxide row cells for the IHP SG13G2 kit, for the boundary between the 1.2 V core and the 3.3 V periphery of a monolithic pixel read-out chip. Its cells are to carry every signal that crosses that boundary, shift its level and isolate an unpowered side. Today the library holds a tap, a fill cell, an inverter, one up-shifter, lsup_x1, which keeps its output while the 1.2 V supply is off, one down-shifter, lsdn_x1, and the isolation cell isolo_x1, which clamps its output low while ISO is high.

Status: in the clean-clone CI run at 8695384, tap, fill, inv_x1, lsup_x1, lsdn_x1 and isolo_x1 pass drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt in `signoff run signoff/mostrand.toml`, and the project's hardening deck and template check. The central block of those cells (doc/block.rst) passes routed and its gate-level test. lsup_x1 meets its hold, cold contention, toggle and supply-order rows, lsdn_x1 its contention and supply-order rows, the three cells their critical-charge rows (doc/hardening.rst), and the five planted faults (feedback, ring, A and ISO, VDDL on Metal1, the block's VDDL straps) are caught. That run ends in `SIGNOFF OPEN` and not `SIGNOFF PASS`, so nothing is signed off yet. lsup_x1 misses its 1 nA stretch row for the hold current. The other six cells, the full demonstrator, the power-aware models and the isolation benches are not built, and signoff/pending lists each of them with its reason. The toggle bench runs on lsup_x1 only, and its run on lsup_x4 waits for that cell.

Each cell is drawn by a Tcl procedure in Magic 8.3 that calls the kit's device generators. The cells share the site `mostrand_hv`, 0.48 um wide and 6.72 um high. VDD (3.3 V) and VSS are Metal1 rails on the top and bottom edges, and VDDL (1.2 V) is a Metal2 rail that runs through every cell.

## Cells

| cell | function | input domain | output domain |
|---|---|---|---|
| tap | NWell and substrate ties, end cap of every row | none | none |
| fill | row continuity | none | none |
| tie | constant outputs HI and LO | none | VDD |
| inv_x1 | `Y = !A` | VDD | VDD |
| inv_x4 | `Y = !A`, four fingers | VDD | VDD |
| buf_x2 | `Y = A` | VDD | VDD |
| lsup_x1 | `Y = A`, level shifter up | VDDL | VDD |
| lsdn_x1 | `Y = A`, level shifter down | VDD | VDDL |
| isolo_x1 | `Y = A & !ISO`, clamps low | VDD | VDD |
| isohi_x1 | `Y = A \| ISO`, clamps high | VDD | VDD |
| lsupen_x1 | `Y = A & EN`, level shifter up with enable | VDDL for A, VDD for EN | VDD |
| lsup_x4 | `Y = A`, level shifter up for the serial lane | VDDL | VDD |

tap, fill, inv_x1, lsup_x1, lsdn_x1 and isolo_x1 are drawn and characterised so far. The other cells stand in signoff/pending until they land.

## Using the views

A flow takes these files. The GDS is not in the repository, and `make mag` writes it.

| file | view |
|---|---|
| `lef/site.lef`, `lef/mostrand.lef` | the site `mostrand_hv` and the cell macros, read after the kit's technology LEF |
| `lib/mostrand_typ_3p30v_1p20v_25c.lib`, `lib/mostrand_slow_3p00v_1p08v_125c.lib` | timing, power and supply attributes at the typical and slow corners |
| `cells/CELL/CELL.v` | Verilog models with their specify blocks |
| `build/gds/CELL.gds` | the layout with its full ThickGateOx. A layout taken from build/mag/ has gaps in ThickGateOx and must not be used |

### Supplies

mostrand's VDD is the 3.3 V supply and its VDDL is the 1.2 V supply, while the kit's standard cells call their 1.2 V supply VDD. A connection by pin name alone, such as `add_global_connection -net VDD -pin_pattern {^VDD$}`, therefore puts the kit cells on the 3.3 V net without a message. signoff does not check voltages across devices, and the routed check's LVS takes its supply nets from the same database, so such a block can pass DRC and LVS.

Supplies must be connected by the library of each instance's master, after taps and fillers are placed. Instance names cannot tell the domains apart, because filler_placement names the fillers of both libraries FILLER_row_site. block/supplies.tcl connects them in OpenDB to the nets VDD (3.3 V), VDDL (1.2 V) and VSS.

```tcl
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
```

The supply check reads a database and fails unless every supply pin lies on the net of its domain. It also fails on a supply pin on no net and on a master from a library it does not know.

```
SUPPLY_DB=design.odb openroad -exit -no_init -no_splash checks/supply.tcl
```

tests/supply.test runs block/supplies.tcl on a netlist of sg13g2_inv_1 driving lsup_x1 and inv_x1, with one filler of each library, and the check passes on the result. A connection by pin name alone and a filler left unconnected both fail the check.

### VDDL rails

Each row cell carries VDDL as a Metal2 pin 0.30 um wide, centred 1.68 um from its VSS edge, so the cells of a row form one VDDL line. pdngen cannot find these rails by itself and reports PDN-0112 (no shapes on Metal2). One Metal2 special wire of the VDDL net is drawn over each row's rail with OpenDB first, 1.68 um from the row's VSS edge in either orientation. A second pdngen pass then runs with the existing grid and Metal4 VDDL straps connected down to Metal2. Each strap's via stack needs a Metal3 patch, because the Via3 pad alone is under Metal3's minimum area. Vertical routes cross the rows on Metal4, because each row's VDDL rail closes Metal2. The library's own block, which will carry this recipe in a tested flow, is not built yet.

### lsup_x1 with VDDL off

The drawn lsup_x1 keeps Y at its last value while VDDL is off and VDD stays up. The hold bench checks it at DC in both latch states, and signoff's spec row hold_lsup_x1 passes on it (doc/benches.rst). The views do not model it. The Liberty's `power_down_function` of Y is `!VDD + !VDDL + VSS`, which declares Y unknown whenever VDDL is off, and the Verilog model has no supply pins. Power-aware tools therefore show Y as unknown during a power-down of the core, where the cell holds it. A power-aware Verilog model is not written yet.

### Names and ports

The cell names are the specification's and carry no library prefix. A design module that has a cell's name, such as a JTAG TAP named `tap`, collides with the cell's model in Icarus Verilog and in any tool that reads both, so such a module must be renamed. The models list their ports in the order of each cell's `.subckt` line, such as (A, Y), where the kit's cells list (Y, A), so instances must connect by name.

### Gate-level test of the central-cell block

tests/block.test compiles the routed netlist build/block/routed.v, which `make block` writes, in Icarus Verilog with the cells' Verilog models and the testbench tests/cases/block/central_test.v. The specify delays of the models are applied (`-gspecify`). The testbench drives all 16 combinations of TXEN, ISO and S[1:0] and checks TXOFF = !TXEN | ISO and STATUS = S after each change. It prints one line for each failed check and ends with the line `N checks, M failed`. The test passes only on a log that ends in that line with no failed check and no other line. A missing netlist, a failed compile or run and a log without its closing line all fail.

The planted fault tests/faults/block_isolo_swap.patch swaps the nets on the A and ISO pins of the isolo_x1 instance in a copy of block/central.v, and the test expects it to fail TXOFF wherever TXEN and ISO differ. The same swap is made in a copy of the routed netlist by a procedure of the test. `make test` builds the block first, because the test reads the routed netlist.

## Building and signing off

```
make signoff
make test
```

`make signoff` rebuilds every view from source, runs the hardening deck and the template check, places and routes the central block, and signs off the library with `signoff run signoff/mostrand.toml`. `make test` is the project's test command. It first extracts the cells and writes the LEF, because the characteriser's tests compare the committed Liberty with the extracted netlists, the benches' tests run the hold, cold, toggle and contention benches on the extracted cells, and the template check's tests read the built LEF. It runs every `tests/*.test` file in a tclsh of its own and ends with a line `N passed, N failed`. It fails when a file does not report its totals, when a test fails that tests/misses does not list, when a listed miss passes, when a test is skipped, and when fewer cases run than tests/expected_count gives.

| target | does |
|---|---|
| `make mag` | draws every cell in Magic in batch and adds ThickGateOx, writing the .mag and the GDS to build/ |
| `make lef` | writes build/lef/mostrand.lef and build/lef/site.lef |
| `make extract` | runs `signoff extract`, which writes the netlist of each cell and of the toggle bench's driver, the kit's sg13g2_buf_1, to build/extracted/ |
| `make lib` | characterises every cell in ngspice at both corners and writes the Liberty files to build/lib/ |
| `make verilog` | writes each cell's Verilog model with its specify block from the typical Liberty to build/verilog/ |
| `make floorplans` | runs signoff's drc and abutment on the device floorplans of lsup_x1 and lsdn_x1 in tests/cases/ |
| `make template` | runs the template check (checks/template.py) on every cell's GDS and the built LEF against the numbers of doc/template.rst |
| `make harden` | runs the hardening deck (checks/harden.py) on every cell's GDS and writes build/harden/CELL.json; doc/hardening.rst describes it |
| `make block` | places and routes the central block with block/flow.tcl in OpenROAD and writes build/block/placed.odb, routed.odb, routed.def and routed.v; doc/block.rst describes it |
| `make block-gds` | merges the block's GDS from routed.def and the cells' GDS in build/gds/ with KLayout |
| `make block-picture` | draws build/block/routed.png from the block's GDS |
| `make kit-netlists` | extracts the kit's sg13g2_LevelUp through signoff/kit.toml and writes it with the library's port names to build/kit/, for the critical-charge bench beside lsup_x1 |
| `make update` | copies the rebuilt LEF, Liberty and Verilog models into lef/, lib/ and cells/ for committing |
| `make clean` | removes build/ |

signoff reads the GDS in build/gds/ and never the .mag. ThickGateOx over the whole cell is added to the GDS after Magic writes it (cells/oxide.py), so a layout taken from the .mag has gaps in ThickGateOx. doc/template.rst gives the reason.

lsup_x1 holds its state with VDDL off. Its thick-oxide PMOS pair restores the high latch node and a keeper pair of thick-oxide NMOS holds the low one, each pair in a closed guard ring, so the cell keeps Y while the 1.2 V core is powered down and draws at most 2.1 nA from VDD at 125 C (doc/benches.rst). Into 10 fF it keeps a 1010 pattern within 45 to 55 % duty cycle up to about 1 Gbit/s at the slow corner. Its A pin swings to VDDL and its Y pin to VDD.

lsdn_x1 takes A at 3.3 V and drives Y at 1.2 V. Its first stage is a thick-oxide inverter on VDDL, whose PMOS sits in a tall VDDL island, and a thin keeper holds the node between the stages high while Y is low. The keeper and the output PMOS lie in one closed ntap1 ring (doc/template.rst, doc/hardening.rst). The bench contend_lsdn_x1 switches it against its keeper at the points where that is hardest (doc/benches.rst).

isolo_x1 gives Y = A & !ISO. While ISO is high its NAND's NMOS stack is cut at the foot, so Y stays low and an A at any level between the rails draws no current. ISO is its isolation enable pin in the Liberty files.

The Liberty files in lib/ are characterised on the extracted netlists at the two corners of the specification, typical (tt, 3.3 V, 1.2 V, 25 C) and slow (ss, 3.0 V, 1.08 V, 125 C). doc/characterisation.rst gives their thresholds, grid and definitions.

The benches hold_lsup_x1, cold_lsup_x1, toggle_lsup_x1 and toggle_cold_lsup_x1 (benches/) run inside `signoff run` on the extracted lsup_x1. The first holds it with VDDL off at five process corners, and the second switches it at the cold contention points. The toggle benches drive it from the kit's sg13g2_buf_1 on VDDL, which `make extract` also extracts, and measure its duty cycle and the highest rate of a 1010 pattern. doc/benches.rst describes them and gives their figures. The benches seu_lsup_x1, seu_lsdn_x1 and seu_isolo_x1 find the critical charge of every node of those cells at both corners, and doc/hardening.rst tables it beside the hardening deck's spacings.

A cell's build stops, naming the cell, on any error that Magic prints while it draws or writes the cell, and no GDS is left behind.

## Adding a cell

A new cell needs these files and entries.

| item | what it holds |
|---|---|
| `cells/CELL/CELL.tcl` | a procedure `CELL` that draws the cell with the procedures of cells/template.tcl and cells/devices.tcl, from `template::begin` to `template::finish` |
| `cells/CELL/CELL.cdl` | the schematic, written by hand. Its `.subckt` line gives the port order of the layout |
| `cells/CELL/CELL.v` | the Verilog model of the cell's function, with `` `timescale 1ns / 1ps `` and `` `celldefine ``. Its specify block is generated |
| `char/cells.tcl` | the cell's pins, their supplies, its output functions and its level-shifter or isolation role |
| signoff/mostrand.toml | the cell's name in the `cells` list of `[library]`, and a `[[cell]]` entry with `levels` for a pin that swings to VDDL |
| lef/, lib/, `cells/CELL/CELL.v` | the rebuilt LEF, Liberty and specify block, copied in by `make update` |
| signoff/pending | a row for each check, bench or specification row of the cell that is not met yet, and the cell's `plan:cell` row removed |

## Tools

- Magic 8.3, with the kit's ihp-sg13g2 technology files under `PDK_ROOT`
- KLayout, with its Python module in the interpreter that `PYTHON_EXE` names
- ngspice
- tclsh with tcllib
- OpenSTA (`sta`) and Yosys, which the tests use to read the Liberty files
- OpenROAD, for the supply check and its test
- `signoff`, the sign-off command, which is installed on the machine and is not part of this repository

## Sign-off rule

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in signoff/pending, which `.ci/run` prints. signoff/mostrand.limits.toml is a locked copy of the specification's limits and is not edited here. It comes from the shared folder that sits beside the clone, with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares it with that folder on every run. In a clone without the shared folder beside it, signoff reports the lock check as not applicable and compares nothing. doc/design_review.rst lists the findings of the plan's design review and the test or run that covers each.

## Repository layout

| folder | holds |
|---|---|
| cells/ | the row template, the device calls, the batch scripts, and one folder per cell with its .tcl, .cdl and .v |
| char/ | the characteriser, the Liberty writer and the specify generator |
| benches/ | the bench scripts that `signoff run` calls |
| block/ | the central block's Verilog, its OpenROAD flow with its tap check, the GDS merge and picture, and the supply connection for a block's flow |
| checks/ | the project's own checks: the hardening deck, the template check and the supply check |
| lef/, lib/ | the committed LEF and Liberty, compared with the rebuilt ones on every sign-off |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the reference documents of the library |
| tests/ | the project's tests, with the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
