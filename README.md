# mostrand

mostrand is a library of thick-oxide row cells for the IHP SG13G2 kit. It sits at the boundary between the 1.2 V core and the 3.3 V periphery of a monolithic pixel read-out chip, and every signal that crosses that boundary goes through one of its cells. The cells shift the level, isolate an unpowered side, withstand single-event strikes and carry the 160 Mbit/s serial stream.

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

tap, fill, inv_x1 and lsup_x1 are drawn and characterised so far. The other cells stand in signoff/pending until they land.

## Building and signing off

```
make signoff
make test
```

`make signoff` rebuilds every view from source and signs off the library with `signoff run signoff/mostrand.toml`. `make test` is the project's test command. It first extracts the cells, because the characteriser's tests compare the committed Liberty with the extracted netlists. It runs every `tests/*.test` file in a tclsh of its own and ends with a line `N passed, N failed`. It fails when a file does not report its totals, when a test fails that tests/misses does not list, when a listed miss passes, when a test is skipped, and when fewer cases run than tests/expected_count gives.

| target | does |
|---|---|
| `make mag` | draws every cell in Magic in batch and adds ThickGateOx, writing the .mag and the GDS to build/ |
| `make lef` | writes build/lef/mostrand.lef and build/lef/site.lef |
| `make extract` | runs `signoff extract`, which writes the netlist of each cell to build/extracted/ |
| `make lib` | characterises every cell in ngspice at both corners and writes the Liberty files to build/lib/ |
| `make verilog` | writes each cell's Verilog model with its specify block from the typical Liberty to build/verilog/ |
| `make floorplans` | runs signoff's drc and abutment on the device floorplans of lsup_x1 and lsdn_x1 in tests/cases/ |
| `make update` | copies the rebuilt LEF, Liberty and Verilog models into lef/, lib/ and cells/ for committing |
| `make clean` | removes build/ |

signoff reads the GDS in build/gds/ and never the .mag. ThickGateOx over the whole cell is added to the GDS after Magic writes it (cells/oxide.py), so a layout taken from the .mag has gaps in ThickGateOx. doc/template.rst gives the reason.

lsup_x1 holds its state with VDDL off. Its thick-oxide PMOS pair restores the high latch node and a keeper pair of thick-oxide NMOS holds the low one, each pair in a closed guard ring, so the cell keeps Y while the 1.2 V core is powered down and draws at most 1.5 nA from VDD at 125 C (doc/benches.rst). Its A pin swings to VDDL and its Y pin to VDD.

The Liberty files in lib/ are characterised on the extracted netlists at the two corners of the specification, typical (tt, 3.3 V, 1.2 V, 25 C) and slow (ss, 3.0 V, 1.08 V, 125 C). doc/characterisation.rst gives their thresholds, grid and definitions.

The benches hold_lsup_x1 and cold_lsup_x1 (benches/) run inside `signoff run` on the extracted lsup_x1. The first holds it with VDDL off at five process corners, the second switches it at the cold contention points. doc/benches.rst describes them and gives their figures.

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
- `signoff`, the sign-off command, which is installed on the machine and is not part of this repository

## Sign-off rule

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in signoff/pending, which `.ci/run` prints. signoff/mostrand.limits.toml is a locked copy of the specification's limits and is not edited here. doc/design_review.rst lists the findings of the plan's design review and the test or run that covers each.

## Repository layout

| folder | holds |
|---|---|
| cells/ | the row template, the device calls, the batch scripts, and one folder per cell with its .tcl, .cdl and .v |
| char/ | the characteriser, the Liberty writer and the specify generator |
| benches/ | the bench scripts that `signoff run` calls |
| lef/, lib/ | the committed LEF and Liberty, compared with the rebuilt ones on every sign-off |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the reference documents of the library |
| tests/ | the project's tests, with the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
