Central-cell block
==================

The central-cell block is the first routed block of mostrand. It holds the
LVDS enable path and two status bits, so that every central cell is placed,
routed and checked in a block before the remaining cells are drawn. TXOFF is
``!TXEN | ISO``: TXEN goes up through lsup_x1, isolo_x1 clamps it low while
ISO is high, and inv_x1 drives TXOFF. S[1:0] come down to STATUS[1:0]
through one lsdn_x1 each. The netlist is ``block/central.v`` with top
``central``.

``make block`` places and routes the block with ``block/flow.tcl`` in
OpenROAD, and ``make block-gds`` merges its GDS with ``block/merge.py`` in
KLayout. ``make block-picture`` draws ``build/block/routed.png`` from that
GDS with ``block/picture.py``. Every figure below comes from one run of
these targets at commit a16f9d4. Two runs at that commit wrote the same
DEF, and so did the clean-clone CI run at fb020b9, after the flow had gained
its tap check. The flow runs OpenROAD with two threads.

.. figure:: block_routed.png

   The routed central block, drawn by ``block/picture.py`` at 1000 by 720
   pixels from the GDS that ``make block-gds`` merged at 970d37b, whose DEF
   equals that of fb020b9. The 1.2 V pins are on the left and the 3.3 V pins
   on the right.

Flow
----

The flow reads the kit's technology LEF where it lies under ``PDK_ROOT``,
``lef/site.lef``, ``lef/mostrand.lef`` and the typical Liberty
``lib/mostrand_typ_3p30v_1p20v_25c.lib``. It then makes the floorplan and
tracks, places taps, end caps and pins, places the cells and the fill,
connects the supplies, builds the supply grid and routes.

initialize_floorplan snaps the core to whole row heights from the die
origin, which would leave 6.72 um below the first row. The flow therefore
replaces its rows with four rows of its own in OpenDB, R0 and MX in turn,
with the core corner at (1.92 um, 1.68 um). That corner lies on both track
grids.

The tracks follow the site and not the platform's track script. The
vertical layers have a track every 0.48 um from x = 0 and the horizontal
layers every 0.42 um from y = 0, so every pin access point of the cells lies
on a Metal2 track.

Supplies are connected by ``block/supplies.tcl`` after the taps and the fill
are placed. It chooses each pin's net by the library of the instance's
master, never by the pin name alone.

The flow writes these files.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Content
   * - ``build/block/placed.odb``
     - after detailed placement, with taps and end caps, before the fill
   * - ``build/block/routed.odb``, ``routed.def``
     - the routed block
   * - ``build/block/routed.v``
     - the routed Verilog netlist
   * - ``build/block/route.log``
     - the global and detailed router's log
   * - ``build/block/flow.log``
     - the whole OpenROAD run
   * - ``build/block/routed.gds``
     - the merged GDS, from ``make block-gds``

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Die
     - 42.24 um by 30.24 um
   * - Core
     - 38.40 um by 26.88 um, 1032.19 um², from (1.92, 1.68) um
   * - Rows
     - four of 80 sites of ``mostrand_hv`` (0.48 um by 6.72 um), R0 at
       y = 1.68 and 15.12 um, MX at y = 8.40 and 21.84 um
   * - Sites
     - 320, of which 96 hold logic cells, 56 taps and end caps, and 168 fill
   * - Utilisation
     - 30.0 % by the logic cells, 47.5 % with the taps and end caps

Rows meet VSS to VSS and VDD to VDD, so every MX row has its VSS edge at its
top. The cells carry SYMMETRY X Y, because tapcell and the placers leave
every MX row empty and report nothing when a macro has SYMMETRY Y alone.
Taps come from ``tapcell -distance 17``, the template's tap distance, with
tap as both tap cell and end cap. After detailed placement the flow holds
every placed cell to the kit's latch-up distance (LU.a and LU.b, 20 um) with
``block/taps.tcl``. It measures from each cell's centre to the centre of the
nearest tap in its row, and stops the flow before ``placed.odb`` is written
when a cell lies farther. tests/taps.test holds it to a cell 20.00 um and
20.01 um away, to the nearer of two taps and the farther of two cells in
either order, and to a row without a tap.

Pins
----

The 1.2 V pins are on the west edge and the 3.3 V pins on the east edge.
Signal pins are 0.72 um by 0.20 um of Metal3 at the die edge. The supply
pins are the Metal4 straps of the grid, over the full height of the core.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Pin
     - Direction
     - Domain
     - Edge
     - Place
   * - TXEN
     - input
     - 1.2 V
     - west
     - Metal3, y = 15.54 um
   * - STATUS[0]
     - output
     - 1.2 V
     - west
     - Metal3, y = 16.38 um
   * - STATUS[1]
     - output
     - 1.2 V
     - west
     - Metal3, y = 14.70 um
   * - ISO
     - input
     - 3.3 V
     - east
     - Metal3, y = 13.86 um
   * - TXOFF
     - output
     - 3.3 V
     - east
     - Metal3, y = 16.38 um
   * - S[0]
     - input
     - 3.3 V
     - east
     - Metal3, y = 15.54 um
   * - S[1]
     - input
     - 3.3 V
     - east
     - Metal3, y = 14.70 um
   * - VDD
     - inout
     - 3.3 V
     - straps
     - Metal4, x = 6.72 and 25.92 um
   * - VSS
     - inout
     - 0 V
     - straps
     - Metal4, x = 9.24 and 28.44 um
   * - VDDL
     - inout
     - 1.2 V
     - straps
     - Metal4, x = 16.32 and 35.52 um

Supply grid
-----------

The first pdngen pass makes VDD and VSS. Metal1 followpins 0.48 um wide lie
on the cells' rails, and Metal4 straps 0.60 um wide, 19.20 um apart, connect
to them through Via1 to Via3 stacks.

pdngen does not find the cells' VDDL rails on Metal2 by itself and reports
that it finds no shapes to connect to. The flow therefore draws one Metal2
special wire of VDDL, 0.30 um wide, over each row's rail, 1.68 um from the
row's VSS edge. The rails lie at y = 3.36, 13.44, 16.80 and 26.88 um. A
second pdngen pass holds the first pass's shapes and these wires as an
existing grid, and a grid of its own adds two Metal4 VDDL straps, 0.60 um
wide, and connects them down to the rails with Via2 and Via3 at all eight
crossings. pdngen adds a Metal3 patch of 0.72 um by 0.20 um to each stack,
because the Via3 pad alone is under Metal3's minimum area of 0.144 um². The
VDDL straps are the block's VDDL pins, as the first pass's straps are its
VDD and VSS pins.

Signals cross the rows on Metal4, because each row's VDDL rail closes
Metal2.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Instances
     - Role
   * - lsup_x1
     - 1
     - TXEN up to 3.3 V
   * - isolo_x1
     - 1
     - clamps the enable low while ISO is high
   * - inv_x1
     - 1
     - drives TXOFF
   * - lsdn_x1
     - 2
     - S[1:0] down to STATUS[1:0]
   * - tap
     - 14
     - 8 end caps and 6 taps
   * - fill
     - 168
     - row continuity
   * - All
     - 187
     -

Routing
-------

Signals route on Metal2 to Metal5. The global router estimated 252 um of
wire. The detailed router ended its first iteration with no violation, so
it ran no other.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Violations after iteration 0
     - 0
   * - Wire length
     - 192 um, of which 13 um on Metal2, 170 um on Metal3 and 8 um on Metal4
   * - Vias
     - 28

Checks
------

``signoff run signoff/mostrand.toml --only routed`` reads
``build/block/routed.odb`` and ``build/block/routed.gds``. At a16f9d4 it
passed. Every row cell is used as now drawn, the kit's KLayout DRC found no
violation, and LVS matched 30 devices.

The fault block_vddl_straps (``tests/faults/block_vddl_straps.patch``)
leaves the VDDL wires and straps out of the flow. LVS then finds each row's
VDDL as a net of its own, and routed fails.

signoff 1.6c refuses the early tap check (``--early``) for a library of
kind cells, with the placed database, a DEF or a Verilog netlist alike. CI
runs it and prints its verdict, and ``signoff/pending`` records the refusal
under ``plan:early:central``. The flow's own tap check stands in for it.

Gate-level test
---------------

tests/block.test runs the routed netlist, ``build/block/routed.v``, in
Icarus Verilog with the cells' models and their specify delays. The bench,
``tests/cases/block/central_test.v``, steps through all 16 combinations of
TXEN, ISO and S[1:0], waits 5 ns at each, and checks TXOFF = !TXEN | ISO and
STATUS = S, 32 checks in all, an X or Z counting as a failure. block-1.2
and block-1.5 swap the A and ISO connections of the isolo_x1 instance, in a
copy of ``block/central.v`` by the patch
``tests/faults/block_isolo_swap.patch`` and in a copy of the routed netlist,
and both must fail. block-1.3 and block-1.4 fail a missing netlist, a run
that stops before its closing line and garbled closing lines.

On two cores (``taskset -c 0,1``), ``make block block-gds`` from an empty
``build/block`` took 1.6 s.
