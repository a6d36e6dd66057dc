Row template
============

Every mostrand cell is drawn on one row template. The template fixes the site,
the supply rails, the wells, the strips along the rail edges and the
ThickGateOx layer, so that any two cells abut in either mirror and in rows
flipped across either rail. The numbers live in ``cells/template.tcl`` as the
variables of namespace ``template``, and the procedures there draw them. Each
value below is given with the kit rule that sets it. The rule values are
those of the kit's DRC table (``sg13g2_tech_default.json`` in the kit's
KLayout deck), which the tests in ``tests/template.test`` read.

Site and row
------------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - Value
     - Set by
   * - Site ``mostrand_hv``, width
     - 0.48 um
     - One Metal2 pitch of the kit's technology LEF, so that pin access
       points lie on the Metal2 tracks at x = 0.48 k
   * - Row height
     - 6.72 um
     - 16 Metal1 tracks of 0.42 um. The ringed PMOS pair of R1 in the design
       review sets it (see Height below)
   * - Site symmetry
     - Y
     - Cells are placed in either mirror about the vertical axis
   * - Macro symmetry
     - X Y
     - Rows alternate R0 and MX. With SYMMETRY Y alone on the macros,
       OpenROAD's tapcell and both placers leave every MX row empty and
       report nothing, so ``template::begin`` sets X Y and
       ``cells/lef.tcl`` refuses a macro without it
   * - Cell width
     - whole sites
     - ``template::begin`` refuses any other width

Supplies
--------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - Value
     - Set by
   * - VSS rail
     - Metal1, 0.48 um wide, centred on y = 0
     - M1.a is 0.16 um. The rail is shared with the flipped row below
   * - VDD rail
     - Metal1, 0.48 um wide, centred on y = 6.72 um
     - Shared with the flipped row above
   * - VDDL rail
     - Metal2, 0.30 um wide, centred on y = 1.68 um, full cell width
     - M2.a is 0.20 um. It is drawn in every cell, fill and tap included, so
       that a filled row carries one continuous VDDL line

Ports are numbered in the order of the cell's ``.subckt`` line in its
hand-written ``.cdl``, whatever the order in which they are drawn. The build
stops when a drawn pin is missing from that line or a port of the line is not
drawn.

Wells
-----

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - Value
     - Set by
   * - VDD NWell band
     - y = 4.24 um to 7.49 um, full width
     - It reaches 0.77 um past the VDD edge, which is the 0.15 um half of a
       straddling VDD tap plus NW.e1 (0.62 um)
   * - VDDL islands
     - y = 0.90 um to 2.44 um, at least 0.90 um from both side edges
     - Islands of two rows facing across the VSS edge, or of two cells
       facing across a side edge, keep NW.b1 (1.80 um) between them
   * - PWell gap
     - 2.44 um to 4.24 um
     - NW.b1 (1.80 um) between an island and the band, which are on
       different nets
   * - Island height
     - 1.54 um
     - A 0.30 um thick-oxide PMOS finger with NW.c1 (0.62 um) on both sides
   * - NMOS zone
     - 0.36 um to 3.62 um
     - Thick-oxide N+ keeps NW.d1 (0.62 um) from the band and from any island

Taller island
-------------

A cell whose island holds a ringed pair of thin-oxide PMOS uses a taller
island and a band that starts higher. lsdn_x1 is such a cell, because its
keeper and its output PMOS each have the gate on the other's drain, and the
hardening rules ring such a pair with ntap1 to VDDL. A thin ring needs NW.e
(0.24 um), the tap (0.30 um), pSD.d1 (0.03 um) and pSD.i (0.30 um) on each
side of the gate, so a finger of width W needs W + 1.74 um of island, which
the standard island of 1.54 um cannot hold.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - Value
     - Set by
   * - Tall island
     - y = 0.90 um to 2.94 um
     - A ringed thin finger of 0.30 um, and the bottom edge of the standard
       island
   * - Side margin of a tall island
     - at least 1.25 um
     - NW.b1 (1.80 um) to the corner of a neighbour's standard band at the
       side edge, 1.30 um above the island's top. The corner lies 1.80 um
       away
   * - VDD NWell band of the cell
     - y = 4.74 um to 7.49 um
     - NW.b1 (1.80 um) above the tall island
   * - Thin ring
     - ntap1, segments 0.30 um wide, outer edge 0.24 um inside the island's
       top and bottom
     - NW.e
   * - Ringed thin finger
     - at most 0.30 um, centred on y = 1.92 um
     - pSD.d1 and pSD.i (0.33 um) between the gate and the ring
   * - Thick NMOS above a tall island
     - N+ from 3.56 um to 4.12 um
     - NW.d1 (0.62 um) from the island and from the band

``template::band tall`` draws the band of such a cell.
``template::tall_island`` refuses a margin under 1.25 um and a cell that has
not drawn the tall band, and ``template::thin_ring`` refuses a ring that does
not lie 0.24 um inside a tall island. The guard of ``template::ring`` follows
the band that the cell has drawn, so a band ring in such a cell starts at
least 5.36 um up.

Poly cannot leave a closed ring, because a gate would form where it crosses
the tap. The gate contacts of the ringed fingers therefore sit in the ring's
hole beside the fingers, and their Metal1 leaves over the top segment, which
carries no Metal1. The side segments carry Metal1 and a via to the VDDL rail,
and the bottom segment carries a contact under each source that the cell
names. The Metal1 of the side segments ends 0.08 um below the hole's top, so
that a wire over the top segment can pass 0.18 um above it.

Above a tall island, NW.d1 from the island and from the band leaves 0.56 um
for thick-oxide N+, so a thick NMOS there is a row of short fingers, as
lsdn_x1's pull-down is. Thin-oxide N+ needs only NW.d (0.31 um) and can
stand from 3.25 um to 4.43 um.

Edge strips and edge taps
-------------------------

Only VDD ntap diffusion is drawn within 0.60 um of the VDD edge, and only VSS
ptap diffusion within 0.36 um of the VSS edge. The VSS strip is 0.06 um wider
than the plan's 0.30 um, because the ptap straddles the edge and other
diffusion must keep Act.b (0.21 um) from its inner side at 0.15 um.

A tap that straddles a rail edge is an edge tap. It is 0.30 um tall and
centred on the edge, so the flipped row beyond draws its own edge taps over
the same strip.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - Value
     - Set by
   * - VSS edge tap
     - ptap1, full cell width
     - Full-width taps of two rows either overlap or touch at any site offset
   * - VDD edge tap
     - ntap1, from 0.62 um inside the left edge to 0.62 um inside the right
     - NW.e1 (0.62 um) to the band's side ends at a row end. The ends of the
       taps of two rows then lie at least 0.28 um apart or overlap, which
       meets Act.b (0.21 um) at every offset on the site grid
   * - Edge tap contacts
     - one 0.16 um contact at each x = 0.48 k on the edge
     - Contacts of a mirrored or shifted neighbour either coincide or keep a
       whole site apart. Contacts at other positions overlap into bars and
       break CntB.a1 and CntB.b

The tap cell is 1.92 um (four sites) wide. It carries a VSS edge tap and a VDD
edge tap, which tie the substrate to VSS and the band to VDD, and it is the
end cap of every row. The width is the least that holds a VDD edge tap with
one contact at 0.96 um inside the 0.62 um insets. No other cell carries a VDD
or VSS tap except the guard rings of its cross-coupled pairs. The ntap1 ring
of a PMOS pair (``template::ring``) has the cell's VDD edge tap as its top
segment, and its lower segment lies at least 0.62 um (NW.e1) above the band's
lower edge. The ptap1 ring of an NMOS pair (``template::vss_ring``) mirrors
it in the NMOS zone. Its bottom segment is a VSS edge tap across the ring's
width, and its top segment ends at least 0.62 um (NW.f1) below the band's
lower edge, so it reaches 3.62 um at most. Signals leave either ring over the
segment that faces the other, where the ring carries no Metal1.

A ptap1 ring's side segment may run on the cell's side edge, as the keeper
ring of lsup_x1 does. It then merges with a neighbour's ring or VSS edge tap,
which are on VSS as well. Its contacts keep 0.17 um inside the edge, so that
those of a mirrored neighbour keep Cnt.b, and its bottom segment starts on a
site boundary, where an edge tap of the row below either meets it or keeps
Act.b from it. signoff's abutment check runs lsup_x1 beside every cell in
every flip.

ThickGateOx
-----------

Magic derives ThickGateOx from thick-oxide diffusion on GDS output and cannot
paint it, so a fill cell would have none and cells abutted across a fill cell
would leave a gap under TGO.e (0.86 um). Of the two ways the plan names, the
template takes the ThickGateOx shape over the whole cell. The cell procedure
records the cell's box and its cut-outs, ``cells/build.tcl`` writes them to
``build/mag/CELL.oxide`` next to the GDS, and ``cells/oxide.py`` adds the box
less the cut-outs to layer 44/0 of that GDS and merges it with the
ThickGateOx that Magic derived. Tap strips along both rails
were not taken, because they do not stop the ThickGateOx of two devices near a
side edge from leaving a gap under 0.86 um across the edge, and they would put
VDD and VSS taps into every cell.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - Value
     - Set by
   * - ThickGateOx
     - the cell from 0.43 um below the VSS edge to 0.43 um above the VDD
       edge, less the cut-outs
     - TGO.a (0.27 um) past the 0.15 um of an edge tap that lies outside the
       cell. The overhang stays within the 0.43 um margin of the next row's
       cut-outs
   * - Cut-out margin to every cell edge
     - 0.43 um
     - Two cut-outs facing across an edge leave TGO.f (0.86 um) of
       ThickGateOx between them
   * - Least cut-out width and height
     - 0.86 um
     - A cut-out is a space in ThickGateOx, so TGO.e (0.86 um) bounds it in
       both directions. ``template::cutout`` refuses a smaller one
   * - Cut-out margin to thin Activ
     - 0.27 um
     - TGO.b
   * - Cut-out margin to a thin gate
     - 0.34 um
     - TGO.d

Thick-oxide diffusion must keep 0.27 um from a cut-out. Magic bloats it by
that much when it derives ThickGateOx and bridges gaps under 0.86 um, so
thick diffusion closer to a cut-out would close it.

The GDS after ``cells/oxide.py`` is the layout of record, and signoff reads
it. The ``.mag`` under ``build/mag/`` has no ThickGateOx over the fill and
between devices, so a tool that takes a cell from its ``.mag`` must add the
layer the same way. Magic's own mask hints (cell property
``MASKHINTS_THKOX``) were tried first and dropped. Magic 8.3.629 saved them
into no ``.mag``, and for some cell names its GDS output kept only the first
rectangle of the hint, with no error.

Template check
--------------

``make template`` runs the template check, ``checks/template.py``, on the GDS
of every cell and on the built LEF, and ``make signoff`` and ``.ci/run`` fail
when it fails. The check carries its own copy of the numbers on this page
rather than reading ``cells/template.tcl``, so that a generator that drifts
from the template is caught. Each run is

::

   $PYTHON_EXE checks/template.py CELL GDS MACRO_LEF SITE_LEF

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Held to
   * - Site
     - ``mostrand_hv``, 0.48 by 6.72 um, SYMMETRY Y, CLASS CORE
   * - Macro
     - a whole number of sites wide, 6.72 um high, SYMMETRY X Y, on the site,
       and the GDS boundary (189/4) of the same size
   * - VSS and VDD rails
     - Metal1 over the full width, 0.48 um wide and centred on each edge, in
       the GDS and in the LEF pins, with no Metal1 past their outer edges
   * - VDDL rail
     - Metal2 from 1.53 to 1.83 um over the full width, in the GDS and as
       the whole LEF pin. The pin has no other layer, and the GDS labels VDDL
       on Metal2 only. No other Metal2 reaches a side edge
   * - VDDL Metal1
     - allowed inside the cell, but not within 0.50 um of the VSS or VDD
       edge and not touching a side edge. The check finds it through Via1
       from the VDDL label
   * - Band
     - from 4.24 um, or 4.74 um in a cell with a tall island, to 7.49 um over
       the full width
   * - Islands
     - 0.90 to 2.44 um and at least 0.90 um from each side edge, or 0.90 to
       2.94 um and at least 1.25 um in a cell with the tall band
   * - Edge strips
     - only ntap1 within 0.60 um of the VDD edge and only ptap1 within
       0.36 um of the VSS edge
   * - ThickGateOx
     - no further than 0.43 um past a rail edge and 0.27 um past a side
       edge, with every cut-out 0.43 um inside the cell, at least 0.86 um
       wide and high, 0.27 um around thin Activ and 0.34 um around thin gates
   * - Pin access
     - every signal pin of the LEF has at least two Via1 places at
       x = 0.48 k and y = 0.42 k, where its Metal1 encloses the via by
       0.01 um and 0.05 um and a Metal2 pad keeps 0.21 um from the VDDL rail
       and the other Metal2 of the macro

Magic writes every shape of the VDDL net into the pin, including the Metal1
that takes VDDL from the rail to the thin devices. ``cells/lef.tcl``
therefore moves the VDDL pin's shapes off Metal2 into the macro's
obstructions, so that a router joins VDDL only at the rail.

The check exits 0 when the cell passes, 1 with a line for each violation,
and 2 when it cannot judge a cell: a missing or garbled LEF, a missing or
unreadable GDS, a cell missing from either, and a GDS without Metal1, NWell
or the boundary. ``tests/template_check.test`` holds it to the library's six
cells and to cases that ``tests/cases/template_check/cases.py`` makes from
them at test time.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Test
     - Case
   * - check-1.1, check-1.2
     - every cell passes, and lsdn_x1 is judged with the tall band
   * - check-2.1 to check-2.4
     - VDDL on a Metal1 rail fails, VDDL Metal1 0.500 um from the VSS edge
       passes and 0.495 um fails, a VDDL pin with Metal1 fails, and the
       VDDL rail 5 nm high fails in the GDS and in the LEF
   * - check-3.1, check-3.2
     - a site and a macro 5 nm short fail
   * - check-4.1 to check-4.3
     - an island 0.900 um from a side edge passes and 0.895 um fails, a tall
       island 1.250 um away passes and 1.245 um fails, and a tall island under
       the standard band fails
   * - check-5.1, check-5.2
     - a cut-out 0.860 um wide passes and 0.855 um fails, and one 0.425 um
       from a side edge fails
   * - check-6.1
     - a pin with room for one via fails
   * - check-7.1, check-7.2
     - a missing LEF, a garbled LEF, a missing GDS and a call without its
       arguments fail with exit status 2

The fault vddl_metal1 (tests/faults/vddl_metal1.patch) draws the VDDL rail
and its pin on Metal1 in ``template::rails``. In signoff's faults check the
template check then prints "GDS labels VDDL on Metal1, not on Metal2 alone"
for every cell, with the rail and pin failures beside it.

Next to the kit's core rows
---------------------------

In the chip, rows of the kit's core cells (site CoreSite, 3.78 um, 1.2 V on
the top rail) drive mostrand rows. A probe with the kit's DRC, density
aside, between rows of tap, inv_x1 and fill and rows of kit inverters,
buffers and ties found the least clean gaps below. A gap is measured between
the two row edges, on which the rails are centred. The figures come from that
probe only. The full demonstrator, with a region of kit rows beside the
mostrand rows, is the build that will hold them, and it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Facing
     - Least clean gap
     - On the 0.42 um grid
     - Set by
   * - mostrand VSS to kit VSS
     - 0.85 um
     - 1.26 um
     - TGO.b, because mostrand's ThickGateOx reaches 0.43 um past its edge
   * - mostrand VSS to kit VDD
     - 1.16 um, or 1.29 um with VDDL islands on their own net
     - 1.26 um (1.68 um)
     - NW.f1 and NW.b1
   * - mostrand VDD to kit VSS
     - 1.16 um
     - 1.26 um
     - NW.f
   * - mostrand VDD to kit VDD
     - 2.96 um
     - 3.36 um
     - NW.b1 between the 3.3 V band and the 1.2 V NWell

Side by side, the last kit site and the first mostrand site must be 2.40 um
apart. The kit cells' NWell reaches 0.24 um past their side edge and the
mostrand band starts at the row edge, so NW.b1 (1.80 um) needs 2.04 um, which
is 2.40 um on the site grid. Within one row, a kit cell may stand only beside
a mostrand tap, at least 2.04 um away. The two libraries cannot share a rail,
because the ThickGateOx overhang would lie over the kit's thin devices and
their rail contacts sit half a site apart (x = 0.48 k here, 0.24 + 0.48 k in
the kit).

The kit's deck joins nets through transistor channels. In a real block it
therefore takes the 3.3 V band and a kit row's 1.2 V NWell for one net and
checks only NW.b (0.62 um) between them, so it reports a VDD-to-VDD gap of
0.86 to 1.16 um as clean although the wells touch. LVS of the block catches
that short. Wells that come closer than NW.b1 without touching pass both, so
the full demonstrator carries the project's own well check for them.

Height
------

The 16-track row was confirmed by device floorplans of lsup_x1 and lsdn_x1,
kept as test cases under ``tests/cases/`` and out of the library. Each places
every device at its planned size, with only the wiring that the kit's DRC
needs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Floorplan
     - Contents
   * - lsup_x1, 18 sites
     - Thin-oxide input inverter (PMOS 0.80 um in a VDDL island, NMOS
       0.50 um) in a cut-out with the island's ntap1, two 2.0 um thick NMOS
       pull-downs, the cross-coupled thick PMOS pair (two 0.50 um fingers)
       in an ntap1 ring whose top segment is the VDD edge tap, gate pads for
       the pair inside the ring with the four nets that leave it on Metal1,
       and the output inverter (NMOS 1.0 um, PMOS 1.2 um)
   * - lsdn_x1, 25 sites
     - First-stage thick PMOS as eight 0.30 um fingers (2.4 um) in a VDDL
       island, its 0.50 um thick NMOS between the island and the band, and
       the thin-oxide output inverter with the island's ntap1 in a cut-out

Inside the ring the pair's finger can be at most 0.55 um. The ring's lower
segment sits NW.e1 (0.62 um) above the band's lower edge, and the finger keeps
0.43 um of pSD.i1 and pSD.d1 to both ring segments. The floorplans use
0.50 um.

``make floorplans`` draws them and runs ``signoff run
tests/cases/floorplans.toml --only drc,abutment``. That runs the kit's
KLayout deck on each cell between taps, and every pair of tap, fill, inv_x1
and the two floorplans side by side in both mirrors with flipped rows above
and below. Both checks pass, so the height was not raised. The run is part of
``make test``.
