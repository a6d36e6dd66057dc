================
Characterisation
================

The timing and power views of mostrand come from the project's Tcl
characteriser, which runs ngspice on the netlist that ``signoff extract``
writes for each cell. ``make lib`` writes one Liberty file per corner of the
specification, and ``make verilog`` writes each cell's Verilog model with a
specify block taken from the typical library. ``make update`` copies both into
the tree, where signoff's rebuilt check compares them with the next build.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Holds
   * - char/char.tcl
     - the characteriser: corners, decks, the worker pool and the parser of
       ngspice's ``meas`` results. It writes build/char/CORNER/CELL.dict
   * - char/cells.tcl
     - each cell's pins, their supplies, the output functions, and the
       level-shifter or isolation role
   * - char/liberty.tcl
     - the Liberty writer, from the results and the rebuilt LEF
   * - char/specify.tcl
     - the Liberty reader and the specify generator
   * - lib/mostrand_typ_3p30v_1p20v_25c.lib,
       lib/mostrand_slow_3p00v_1p08v_125c.lib
     - the committed libraries, generated

Corners
=======

The characteriser reads the corners from the ``[[corner]]`` tables of the
locked limits, signoff/mostrand.limits.toml, so the libraries are made at the
points that signoff simulates again. A library's name gives its corner, VDD,
VDDL and temperature.

.. list-table::
   :header-rows: 1

   * - Library
     - Process
     - VDD
     - VDDL
     - Temperature
   * - mostrand_typ_3p30v_1p20v_25c
     - tt
     - 3.3 V
     - 1.2 V
     - 25 C
   * - mostrand_slow_3p00v_1p08v_125c
     - ss
     - 3.0 V
     - 1.08 V
     - 125 C

The decks load the kit's cornerMOSlv.lib and cornerMOShv.lib at the corner's
process, with the kit's .spiceinit copied into each run folder.

Conventions
===========

Each pin switches between VSS and its own supply, VDD or VDDL, as
char/cells.tcl gives it. Delays run from 50 % of the input's swing to 50 % of
the output's, and transitions from 20 % to 80 % of the output's swing. An
input edge is a straight ramp whose 20 % to 80 % time is the table's slew
index, so the whole ramp lasts the index divided by 0.6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
   * - time
     - 1 ns
   * - capacitance
     - 1 pF
   * - leakage power
     - 1 pW
   * - internal energy
     - 1 pJ (pF times V squared)

Index grid
==========

Every table holds 5 input slews by 5 loads. The slews are the same in every
cell and reach the library's slew limit, ``default_max_transition``, which is
1.2 ns as in the kit's IO libraries. The loads are chosen per cell and corner.
The two least are 1 fF and 5 fF. The largest is the load at which the cell's
slower output transition reaches the slew limit at the largest input slew,
found on the straight line through the transitions at 50 fF and 200 fF of a
sizing run, and rounded down to two significant digits. Two loads in geometric steps lie between 5 fF and the
largest. The largest load is the output's ``max_capacitance``. After the tables
are measured, a cell whose transition table exceeds the slew limit anywhere is
refused and no result is written.

Measurements
============

One deck is written for each arc, input edge and input slew, and it sweeps the
loads inside the deck. Each ngspice run uses one thread in the folder of its
worker, and as many workers run as ``nproc`` gives. The transient runs use a
largest step of 5 ps. The edge starts at 0.1 ns, and the run lasts 9.6 ns (eight
slew limits) beyond the end of the ramp.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - How it is measured
   * - delay and transition
     - ``meas`` on the input and output at the thresholds above. An arc with
       more than one side state that lets it through takes the greatest
       value of its side states at each point.
   * - pin capacitance
     - the input source's charge over the edge divided by the input's swing,
       at 0.18 ns slew and 1 fF load, for each edge. ``capacitance`` is the
       mean of ``rise_capacitance`` and ``fall_capacitance``.
   * - leakage
     - a DC operating point in every input state, each supply's current
       times its voltage. ``cell_leakage_power`` is the worst state.
   * - internal energy
     - for each point, the charge that VDD and VDDL deliver from the start
       of the edge to the end of the run, less each supply's leakage over
       that window, times its voltage. A rising output's C times the
       output supply squared is taken off, because that energy goes into
       the load.

An input edge that pushes charge into VDD through the gate capacitance of a
PMOS gives a falling output a small negative energy at fast slews. The sum of
the two edges is positive. signoff's arcs check compares that sum with its own
simulation.

Liberty
=======

Every cell has a ``pg_pin`` for VDD, VDDL and VSS, all in ``voltage_map``.
VDD is the ``std_cell_main_rail``. Every signal pin names its supply in
``related_power_pin`` and VSS in ``related_ground_pin``, and every output has a
``power_down_function``. tap and fill carry area, leakage, ``dont_touch`` and
``dont_use``, and fill also ``is_filler_cell``. They have no signal pins, so
signoff has no arc of theirs to simulate.

The writer gives the shifters and isolation cells the attributes below. They
are tested on two made-up cells in tests/cases/char/cells.tcl, because no
such cell is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Role in char/cells.tcl
     - Attributes written
   * - ``level_shifter LH`` or ``HL``
     - ``is_level_shifter``, ``level_shifter_type``,
       ``input_voltage_range`` and ``output_voltage_range`` from the
       ``supply_range`` entries (VDDL 1.08 to 1.32 V, VDD 3.0 to 3.6 V),
       and on the input ``level_shifter_data_pin`` and
       ``input_signal_level``. The output's ``power_down_function`` names
       both supplies.
   * - ``isolation PIN``
     - ``is_isolation_cell``, ``isolation_cell_enable_pin`` on PIN and
       ``isolation_cell_data_pin`` on the other inputs

Verilog timing
==============

Each cell's model in cells/CELL/CELL.v is written by hand apart from its
specify block, which char/specify.tcl writes from the typical library. Each
path's rise and fall delays are the ``cell_rise`` and ``cell_fall`` tables
interpolated at 20 ps input slew and 5 fF load. Both values are grid points,
so the delays are table entries and lie within the tables. The models carry
`` `timescale 1ns / 1ps``, and the generator refuses a model without it.

Results
=======

The figures below are read from the libraries committed in 5a79428 for
inv_x1 and in 2195bf3 for lsup_x1. lsup_x1's input swings to VDDL, so its
delays run from 50 % of VDDL at A to 50 % of VDD at Y.

.. list-table::
   :header-rows: 1

   * - inv_x1
     - typ
     - slow
   * - A capacitance
     - 5.05 fF
     - 4.88 fF
   * - delay A to Y rising at 20 ps and 5 fF
     - 65.7 ps
     - 100.9 ps
   * - delay A to Y falling at 20 ps and 5 fF
     - 42.8 ps
     - 59.8 ps
   * - ``max_capacitance``
     - 110 fF
     - 73 fF
   * - leakage, A low and A high
     - 0.32 pW and 0.47 pW
     - 21.7 pW and 67.8 pW

.. list-table::
   :header-rows: 1

   * - lsup_x1
     - typ
     - slow
   * - A capacitance
     - 14.2 fF
     - 13.4 fF
   * - delay A to Y rising at 20 ps and 5 fF
     - 293.1 ps
     - 695.1 ps
   * - delay A to Y falling at 20 ps and 5 fF
     - 393.3 ps
     - 785.3 ps
   * - ``max_capacitance``
     - 120 fF
     - 77 fF
   * - leakage, A low and A high
     - 27.3 pW and 45.2 pW
     - 346 pW and 616 pW

A's capacitance is mostly the gate of the pull-down on A.

The two edges of lsup_x1
========================

Each edge of lsup_x1 passes through the latch in a different way. The
times below are those of toggle-5.1 on the netlist extracted from 2195bf3,
at the slow corner with 20 ps edges at A and 10 fF on Y, each measured from
A's 50 % point to the node's crossing of half its supply.

.. list-table::
   :header-rows: 1

   * - A rising
     - Time
     - A falling
     - Time
   * - q_n falls
     - 358 ps
     - a_n rises
     - 55 ps
   * - q rises
     - 690 ps
     - q falls
     - 343 ps
   * - Y rises
     - 746 ps
     - q_n rises
     - 773 ps
   * -
     -
     - Y falls
     - 810 ps

A rising A turns on the 5.2 um pull-down on q_n at once. It pulls q_n down
against the pair's PMOS on q_n, which stays on until q rises, and the
1.2 um output PMOS then raises Y. A falling A must first pass the thin input
inverter. The pull-down on a_n then pulls q down against the pair's PMOS on
q, and only once q is low does the pair's other PMOS charge q_n. That step,
430 ps, is the largest part of the falling edge. The 3.0 um output NMOS
turns on as soon as q_n passes its threshold, so Y crosses half VDD only
37 ps after q_n does.

The keeper plays no part in the falling edge. The keeper NMOS on q_n is
gated by q, which is already low when q_n starts to rise.

The 27-site lsup_x1 of a109a5d, with a 0.5 um pair and a 1.2/1.0 um output
stage, rose in 527 ps and fell in 986 ps in the same deck. There q_n took
538 ps to rise after q fell, and Y followed 144 ps later. The redraw
shortened q_n's wiring and moved it away from q. The sum of q_n's wiring
capacitances in the extracted netlist fell from 5.58 to 3.80 fF, and its
coupling to q from 2.39 to 0.64 fF. It also widened the pair's PMOS to
0.7 um and the output NMOS to 3.0 um. The rising edge is slower than before,
because the wider pair holds q_n up longer against the pull-down and q_n
now carries the larger output NMOS. doc/benches.rst gives the toggle
figures that set these sizes.

Checks
======

signoff's liberty check reads both libraries with OpenSTA and Yosys and
compares pins, area, conditions and arcs with the other views. Its arcs check
simulates delays, transitions, capacitance, leakage and energy again on the
extracted netlists. Two figures are compared by tests/char.test instead.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Test
     - Comparison
   * - char-8.1
     - inv_x1's input capacitance against the gate area of its extracted
       devices on A times the oxide capacitance from the kit's ``toxo``,
       within 30 %. The ratio was 1.16 (5.05 fF against 4.36 fF).
   * - char-8.2
     - a second ngspice run of inv_x1 at its slow ``max_capacitance`` and
       the largest slew, whose slower transition must lie within 80 % to
       100 % of the slew limit
