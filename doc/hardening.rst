=========
Hardening
=========

mostrand's cells are to survive single-event strikes, and the layout holds
two rules of the project's own for that. Every cross-coupled pair lies in a
closed ring of taps of its own well, ntap1 around a PMOS pair and ptap1
around an NMOS pair. The diffusions of two nodes of opposite sense keep at
least 1.0 um apart. Nodes of opposite sense are the input and output of an
inverter and the two drains of a cross-coupled pair. The hardening deck,
checks/harden.py, holds every cell to both rules.

Hardening deck
==============

The deck is KLayout Python, run by ``$PYTHON_EXE``. ``make harden`` runs it
on the GDS of every cell in build/gds/, which carries the full ThickGateOx,
and ``make signoff`` and ``.ci/run`` fail when it fails. Each run is

::

   $PYTHON_EXE checks/harden.py CELL GDS SCHEMATIC REPORT

The deck extracts the devices and nets of the layout with KLayout's netlist
extraction. Diffusion beside a gate is a source or drain, P+ where pSD
covers it and N+ elsewhere. Diffusion that touches no gate is a tap, ntap1
when it is N+ in NWell and ptap1 when it is P+ outside NWell. Nets connect
through Cont, Metal1, Via1 and Metal2, and take their names from the
Metal1 and Metal2 labels. Inner nets are named by labels in the generator,
such as q, q_n and a_n in lsup_x1, and an unlabelled net is reported by
KLayout's name for it, such as ``$3``.

Fingers with the same kind, gate net and pair of source and drain nets
form one transistor. Two transistors of one kind form a cross-coupled pair
when each has its gate on a source or drain of the other, and the pair's
drains are the two gate nets. An NMOS and a PMOS with one gate net and a
shared source or drain net form an inverter.

A pair passes when the gates, sources and drains of all its fingers lie
inside the hole of one polygon of taps of its ring type. One segment taken
out of a ring leaves a polygon without a hole. For each pair of nodes of
opposite sense, the deck measures the least distance between the source
and drain diffusions of the two nets. A node without such diffusion, such
as lsup_x1's input A, is reported without a spacing.

Results and report
------------------

The deck exits 0 when every pair is ringed and every spacing holds, 1 on a
violation, and 2 when it cannot judge the cell. It cannot judge a missing or
unreadable GDS, a GDS without the named cell, a schematic without the
cell's subcircuit, and a GDS that lacks a layer which the schematic's
transistors need (Activ, GatPoly and Cont for any transistor, and pSD and
NWell for a PMOS). It also refuses a layout that gives a different number of
transistors than the schematic holds, because a transistor it did not
extract could be half of a pair it did not see.

The report, build/harden/CELL.json, holds these entries.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Entry
     - Content
   * - ``transistors``
     - kind, gate net, source and drain nets and number of fingers of each
       transistor
   * - ``pairs``
     - kind, drain nets, the ring type that the pair needs, and whether it
       lies in a closed ring of that type
   * - ``inverters``
     - input and output net of each inverter
   * - ``spacings``
     - each pair of opposite-sense nodes with the least distance between
       their diffusions in um, and the 1.0 um limit
   * - ``least_spacing_um``
     - the least of the spacings
   * - ``violations``, ``verdict``
     - each violation as the deck prints it, and ``pass`` or ``fail``

``make harden`` at 8721c6d gave the following for lsup_x1.
tap, fill, inv_x1 and isolo_x1 hold no pair. inv_x1's one inverter has its
input on a gate only, so it has no spacing to measure. isolo_x1's three
inverters are (A, nand), (ISO, iso_n) and (nand, Y), and at 14d1678 nand
and Y lay 1.130 um apart, its least spacing. A and ISO drive gates only.

.. list-table:: lsup_x1
   :header-rows: 1

   * - Item
     - Result
   * - PMOS pair on q and q_n
     - in a closed ntap1 ring
   * - NMOS keeper pair on q and q_n
     - in a closed ptap1 ring
   * - q and q_n
     - 1.280 um
   * - q_n and Y
     - 1.080 um
   * - A and a_n
     - A has no diffusion

lsdn_x1's keeper and output PMOS form its one pair, with the keeper's gate
on Y and the output PMOS's gate on inner, the node between the stages, which
the generator labels. ``make harden`` at 28b376d gave the following for it.

.. list-table:: lsdn_x1
   :header-rows: 1

   * - Item
     - Result
   * - PMOS pair on inner and Y
     - in a closed ntap1 ring
   * - inner and Y
     - 1.800 um
   * - A and inner
     - A has no diffusion

Tests
-----

tests/harden.test runs the deck on layouts that tests/cases/harden/cases.py
writes at test time, each a cross-coupled PMOS pair with its drains facing
each other.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Test
     - Case
   * - harden-1.1 to harden-1.3
     - a pair in a closed ntap1 ring passes, the same ring without one
       segment fails, and a closed ptap1 ring around the PMOS pair fails
   * - harden-2.1, harden-2.2
     - drains 0.995 um apart fail and 1.000 um apart pass
   * - harden-2.3
     - two pairs 1.2 and 1.1 um apart give 1.1 um as the least spacing, in
       either order
   * - harden-3.1 to harden-3.6
     - a missing GDS, a garbled GDS, a GDS without Activ, a schematic without
       the cell, a schematic with one transistor more than the layout, and a
       call without its arguments, each with exit status 2
   * - harden-4.1, harden-4.2
     - every cell of the library passes, and lsup_x1's two pairs lie in
       rings of their own types
   * - harden-4.3
     - lsup_x1's q to q_n spacing against its generator. The pair's drains
       lie two contact steps either side of its centre with a gate at one
       step, so their diffusions lie two steps and one gate length apart.
       Magic gives the step from the generator's ``devices::contact_x``
       (0.415 um at 0.45 um), which makes 1.280 um, and the deck measured
       1.280 um.

The fault lsup_ring_segment (tests/faults/lsup_ring_segment.patch) removes
the bottom segment of every ntap1 ring that ``template::ring`` draws. In
signoff's faults check the deck then fails on lsup_x1 with "the PMOS pair
on q and q_n lies in no closed ntap1 ring".

Critical charge
===============

The bench ``benches/seu.tcl`` finds the critical charge of every node of a
cell that a strike can reach, in every static input state, on the netlist
that ``signoff extract`` gives, at each corner that signoff runs it at. The
nodes and their kinds come from the extracted devices. A node with an NMOS
drain or source is struck by a current from the node to VSS, and a node
with a PMOS drain or source by a current from that PMOS's well net, VDD or
VDDL, into the node. A node with both is struck both ways. The inputs reach
gates only and are not struck. The current is a double exponential with
time constants of 50 ps and 200 ps, whose charge is its peak times 150 ps,
and it starts 1 ns into the run. Y drives no load, so each figure is the
least that the layout gives.

A strike upsets a cell when Y crosses half of its supply, or, in a cell with
a cross-coupled pair, when a node of the pair stands on the other side of
half VDD 2 ns after the pulse than before it. The search is a bisection on
a log scale over 14 runs between 0.1 fC and 1 pC, with 1 pC run first and
0.1 fC second. A node that 1 pC does not upset is tabled as "none to 1 pC"
and left out of the least value, and a search that ended at 0.1 fC would be
printed as an upper bound and give no least value. The searches of one cell
run in rounds, one run of each search at a time, in a pool of workers.

.. list-table:: Least critical charge, ``signoff run signoff/mostrand.toml --only spec`` at a900fa7
   :header-rows: 1

   * - Cell
     - Least node
     - typ
     - slow
     - Row, binding and stretch
   * - lsup_x1
     - Y high, struck to VSS
     - 76.7 fC
     - 46.7 fC
     - 10 fC and 30 fC, met
   * - lsdn_x1
     - Y low, struck from VDDL
     - 69.3 fC
     - 39.6 fC
     - 10 fC and 30 fC, met
   * - isolo_x1
     - Y high with A high and ISO low, struck to VSS
     - 75.8 fC
     - 45.4 fC
     - 10 fC and 30 fC, met

In all three cells the least value lies at Y, held by the weaker device of
the output stage. The 1.2 um thick PMOS of lsup_x1 and of isolo_x1 holds Y
high, and the 0.6 um thin NMOS of lsdn_x1 holds Y low against a strike from
VDDL. The nodes inside the cells are harder. lsup_x1's latch nodes are
restored by the pair and held by the keeper, and q_n, the node that sets Y,
takes 72 fC at the slow corner. lsdn_x1's inner node, which its keeper
holds, takes 61 fC. A node that a strike can only pull further towards its
own rail, or that switches no stage when struck, is not upset up to 1 pC.
An output load raises the figures at Y. A first search on lsdn_x1 with
10 fF on Y gave 47.9 fC at Y against 40.4 fC with 1 fF (design review, R4).

The tables below give every search of that run. The state names each
input's level, a0 for A low and a1 for A high. The spacing is the least
distance from the node's diffusion to that of a node of opposite sense, from
``make harden`` at the same commit, and "none" marks a node that is in no
pair of opposite sense. The tables are written by ``benches/seu_table.py``
from the run's logs and the deck's reports.

.. list-table:: lsup_x1, critical charge in fC and spacing in um
   :header-rows: 1

   * - Node
     - State
     - Strike
     - typ
     - slow
     - Spacing
   * - Y
     - a0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - 1.080
   * - Y
     - a0
     - from its well
     - 498.0
     - 322.0
     - 1.080
   * - Y
     - a1
     - to VSS
     - 76.7
     - 46.7
     - 1.080
   * - Y
     - a1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - 1.080
   * - a_n
     - a0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - a_n
     - a0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - a_n
     - a1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - a_n
     - a1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - q
     - a0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - 1.280
   * - q
     - a0
     - from its well
     - 218.7
     - 124.9
     - 1.280
   * - q
     - a1
     - to VSS
     - none to 1 pC
     - 388.9
     - 1.280
   * - q
     - a1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - 1.280
   * - q_n
     - a0
     - to VSS
     - 103.9
     - 72.0
     - 1.080
   * - q_n
     - a0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - 1.080
   * - q_n
     - a1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - 1.080
   * - q_n
     - a1
     - from its well
     - 170.0
     - 95.0
     - 1.080


.. list-table:: lsdn_x1, critical charge in fC and spacing in um
   :header-rows: 1

   * - Node
     - State
     - Strike
     - typ
     - slow
     - Spacing
   * - Y
     - a0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - 1.800
   * - Y
     - a0
     - from its well
     - 69.3
     - 39.6
     - 1.800
   * - Y
     - a1
     - to VSS
     - 70.4
     - 41.1
     - 1.800
   * - Y
     - a1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - 1.800
   * - inner
     - a0
     - to VSS
     - 98.7
     - 61.2
     - 1.800
   * - inner
     - a0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - 1.800
   * - inner
     - a1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - 1.800
   * - inner
     - a1
     - from its well
     - 235.5
     - 150.6
     - 1.800


.. list-table:: isolo_x1, critical charge in fC and spacing in um
   :header-rows: 1

   * - Node
     - State
     - Strike
     - typ
     - slow
     - Spacing
   * - Y_a0
     - iso0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - Y_a0
     - iso0
     - from its well
     - 129.5
     - 83.3
     - none
   * - Y_a0
     - iso1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - Y_a0
     - iso1
     - from its well
     - 128.4
     - 82.2
     - none
   * - Y_a1
     - iso0
     - to VSS
     - 75.8
     - 45.4
     - none
   * - Y_a1
     - iso0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - Y_a1
     - iso1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - Y_a1
     - iso1
     - from its well
     - 129.5
     - 83.3
     - none
   * - iso_n_a0
     - iso0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - iso_n_a0
     - iso0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - iso_n_a0
     - iso1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - iso_n_a0
     - iso1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - iso_n_a1
     - iso0
     - to VSS
     - 103.0
     - 68.2
     - none
   * - iso_n_a1
     - iso0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - iso_n_a1
     - iso1
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - iso_n_a1
     - iso1
     - from its well
     - 153.0
     - 106.0
     - none
   * - nand_a0
     - iso0
     - to VSS
     - 98.7
     - 63.6
     - none
   * - nand_a0
     - iso0
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - nand_a0
     - iso1
     - to VSS
     - 176.2
     - 109.4
     - none
   * - nand_a0
     - iso1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - nand_a1
     - iso0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - nand_a1
     - iso0
     - from its well
     - 96.0
     - 63.8
     - none
   * - nand_a1
     - iso1
     - to VSS
     - 103.9
     - 67.3
     - none
   * - nand_a1
     - iso1
     - from its well
     - none to 1 pC
     - none to 1 pC
     - none
   * - stack_a0
     - iso0
     - to VSS
     - 543.7
     - 442.1
     - none
   * - stack_a0
     - iso1
     - to VSS
     - 630.7
     - 488.1
     - none
   * - stack_a1
     - iso0
     - to VSS
     - none to 1 pC
     - none to 1 pC
     - none
   * - stack_a1
     - iso1
     - to VSS
     - 101.1
     - 65.7
     - none


The bench's tests are in tests/seu.test. seu-1.1 to seu-1.3 hold the
netlist reader to the kinds of a made-up cell, to a device that is no MOS of
the kit, a short device line and a missing netlist, and to the pairs of the
three extracted cells. seu-2.1 and seu-2.2 hold the search to 14 runs with
the top first, to a known charge within its last step and to both bounds,
and seu-2.3 the least value to unequal charges in either order. seu-3.1
integrates the pulse of 10 fC in ngspice, and seu-3.2 strikes lsdn_x1's
inner node with a deck of its own at 0.9 and 1.1 times the bench's figure,
which must hold and upset. seu-3.3 and seu-3.4 compare the figure at
lsdn_x1's Y, held low by its 0.6 um thin NMOS, with two hand estimates from
the node's charge at half of VDDL (1.9 fC, from a copy of the netlist
without that NMOS) and the NMOS's current there (108 uA). Adding the current
times the 200 ps fall time gives 23.6 fC against the bench's 39.6 fC, a
factor of 1.68, outside the factor of 1.5 that the test allows, and
tests/misses lists seu-3.3. Y turns only when the pulse at its peak, 0.472
of its peak parameter at 92 ps, outruns the NMOS, and that estimate gives
36.4 fC, within seu-3.4's factor of 1.5. seu-4.1 and seu-4.2 run the whole
bench and its failures, and seu-5.1 and seu-5.2 hold the table writer to its
rows and to logs without figures or with a garbled one. seu-1.4, seu-1.5
and seu-2.4 fail a subcircuit without devices and a garbled figure, and put
a charge on each side of both ends of the search.

Supply order
============

The bench ``benches/supply_order.tcl`` shows what a shifter does while one
supply is off or comes up after the other. With each supply off and the
other up, it finds a DC operating point in every state of the inputs on
the live supply and, by ``.nodeset``, in each state of the cell's pairs,
because a node that nothing holds drifts over milliseconds, far beyond any
transient. Inputs on the supply that is off stand at 0 V. It also ramps
the two supplies up in each order, each over 1 us, with every input at 0 V.
The supply that comes up first stands for 1 us before the other ramps, and
its current at the end of that wait is taken, so that it holds no charging
current.

``idd_na`` is the worst VDD current with VDDL off, over the operating points
and the ramp that brings VDD up first, and ``iddl_na`` the worst VDDL current
with VDD off. ``out_ok`` is 1 when Y stands within 10 % of its supply from
the rail that is defined in every case: low while Y's own supply is off, the
cell's function where every input's supply is up, and nothing where a
shifter's input supply is off, because lsup_x1 then keeps its state. The
spec rows supply_order_lsup_x1 and supply_order_lsdn_x1 hold ``out_ok`` at 1.

.. list-table:: Supply order, ``signoff run signoff/mostrand.toml --only spec`` at e7b8b4e
   :header-rows: 1

   * - Cell
     - Corner
     - ``idd_na``, VDDL off
     - ``iddl_na``, VDD off
     - ``out_ok``
   * - lsup_x1
     - typ
     - 0.048 nA
     - 0.034 nA
     - 1
   * - lsup_x1
     - slow
     - 0.177 nA
     - 0.312 nA
     - 1
   * - lsdn_x1
     - typ
     - 0.0001 nA
     - 0.084 nA
     - 1
   * - lsdn_x1
     - slow
     - 0.0001 nA
     - 0.412 nA
     - 1

lsup_x1's worst VDD current comes from the ramp with VDD first, 1 us after
VDD stands, and its worst VDDL current from its thin input inverter with A
high and VDD off. lsdn_x1 draws almost nothing from VDD, whose only part in
the cell is the band, and its VDDL current with VDD off is the leakage of
its thin devices. Neither cell draws a crowbar current at these points.
While the second supply rises, both draw one until the cell resolves.
lsdn_x1 draws it from VDDL while VDD rises with A following it, and lsup_x1
draws it from VDD while VDDL rises under a latch that came up opposite to A.
The bench does not measure this current, because it takes every current
with a supply off or standing. The VDD current of
lsup_x1 with VDDL off at ss, 125 C and 3.0 V equals that of the hold bench
at the same point within 1 % (order-3.1). tests/supply_order.test also holds
the bench to its cases, to the worse current of each supply in either order,
to Y at 9.9 % and 10.1 % of its supply from its rail, to results without a
case of VDD up, and to a whole run and a missing netlist.

Beside the kit's LevelUp
------------------------

The kit's sg13g2_LevelUp belongs to its IO library, whose schematic and
layout signoff does not find by the cell's name. ``make kit-netlists``
therefore extracts it through ``signoff/kit.toml``, which names both, and
``benches/kit_netlist.tcl`` renames its ports i, o, iovdd, vdd and vss to A,
Y, VDD, VDDL and VSS. The critical-charge bench then ran on it by hand at
commit e8daa27, as ``tclsh benches/seu.tcl sg13g2_LevelUp lsup_x1`` with
signoff's typical and slow headers, which describes it as lsup_x1 is
described. Its inner nodes keep the names that Magic's extraction gave them.

.. list-table:: Critical charge in fC, lsup_x1 against sg13g2_LevelUp
   :header-rows: 1

   * - Cell
     - Node
     - State
     - Strike
     - typ
     - slow
   * - sg13g2_LevelUp
     - net4
     - a0
     - to VSS
     - 53.6
     - 38.1
   * - sg13g2_LevelUp
     - net4
     - a1
     - from its well
     - 70.4
     - 42.4
   * - sg13g2_LevelUp
     - Y
     - a1
     - to VSS
     - 233.4
     - 142.3
   * - sg13g2_LevelUp
     - Y
     - a0
     - from its well
     - 330.8
     - 215.8
   * - sg13g2_LevelUp
     - net3
     - a1
     - to VSS
     - 924.3
     - 405.9
   * - lsup_x1
     - Y
     - a1
     - to VSS
     - 76.7
     - 46.7
   * - lsup_x1
     - q_n
     - a0
     - to VSS
     - 103.9
     - 72.0

Every other search on the kit's cell ended without an upset up to 1 pC.
The kit's least value, 38.1 fC at the slow corner, lies at net4, a node of
its latch that no keeper holds. lsup_x1's least value, 46.7 fC, lies at Y,
which its 1.2 um output PMOS holds high, while its latch nodes, held by the
keeper pair, take 72 fC and more. The kit's cell has the stronger output
stage and the weaker latch.
