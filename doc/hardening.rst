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

The study of critical charge per node, which this document is to table
beside the deck's spacings, is not done yet. signoff/pending holds it under
plan:doc:hardening.
