======================
Design review findings
======================

This document is the project's record of the findings of the plan's design
review, R1 to R12, and of the findings S1 to S19, which came from a second
reading of the architecture plan, from probes on the landed
template and from the reviews of the changed plan. Each finding has a short
section that gives the failing case, the severity, the fix, the status and
the test or run that covers it.

A finding is covered when ``make test`` or ``signoff run
signoff/mostrand.toml`` holds a test or a check that fails on its failing case.
Where that test is not built yet, the entry names the key under which
signoff/pending holds it. Keys of the form ``mostrand:CHECK:ITEM`` are items
that signoff judges, and keys of the form ``plan:KIND:NAME`` are the project's
own items, which signoff cannot see. The issue that lands a covering test
writes the test's name into the entry and brings its status up to date, and it
removes the key from signoff/pending in the same change.

State of the library
====================

tap, fill, inv_x1, lsup_x1, lsdn_x1 and isolo_x1 are drawn. They pass drc,
abutment, lvs, pex, lef and original in ``signoff run
signoff/mostrand.toml``, and their macros say SYMMETRY X Y. A device floorplan of lsdn_x1 is drawn as a test case under
tests/cases/ to confirm the 16-track row, and ``make floorplans`` runs
signoff's drc and abutment on it and on the lsup_x1 floorplan through
tests/cases/floorplans.toml. The six cells are characterised at both
corners, and logic, liberty, arcs and rebuilt pass on their Liberty files and
Verilog models. The central block (doc/block.rst) places and routes tap,
fill, inv_x1, lsup_x1, lsdn_x1 and isolo_x1 and passes signoff routed.
lsup_x1 was redrawn at 22 sites with a 0.7 um pair and a
1.2/3.0 um output stage, and has its hold, cold and toggle benches
(doc/benches.rst) and its feedback fault. lsdn_x1 has its keeper in a tall
VDDL island and its contention bench, and isolo_x1 its A and ISO fault. The supply connection for users of the views
(block/supplies.tcl) and the supply check (checks/supply.tcl) exist with
their tests. The hardening deck (checks/harden.py) holds every cell to the
project's ring and spacing rules, and the template check
(checks/template.py) holds every cell's GDS and LEF to doc/template.rst.

R1. Ringed PMOS pair in the VDD band
====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The kit's generator draws a ring W + 1.48 um tall around a thick-oxide
       PMOS. In the 13-track row the band was 3.36 um tall, and with 0.62 um
       of NWell under the ring (NW.e1) a 0.46 um finger reached 5.92 um, above
       the 5.46 um cell edge. Not even a 0.15 um finger fitted.
   * - Severity
     - High.
   * - Fix
     - The row is 16 tracks (6.72 um) high. The ring's top segment straddles
       the VDD edge inside the edge strip, which holds only VDD ntap
       diffusion. A finger inside a ring is at most 0.53 um wide.
   * - Status
     - Covered. lsup_x1 holds its cross-coupled PMOS pair as four 0.35 um
       fingers, two for each transistor, in a closed ntap1 ring whose top
       segment is the VDD edge tap.
   * - Covered by
     - ``signoff run signoff/mostrand.toml`` on the views of 2195bf3, whose
       drc and abutment passed on lsup_x1 with its ring beside tap, fill and
       inv_x1 in every flip, and ``make floorplans`` on the lsup_x1
       floorplan. That the ring is closed is held by the hardening deck
       (doc/hardening.rst) in ``make harden``. harden-1.1 to harden-1.3 hold
       the deck to a closed ring, the same ring less one segment and a ring
       of the wrong tap type, harden-4.2 finds lsup_x1's pair in a closed
       ntap1 ring, and the fault lsup_ring_segment, which removes the ring's
       bottom segment, is caught by the deck in signoff's faults check.

R2. Well of lsdn_x1's thick-oxide PMOS
======================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - A 1.25 um island left 0.01 um of diffusion once NW.c1's 0.62 um was
       kept on both sides, so the PMOS of lsdn_x1's first stage had to sit in
       the VDD band. There its body is at 3.0 V at the slow corner and it
       gives 4 nA instead of 9 uA. The inner node then settles at -0.3 V, and
       with VDD off its source junction carries about 140 uA into the
       unpowered band.
   * - Severity
     - High.
   * - Fix
     - VDDL islands are 1.54 um tall and hold 0.30 um thick-oxide fingers.
       lsdn_x1's first-stage PMOS sits in an island.
   * - Status
     - Built. lsdn_x1's first-stage PMOS sits in a tall VDDL island as three
       0.80 um fingers (doc/template.rst, Taller island).
   * - Covered by
     - Signoff logic on lsdn_x1 at both corners in ``signoff run
       signoff/mostrand.toml``, which passed at 8fdd272. The supply_order
       bench with VDD off and VDDL up is held under plan:bench:supply_order.

R3. NWell islands across the VSS edge
=====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - With islands 0.31 um from the VSS edge, the islands of two flipped rows
       faced each other 0.62 um apart. The abutment check joins no VDDL
       rails, so the two islands are different nets and the kit's DRC reports
       NW.b1 (1.8 um). Mirrored thin-oxide cut-outs also left a 0.70 um strip
       of ThickGateOx against TGO.f (0.86 um), and a ptap under the VSS rail
       came 0.16 um from an island against NW.f1 (0.62 um).
   * - Severity
     - High.
   * - Fix
     - Islands keep 0.90 um from the VSS edge and from both side edges.
       Thin-oxide cut-outs keep 0.43 um from every cell edge, and the VSS edge
       strip holds only ptap diffusion.
   * - Status
     - Partly covered. The template procedures refuse to draw an island or a
       cut-out inside these margins, which stops the build but is not a test.
   * - Covered by
     - ``signoff run signoff/mostrand.toml`` covers the VSS edge strip with
       drc and abutment on tap, fill, inv_x1 and lsup_x1, and the island and
       cut-out of lsup_x1's thin input inverter with abutment in every pair
       and flip. ``make floorplans`` covers the islands and cut-outs of the
       lsup_x1 and lsdn_x1 floorplans in the same way, and drc and abutment
       cover the drawn lsdn_x1 with its tall island and its two cut-outs.
       The template check holds every cell's islands and cut-outs to their
       margins, and check-4.1 to check-5.2 put a case on each side of them.

R4. Critical charge of lsdn_x1
==============================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The node between lsdn_x1's stages is held high by the first-stage
       thick-oxide PMOS at 1.08 V. With a 1.2 um PMOS it upsets at 7 fC, or
       9 fC with 2 fF of wiring, which misses the 10 fC row. A hand estimate
       of 3 fF times 0.54 V plus 8.8 uA times 0.4 ns gives about 5 fC and
       agrees. A 2.4 um PMOS gives 10 to 12 fC and a 4.8 um PMOS 15 to 20 fC.
   * - Severity
     - High.
   * - Fix
     - The first-stage PMOS is at least 2.4 um wide in 0.30 um fingers, and
       seu_lsdn_x1 runs before lsdn_x1's layout is frozen. The row stays at
       10 fC.
   * - Status
     - Partly built. The drawn lsdn_x1 has a 2.4 um first-stage PMOS in three
       0.80 um fingers, which the tall island holds, a 2.0 um thick NMOS in
       four fingers, a 1.5 um thin keeper on the inner node in five
       0.30 um fingers, and a thin output inverter of 1.2 um (four fingers)
       and 0.6 um. seu_lsdn_x1 runs on it at both corners.
   * - First run
     - Before the layout was frozen, the critical charge of the inner node
       and of Y was searched on the netlist extracted at 14d1678, at the
       slow corner, by a probe deck run by hand and not kept in the
       repository. It used the plan's pulse (50 ps rise and 200 ps fall time
       constants) and a bisection over 14 runs between 0.1 fC and 1 pC. With
       10 fF on Y, the inner node struck to VSS with A low upset at 65.5 fC
       and struck from VDDL with A high at 174.7 fC, and Y upset at 49.5 fC
       (struck to VSS, A high) and 47.9 fC (struck from VDDL, A low). With
       1 fF on Y the figures were 61.9, 154.3, 41.9 and 40.4 fC. The least
       value, 40.4 fC at Y, lies above the 10 fC row and the 30 fC stretch
       row, so the sizes above were kept.
   * - Covered by
     - The specification rows qcrit_lsdn_x1 (10 fC) and
       qcrit_lsdn_x1_stretch (30 fC), judged by signoff on the bench
       seu_lsdn_x1 (benches/seu.tcl). At a900fa7 its least value was 39.6 fC
       at the slow corner, at Y, and the inner node took 61.3 fC
       (doc/hardening.rst).

R5. VDDL Metal1 in the template check
=====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - Cont lands only on Metal1, so in lsup_x1, lsdn_x1, lsupen_x1 and
       lsup_x4 the thin-oxide PMOS source and the island's ntap1 reach the
       Metal2 rail through VDDL Metal1 and Via1. A template check that banned
       VDDL Metal1 outright would fail every clean shifter.
   * - Severity
     - Medium.
   * - Fix
     - VDDL Metal1 is allowed inside a cell, but not within 0.5 um of the top
       or bottom edge and not touching a side edge. The VDDL pin is Metal2
       only.
   * - Status
     - Covered. ``cells/lef.tcl`` moves the VDDL pin's Metal1 into the
       macro's obstructions, so the pin is Metal2 only.
   * - Covered by
     - The template check (doc/template.rst). check-1.1 passes the clean
       lsup_x1 and lsdn_x1 with their VDDL Metal1 inside the cell, check-2.1
       fails a VDDL Metal1 rail, check-2.2 passes VDDL Metal1 0.500 um from
       the VSS edge and fails it at 0.495 um, and check-2.3 fails a VDDL pin
       with Metal1. The fault vddl_metal1, which draws the VDDL rail on
       Metal1 in ``template::rails``, is caught by the check in signoff's
       faults check.

R6. Sense of the LVDS enable path
=================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - lsup_x1, isolo_x1, inv_x1 and inv_x4 gave ``TXOFF = TXEN & !ISO``, so
       ISO high turned the driver on. The routed check judges only DRC and
       LVS and would not have caught it.
   * - Severity
     - Medium.
   * - Fix
     - lsup_x1, isolo_x1 and inv_x4 give ``TXOFF = !TXEN | ISO``, and inv_x1
       gives TXON.
   * - Status
     - Covered for the central block, whose last stage is inv_x1 and gives
       TXOFF. The full demonstrator with inv_x4 and TXON is not built yet.
   * - Covered by
     - block-1.1 runs the routed netlist of the central block in Icarus
       Verilog and checks TXOFF = !TXEN | ISO in every input state, and
       block-1.2 and block-1.5 fail copies with A and ISO swapped at the
       isolo_x1 instance (doc/block.rst). The full demonstrator's test, with
       EN low, is held under plan:test:gate_level.

R7. Ends of the search ranges
=============================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The kit's sg13g2_LevelUp stops toggling above about 780 Mbit/s, so a
       first probe at 2.5 Gbit/s saw no edge and the failed measure voided
       the run. sg13g2_inv_1 still toggles at 5 Gbit/s, so the old top bound
       would have been read as its rate. A +1 pC pulse into isolo_x1's series
       NMOS node drives it to 9.7 V without an upset, and the old search would
       have returned 1000 fC as a critical charge.
   * - Severity
     - Medium.
   * - Fix
     - Every search simulates the top of its range first. A toggle probe with
       no output crossing, or with fewer than 8, counts as outside the
       window, and the toggle range runs to 20 Gbit/s. A node with no upset
       up to 1 pC is printed as such and kept out of the least value. A search
       that ends at a bound prints the bound with "at least". A node with N+
       drain diffusion is struck from the node to VSS, and a node with P+
       drain diffusion from its NWell net into the node.
   * - Status
     - Covered for the toggle bench (benches/toggle.tcl) and the
       critical-charge bench (benches/seu.tcl). The toggle run on inv_x1 is
       not built yet.
   * - Covered by
     - toggle-2.1 holds the search to 14 runs with the top of the range
       first, and toggle-2.2 to a cell inside the window at 20 Gbit/s and one
       outside at 10 Mbit/s, neither of which gives a rate. toggle-1.4 and
       toggle-1.5 put a run with 7 crossings or none outside the window.
       seu-2.1 holds the charge search to 14 runs with 1 pC first, and
       seu-2.2 to a node that 1 pC does not upset, which is printed as such
       and left out of the least value, and to one that 0.1 fC upsets. The
       strike senses follow the extracted devices (seu-1.1). The inverter's
       toggle run is held under plan:bench:toggle_inv.

R8. Cross-check of the toggle rate
==================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - sg13g2_LevelUp's 71 ps difference between rise and fall delay predicts
       1.41 Gbit/s, but the cell leaves the duty-cycle window near
       550 Mbit/s, where the bit time meets its 1.3 ns delay. For a balanced
       lsup_x4 that prediction has no limit at all.
   * - Severity
     - Medium.
   * - Fix
     - The duty cycle at 160 Mbit/s is compared, within 0.5 points, with 50 %
       less the delay difference over twice the bit time. For sg13g2_LevelUp
       both the prediction and the simulation give 49.43 %. The rate is
       compared with a fixed sweep of 16 rates, which must bracket the
       bisection result within one sweep step. S16 later replaced the
       balanced input of the duty comparison with an unequal one.
   * - Status
     - Covered on lsup_x1.
   * - Covered by
     - toggle-2.3 runs the sweep of 16 rates and the bisection on the
       extracted lsup_x1 at the slow corner, and toggle-3.1 the duty
       comparison of S16. The rate of lsup_x4 is judged by the
       specification row toggle_rate, held under mostrand:spec:toggle_rate
       until lsup_x4 is drawn.

R9. Tap distance at the row starts
==================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - OpenROAD's tapcell places taps in a checkerboard at twice the given
       distance and puts no tap at x = 0. With a distance of 35 um, N+ at the
       west end of a row, where the shifters sit, lay 35 um or more from a
       tie, against LU.b's 20 um.
   * - Severity
     - Medium.
   * - Fix
     - The block uses ``tapcell -distance 17`` with the tap cell, which is
       1.92 um wide, as the end cap of every row.
   * - Status
     - Covered for the central block, whose rows start and end with a tap.
       signoff's own early tap rule cannot run on a library and stands in
       signoff/pending under plan:early:central.
   * - Covered by
     - signoff routed, which passed in the clean-clone CI run at fb020b9 and
       runs the kit's DRC on the block, and the flow's tap check
       (block/taps.tcl), which stops the flow when a placed cell lies more
       than 20 um from a tap in its row, with taps-1.1 to taps-1.4.

R10. Pin access tracks
======================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - sg13g2_tech.lef puts the Metal2 tracks at x = 0.48 k um. A Via1 at
       x = 0.24 um lay 0.04 um from wires on both neighbouring tracks, against
       M2.b's 0.21 um, and blocked two tracks.
   * - Severity
     - Medium.
   * - Fix
     - Access points lie on x = 0.48 k um inside the cell. Routes that cross a
       row use Metal4, because the VDDL rail closes Metal2 once per row.
   * - Status
     - Covered for the cells. Every signal pin of the six cells has at least
       three Via1 places on the tracks.
   * - Covered by
     - The template check's pin rule, with check-6.1 failing a pin that has
       room for one via, and the central block, whose tracks follow the site
       and which routed with no violation in one router iteration and passed
       signoff routed in the CI run at fb020b9.

R11. Transient step of the characteriser
========================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - A 30 ns run of an eight-device thick-oxide shifter takes 3.6 s at a
       1 ps step and 0.65 s at 5 ps. The 1,300 runs of the library at 1 ps
       would take about 18 minutes on 2 cores, against the 10 minutes
       budgeted for characterisation.
   * - Severity
     - Medium.
   * - Fix
     - The characteriser's transient runs use a largest step of 5 ps, which
       stays within the 5 % or 2 ps that signoff arcs allows.
   * - Status
     - Built. char/char.tcl runs every transient with a largest step of 5 ps.
   * - Covered by
     - signoff arcs, which passes on tap, fill and inv_x1 at both corners.
       In the clean-clone CI run at 9d01a75 its largest difference was
       2.7 ps on a slow-corner slew of 583 ps (0.5 %), against its 5 % or
       2 ps. The characterisation time of these cells and its projection
       for twelve cells are in doc/budget.rst.

R12. ThickGateOx across abutments
=================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - No Magic layer paints ThickGateOx. Magic's GDS output derives it from
       thick-oxide diffusion bloated by 0.27 um, so a thick NMOS drawn alone
       came out with 44/0 around its diffusion only, and a fill cell has
       none. Two cells abutted across a 0.48 um fill cell then leave a
       ThickGateOx gap under TGO.e's 0.86 um. This case was found while the
       other findings were checked against the kit's Magic technology, and
       not by a reviewer.
   * - Severity
     - High.
   * - Fix
     - The template draws ThickGateOx over the whole cell less the thin-oxide
       cut-outs. The batch script adds it to the GDS that Magic writes
       (cells/oxide.py), reaching 0.43 um past both rail edges, so every
       abutment, fill cells included, has continuous ThickGateOx. That GDS
       is the layout that signoff reads. Tap strips along both rails, the
       plan's other option, were not adopted. Magic's mask hints were tried
       first and dropped, because Magic 8.3.629 lost hint rectangles for
       some cell names without an error.
   * - Status
     - Partly covered.
   * - Covered by
     - ``signoff run signoff/mostrand.toml --only drc,abutment`` on tap, fill
       and inv_x1, and ``make floorplans`` on the lsup_x1 and lsdn_x1
       floorplans, whose cut-outs are holes in the layer. The abutment check
       lays the cells in rows that chain every pair in every flip, which
       puts fill cells between other cells. The template check holds every
       cell's ThickGateOx and cut-outs (check-5.1, check-5.2). The block
       GDS must take each cell from its GDS and not from its .mag, and signoff
       routed will cover that under mostrand:routed once the block exists.

S1. Up-shifter pull-downs at the cold contention corner
=======================================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The up-shifters lsup_x1, lsupen_x1 and lsup_x4 are sized and signed
       off at the slow corner (ss, 125 C), but their pull-downs are weakest
       against the PMOS pair when cold. A thick-oxide threshold near 0.7 V
       rises by about 1 mV/K on cooling. From 125 C to -40 C the overdrive of
       a pull-down with 1.08 V on its gate therefore falls from about 0.45 V
       to 0.28 V, and the pull-down loses about 2.5 times in strength
       relative to the PMOS. VDD at 3.3 V with VDDL at 1.08 V, which
       independent supplies allow, makes it worse. The plan first simulates
       -40 C in build step 9 and never pairs these two supplies.
   * - Severity
     - High.
   * - Fix
     - Every up-shifter is also sized at two cold contention points, sf and
       ss at -40 C with VDDL at 1.08 V. The plan first set VDD to 3.3 V
       there, and its later finding S9 raised it to 3.6 V, the top of VDD's
       range. A full-swing switching test at these points gates the
       project's own bench from the cell's first layout on.
   * - Probe
     - The decks in ``tests/cases/cold_contention/`` simulate an up-shifter
       at the lsup_x1 floorplan's sizes (PMOS pair 0.50 um, output inverter
       1.2 um and 1.0 um, thin input inverter) on schematic netlists, with
       the pull-down width swept from 1.0 um to 2.4 um. Each deck was run
       once with ``PDK=ihp-sg13g2 ngspice -b DECK.sp`` beside the kit's
       ``.spiceinit``, at VDD 3.3 V for the cold points. No deck was run at
       VDD 3.6 V. The table below gives the least pull-down width at which
       the output follows both edges of a 1.08 V input within 19 ns.
   * - Result
     - The cold sf point is the one that sizes the pull-downs. For this
       circuit it asks for about 1.3 times the width of the hot slow corner,
       less than the estimate above, so the case holds in direction. The
       floorplan's 2.0 um pull-downs keep a margin of 1.4 hot and 1.1 at the
       cold sf point.
   * - Status
     - Covered for lsup_x1. Its pull-downs are 5.2 um each, sized with the
       keeper pair in place, and it switches fully both ways at both cold
       points. lsupen_x1 and lsup_x4 are not drawn yet.
   * - Covered by
     - The spec row cold_lsup_x1, judged by signoff on the bench
       cold_lsup_x1 (benches/cold.tcl) on the extracted lsup_x1, at VDD
       3.6 V and VDDL 1.08 V. The benches of lsupen_x1 and lsup_x4 are held
       under plan:bench:cold_contention. The probe below came before the
       keeper pair and S9 and is kept as the record of S1's case.

.. list-table:: Least pull-down width in the cold-contention probe
   :header-rows: 1
   :widths: 30 40 30

   * - Deck
     - Process, temperature, VDD
     - Least width
   * - ss_125c_3p0v.sp
     - ss, 125 C, 3.0 V
     - 1.4 um
   * - tt_25c_3p3v.sp
     - tt, 25 C, 3.3 V
     - 1.4 um
   * - ss_m40c_3p3v.sp
     - ss, -40 C, 3.3 V
     - 1.7 um
   * - sf_m40c_3p3v.sp
     - sf, -40 C, 3.3 V
     - 1.8 um

S2. Flipped rows left empty
===========================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - With the macros at SYMMETRY Y, an OpenROAD floorplan of five
       mostrand_hv rows, alternating R0 and MX, got no tap, end cap or cell in
       its two MX rows from tapcell or either placer, and nothing was
       reported.
   * - Severity
     - High.
   * - Fix
     - ``template::begin`` gives every row cell SYMMETRY X Y, and
       ``cells/lef.tcl`` refuses a macro that does not say it. The site keeps
       SYMMETRY Y.
   * - Status
     - Covered. The committed LEF says SYMMETRY X Y for every cell, and the
       central block places cells in both of its MX rows.
   * - Covered by
     - views-4.1 and views-4.2 in ``make test`` read the rebuilt and the
       committed LEF, views-4.3 the site, and views-5.2 gives
       ``cells/lef.tcl`` a macro with SYMMETRY Y alone. The central block,
       with rows R0, MX, R0 and MX, passed signoff routed in the CI run at
       fb020b9 (doc/block.rst).

S3. VDDL rails out of pdngen's reach
====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - ``add_pdn_connect`` from Metal4 to Metal2 reports that it finds no
       shapes on Metal2, because the VDDL rails are cell pins and not grid
       shapes.
   * - Severity
     - High.
   * - Fix
     - The block script draws a Metal2 special wire of VDDL over each row's
       rail with OpenDB and runs pdngen a second time with the existing grid
       and Metal4 VDDL straps down to Metal2.
   * - Status
     - Covered. block/flow.tcl draws a Metal2 VDDL wire over each row's rail
       and a second pdngen grid with Metal4 VDDL straps down to Metal2.
   * - Covered by
     - signoff routed on the central block, which holds lsup_x1 and lsdn_x1,
       in the CI run at fb020b9, and the fault block_vddl_straps, which
       leaves the VDDL wires and straps out and is caught by routed's LVS.

S4. The kit's deck beside kit core rows
=======================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The kit's deck joins nets through transistor channels, so it takes
       the 3.3 V band and a kit row's 1.2 V NWell for one net and checks
       NW.b (0.62 um) instead of NW.b1 (1.80 um). At VDD-to-VDD gaps of
       0.86 to 1.16 um it reports clean while the wells touch.
   * - Severity
     - Medium.
   * - Fix
     - doc/template.rst states the least gaps to kit rows (1.26 um on the
       grid for three facings, 3.36 um for VDD to VDD, 2.40 um side by
       side). The full demonstrator holds a kit core region at those gaps,
       checked by DRC and LVS, and the project's own well check measures
       wells that come closer than NW.b1 without touching.
   * - Status
     - Documented from a probe. Nothing in the repository holds it yet.
   * - Covered by
     - Not built yet. The full demonstrator is held under plan:block:demo
       and the well check under plan:check:well.

S5. Silent errors and one-sided tests
=====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - A cell that painted an unknown layer built with exit 0 and a GDS. A
       batch of 32 mutations of the product code was run against
       ``make test`` at 62fe052, and 15 of them passed. Among them were
       guards checked on one side only, a least-gap picker that returned the
       greatest, a rule row computed without its half tap and supplies
       numbered in another order.
   * - Severity
     - Medium.
   * - Fix
     - ``cells/build.tcl`` fails the build on any line that Magic prints to
       stderr while it draws and writes a cell, and removes the GDS.
       ``cells/draw.sh`` fails and removes the GDS when Magic or
       ``cells/oxide.py`` fails. ``cells/lef.tcl`` fails on a missing LEF.
       Ports follow the ``.subckt`` line. Each guard has a case on each
       side, each rule row is compared with a number worked out by hand,
       and ``tests/all.tcl`` fails unless every test file reports its
       totals, every failure is a listed miss and the count reaches
       tests/expected_count.
   * - Status
     - Covered, for the mutations in the table below.
   * - Covered by
     - build-2.4 (unknown layer), build-2.5 (a GDS that Magic cannot
       write), build-3.1 to build-3.4 (schematic and
       ports), build-4.1 to build-4.3 (``cells/draw.sh``), views-2.* (port
       indices against the ``.subckt`` line of every cell), views-5.1 to
       views-5.3 (``cells/lef.tcl``), generators-1.* to generators-8.* (one
       case on each side of every guard), oxide-2.5 to oxide-2.8 (each
       corner of a cut-out), template-2.* (one grid step past each limit),
       template-5.* (hand numbers) and template-6.* (least positive value in
       both orders), and runner-1.* to runner-4.* (the test runner on copies
       of a sample suite, with a planted file that calls ``exit 0`` and a
       planted copy that returns early).

The mutations below were each applied by a text replacement to one file of a
copy of commit 230e012, and ``tclsh tests/all.tcl -jobs 2`` was run on the
copy. The script that applied them is not committed. The first group is the
list of the repair issue, the second was added in the same run.

.. list-table:: Mutations of the product code and the tests that fail on them
   :header-rows: 1
   :widths: 55 45

   * - Mutation
     - Failed tests
   * - ``template::cutout`` without its right-edge test
     - generators-2.2
   * - ``template::cutout`` without its top-edge test
     - generators-2.4
   * - ``template::island`` without its right-side test
     - generators-4.2
   * - ``template::begin`` accepting 0 sites
     - generators-1.2
   * - the edge-contact guard removed
     - generators-5.4
   * - ``devices::tap`` enclosure checked on the left only
     - generators-7.2 to generators-7.4
   * - ``cells/oxide.py`` testing the lower-left corner of a cut-out only
     - oxide-2.6, oxide-2.8
   * - ``cells/oxide.py`` testing the upper-right corner only
     - oxide-2.5, oxide-2.7
   * - the least positive gap picker returning the greatest
     - template-2.24, template-5.13, template-6.1, template-6.2,
       template-6.5
   * - "band over the VDD edge tap" without the half tap
     - template-5.8, and the count fell below tests/expected_count
   * - ports numbered in the order drawn
     - views-2.tap, views-2.fill, views-2.inv_x1
   * - supplies numbered VSS VDD VDDL after the signals
     - views-2.tap, views-2.fill, views-2.inv_x1
   * - ``cells/draw.sh`` exiting 0 after a Magic failure
     - build-4.1
   * - ``cells/draw.sh`` exiting 0 from every failure
     - build-4.1, build-4.2
   * - ``cells/oxide.py ... || true`` in ``cells/draw.sh``
     - build-4.2
   * - ``cells/lef.tcl`` skipping a cell without a LEF
     - views-5.1
   * - ``cells/lef.tcl`` without its SYMMETRY test
     - views-5.2
   * - ``template::begin`` setting SYMMETRY Y
     - views-1.1, views-4.1, views-5.1
   * - ``cells/build.tcl`` without its test for Magic errors after drawing
     - build-2.4
   * - ``template::cutout`` without its width test against TGO.e
     - generators-3.1
   * - ``template::cutout`` without its height test against TGO.e
     - generators-3.2
   * - ``tests/all.tcl`` without its expected count
     - runner-1.2, runner-2.2
   * - ``tests/all.tcl`` without its test for a file that reports no totals
     - runner-2.1, runner-2.3
   * - ``template::cutout`` without its left-edge test
     - generators-2.1
   * - ``template::cutout`` without its bottom-edge test
     - generators-2.3
   * - ``template::island`` without its left-side test
     - generators-4.1
   * - ``template::vdd_edge_tap`` without its right-side test
     - generators-5.2
   * - ``template::ring`` without its test against the band
     - generators-8.1
   * - ``template::finish`` accepting a pin that is not a port
     - build-3.4
   * - ``template::finish`` accepting a port that is not drawn
     - build-3.3
   * - ``tests/all.tcl`` keeping a listed miss that passes
     - runner-3.3
   * - ``tests/all.tcl`` accepting skipped cases
     - runner-2.4
   * - ``tests/all.tcl`` always exiting 0
     - runner-1.2 and ten more runner cases. The mutated runner then
       exits 0 itself, so ``.ci/run`` also fails on a ``problem:`` line or
       a missing closing line in the output of ``make test``
   * - ``cells/build.tcl`` without its test for Magic errors while the views
       are written
     - none in that run. build-2.5, which makes the GDS path a folder so
       that Magic cannot write it, was added after it and fails on this
       mutation

The second review drew 36 mutations with Python's
``random.Random(20261221)``, its lines weighted over char/, benches/,
cells/template.tcl with cells/devices.tcl, and tests/all.tcl with
tests/common.tcl, and ran ``tclsh tests/all.tcl -jobs 2`` on a copy for each.
By its account the tests alone caught 22 of them, seven broke the extraction
or a signoff check, and three changed no output. Those 32 were not run again
here, and their catches are the review's. The survivors it listed are in the
table below, with one line chosen where it named a kind of change. Each was
applied by a text replacement to a copy of the work tree once its case was
written, with the build folder of a clean ``make mag lef extract`` copied in,
and ``tclsh tests/all.tcl -jobs 2`` was run on the copy. Every failed test in
the table was seen in those runs, and each run exited 1.

.. list-table:: Survivors of the second draw and the tests that now fail on them
   :header-rows: 1
   :widths: 55 45

   * - Mutation
     - Failed tests
   * - ``tests/all.tcl`` dropping the problem of a file whose totals count
       failures that it does not name (``lappend`` replaced by ``list``)
     - runner-2.5
   * - ``tests/all.tcl`` waiting for the files from the second on
     - runner-1.1 to runner-4.2, 14 cases. The mutated runner itself
       reported ``bench.test was never run`` and exited 1, where it used to
       wait for ever, because the runner now waits only while a file runs
       and counts a file that never ran as a problem
   * - ``bench::at_rail`` with ``<`` for the low rail
     - bench-3.8
   * - ``cold::edges`` putting the 50 % point at a quarter of the ramp
     - bench-4.1 to bench-4.3, whose 50 % points are now fixed numbers, and
       bench-4.8
   * - ``cold::simulate`` passing the header and the netlist to
       ``cold::deck`` in swapped order
     - bench-6.2
   * - ``cold::deck`` calling ``bench::header`` with the process and the
       temperature swapped
     - bench-6.2
   * - ``hold::report`` calling ``bench::figure`` with its name and value
       swapped
     - bench-6.1
   * - ``hold::simulate`` reading point 2 of each run instead of point 1
     - bench-6.1
   * - ``supply_range VDDL 1.08 2.64`` in char/cells.tcl
     - char-6.12
   * - ``is_filler_cell : false;`` in char/liberty.tcl
     - char-6.13
   * - ``specify::lookup`` with its row and column indices swapped
     - char-7.8
   * - ``devices::contact_x`` subtracting the offset on the right
     - generators-9.1

S6. Toggle window with a partial swing
======================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The kit's LevelUp, extracted, at the typical corner with 200 fF, keeps
       its duty cycle within 45 to 55 % up to 1162 Mbit/s while its output
       swings only from 0.78 to 2.77 V.
   * - Severity
     - Medium.
   * - Fix
     - A toggle run whose output does not come within 10 % of both rails in
       each of the last 8 periods counts as outside the window. For the same
       case the rate falls to 852 Mbit/s.
   * - Status
     - Covered.
   * - Covered by
     - toggle-1.2 and toggle-1.3 put a run whose output stops at 89.9 % of
       VDD, or at 10.1 %, in one of the last 8 periods outside the window,
       and runs at 90.1 % and 9.9 % inside.

S7. Up-shifter current with VDDL off for long
=============================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The kit's LevelUp, extracted, with VDDL and its input at 0 V and its
       latch seeded with the output high, lets its low latch node drift to
       0.67 V (typical) or 0.97 V (slow) at DC, and VDD then draws 5.9 uA or
       32 uA. A 1 us transient shows nothing, because the drift takes
       milliseconds. A plain shifter sized for speed held at ss but lost its
       state at sf, 125 C, with 51 uA.
   * - Severity
     - High.
   * - Fix
     - Every up-shifter holds its low latch node with a keeper pair of thick
       NMOS, each gated by the other latch node. The hold bench seeds a DC
       operating point in each latch state at tt, ss, sf, fs and ff, 125 C,
       VDD 3.0 V and 3.6 V.
   * - Status
     - Covered for lsup_x1. The redrawn cell held both states at all 20
       points with at most 2.039 nA from VDD (ff, VDD 3.6 V, q high). The
       stretch row of 1 nA is missed and stands in signoff/pending.
   * - Covered by
     - The spec rows hold_lsup_x1 and hold_idd_lsup_x1, judged by signoff on
       the bench hold_lsup_x1 (benches/hold.tcl) on the views of 2195bf3.
       bench-5.1
       compares one of its currents with the sum of the off currents on the
       leakage path and fails outside 0.8 to 1.25 times that sum, so a
       factor of 2 lies well outside it. bench-6.1 runs the whole bench on
       the extracted lsup_x1 in ``make test``. The supply-order bench, which also takes this current
       from a DC operating point in each latch state, runs on lsup_x1 and
       lsdn_x1 (doc/hardening.rst), and order-3.1 holds it to the hold
       bench's figure at one point.

S8. Wells closer than NW.b1 that do not touch
=============================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - A kit region 1.44 um beside the mostrand region leaves the wells
       1.20 um apart, and a VDD-to-VDD row gap of 2.52 um leaves them closer
       than NW.b1 as well. The kit's deck joins the two nets through
       transistor channels and checks only NW.b (0.62 um), and LVS sees
       nothing until the wells touch.
   * - Severity
     - High.
   * - Fix
     - The project's own well check measures every 3.3 V NWell of the merged
       demonstrator GDS against every NWell it does not merge with and fails
       under 1.80 um. Its tests hold a 1.92 um side gap that must fail and
       2.40 um that must pass. The demonstrator stacks one kit row against a
       mostrand row.
   * - Status
     - Not built yet.
   * - Covered by
     - Not built yet. The well check is held under plan:check:well and the
       full demonstrator under plan:block:demo.

S9. VDD at the cold contention points
=====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The cold points ran at VDD 3.3 V, but the PMOS of the pair gains
       drive up to VDD 3.6 V while the pull-down, gated by VDDL, does not.
   * - Severity
     - Medium.
   * - Fix
     - The cold bench runs at VDD 3.6 V and VDDL 1.08 V, and the hold bench
       at VDD 3.0 V and 3.6 V.
   * - Status
     - Covered for lsup_x1. The schematic probe
       ``tests/cases/cold_contention/keeper_sf_m40c_3p6v.sp`` of lsup_x1's
       circuit, keeper pair included, switched at sf, -40 C, VDD 3.6 V with
       3.6 um pull-downs and not with 3.2 um, and its ss twin switched from
       2.8 um. The drawn 5.2 um keep a margin of 1.44 at the sf point. Both
       decks were run once with ``PDK=ihp-sg13g2 ngspice -b DECK.sp``
       beside the kit's ``.spiceinit``.
   * - Covered by
     - The spec rows cold_lsup_x1, hold_lsup_x1 and hold_idd_lsup_x1 on the
       benches cold_lsup_x1 and hold_lsup_x1.

S10. Cold and hold points as corners
====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - Extra [[corner]] entries for the cold and hold points would run every
       locked row and the Liberty re-simulation there too, which the CI
       budget cannot hold.
   * - Severity
     - Low.
   * - Fix
     - The hold and cold benches set their own process, temperature and
       supplies, and signoff/mostrand.toml gives them ``no_corners`` with
       that reason.
   * - Status
     - Covered. signoff still runs each such bench once at each of the two
       corners, with the same figures, which costs one extra run of each.
   * - Covered by
     - doc/budget.rst, which gives the benches' time in CI.

S11. NMOS zone and the VSS edge strip
=====================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - A 3.3 um pull-down finger drawn from y = 0.30 um lies 0.15 um from the
       ptap that straddles the VSS edge, against Act.b's 0.21 um.
   * - Severity
     - Low.
   * - Fix
     - The NMOS zone runs from 0.36 um to 3.62 um, so a single thick-oxide
       NMOS finger is at most 3.26 um wide.
   * - Status
     - Covered for the drawn cells and the template's numbers. The template
       check holds every cell's VSS edge strip to ptap1 alone.
   * - Covered by
     - The template rule row "VSS edge tap to other diffusion" against
       Act.b, with template-2.* one grid step past it and template-5.* on
       its hand number, and signoff drc on lsup_x1, whose pull-downs are
       drawn as 2.6 um fingers. The template check holds only ptap1 within
       0.36 um of the VSS edge in every cell.

S12. lsdn_x1's inner node near the 10 fC row
============================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - A schematic probe of the planned lsdn_x1, with a 2.4 um thick PMOS, a
       1.0 um thick NMOS and a thin output inverter, at ss, 125 C, VDD 3.0 V,
       VDDL 1.08 V and 10 fF, upset its inner node at 13.0 fC when struck to
       ground with A low.
   * - Severity
     - High.
   * - Fix
     - A thin keeper PMOS from VDDL to the inner node with its gate on Y, and
       the thick NMOS widened to 2.0 um so that it still wins at sf, 125 C.
   * - Status
     - Built. The first run in R4 gave 65.5 fC on the inner node with 10 fF.
   * - Covered by
     - contend_lsdn_x1 for the thick NMOS against the keeper, and the rows
       qcrit_lsdn_x1 and qcrit_lsdn_x1_stretch on seu_lsdn_x1 for the
       critical charge.

S13. The keeper's ring in a VDDL island
=======================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The keeper and the output PMOS of lsdn_x1 form a cross-coupled pair,
       which the hardening rule rings with ntap1 to VDDL inside the island.
       A thin ring needs W + 1.74 um of height for a finger W, and the
       template's island is 1.54 um tall.
   * - Severity
     - High.
   * - Fix
     - A taller island for cells with a ringed thin pair, from 0.90 to
       2.94 um and at least 1.25 um from the side edges, with the cell's
       band from 4.74 um (doc/template.rst).
   * - Status
     - Built. lsdn_x1 holds the keeper and the output PMOS as 0.30 um
       fingers in a closed ntap1 ring inside a tall island, at 29 sites.
   * - Covered by
     - drc and abutment on lsdn_x1 in ``signoff run
       signoff/mostrand.toml``, the tall-island guards and rule rows in
       tests/template.test, and the hardening deck, which finds the pair on
       inner and Y in a closed ntap1 ring (harden-4.1). The template check
       judges lsdn_x1 with the tall band (check-1.2) and holds tall islands to
       their 1.25 um margin (check-4.2).

S14. lsdn_x1's contention where it is hardest
=============================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - lsdn_x1's thick NMOS is gated by VDD and fights a keeper driven by
       VDDL, so its hard point is hot, sf, VDD 3.0 V and VDDL 1.32 V. The
       cold points of the up-shifters are the easiest there on all three
       axes.
   * - Severity
     - High.
   * - Fix
     - The bench contend_lsdn_x1 switches the extracted cell both ways at sf
       and ss, 125 C, VDD 3.0 V, VDDL 1.32 V, and at fs, -40 C, VDD 3.6 V,
       VDDL 1.08 V. The Liberty's VDDL range, 1.08 to 1.32 V, is no wider
       than what is run.
   * - Status
     - Covered. doc/benches.rst gives the settling times.
   * - Covered by
     - The spec row contend_lsdn_x1, judged by signoff on the bench
       contend_lsdn_x1 (benches/contend.tcl). bench-7.1 to bench-7.4 hold its
       points, its judgement against VDDL, its deck and a whole run on the
       extracted lsdn_x1.

S15. Step delays as the latch's target
======================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The 27-site lsup_x1 fell about twice as slowly as it rose, and kept a
       1010 pattern within 45 to 55 % only to 248 Mbit/s at 10 fF. A review
       probe that skewed its output stage to 1.2/7.0 um balanced the step
       delays within 15 ps at the slow corner, but the rising edge slowed
       from 0.57 to 1.08 ns, the duty cycle at 640 Mbit/s was 58 % and at
       1.1 Gbit/s the output no longer swung.
   * - Severity
     - Medium.
   * - Fix
     - The targets are the toggle bench's own figures. lsup_x1 into 10 fF
       keeps the window to at least 640 Mbit/s at the slow corner, with 47 to
       53 % at 640 Mbit/s there as a stretch, and 48 to 52 % at 160 Mbit/s at
       typ, slow and both cold points. q_n's wiring was cut and kept away
       from q, the pair's PMOS widened to 0.7 um and the output stage skewed
       to 1.2/3.0 um, a ratio of 2.5.
   * - Status
     - Covered for lsup_x1. ``signoff run signoff/mostrand.toml`` on the views
       of 2195bf3 gave 1027 Mbit/s at the slow corner, 50.10 % at
       640 Mbit/s there, and 48.96 to 50.39 % at 160 Mbit/s over the four
       points. lsup_x4 is not drawn yet.
   * - Covered by
     - The spec rows toggle_rate_lsup_x1, toggle_duty_640_lsup_x1 (stretch),
       toggle_duty_160_lsup_x1 and toggle_duty_160_cold_lsup_x1, judged by
       signoff on the benches toggle_lsup_x1 and toggle_cold_lsup_x1. lsup_x4
       is held under mostrand:spec:toggle_rate.

S16. Duty comparison on a balanced cell
=======================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - With a delay difference of 90 ps or less, the deviation predicted at
       160 Mbit/s from a balanced input is at most 0.72 points against a
       tolerance of 0.5 points. A bench that doubled the deviation or
       swapped the edges would then pass, for example 49.76 % or 50.12 %
       against 49.88 %.
   * - Severity
     - Medium.
   * - Fix
     - The comparison drives A with a known unequal duty cycle, 6.55 ns high
       and 5.95 ns low, and predicts Y's duty cycle as A's plus the fall
       delay less the rise delay, over the period.
   * - Status
     - Covered.
   * - Covered by
     - toggle-3.1, at the typical corner with the typical Liberty's delays at
       A's own slews and 10 fF. On the views of 2195bf3 it gave 52.79 %
       against 53.11 % predicted. A doubled deviation (about 55.6 %) or
       swapped edges (about 47.2 %) lie outside its 0.5 points.

S17. Supply check on its own must-pass block
============================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - After supply connections by instance name and filler_placement, a
       probe block had 713 mostrand and 609 kit fillers with VDD on no net,
       because filler_placement names the fillers of both libraries
       FILLER_row_site.
   * - Severity
     - Medium.
   * - Fix
     - Supplies are connected by an OpenDB loop keyed on the library of each
       instance's master, after taps and fillers are placed
       (block/supplies.tcl, shown in the README). The supply check
       (checks/supply.tcl) goes by the same key, and it fails a supply pin
       on no net and a master from a library it does not know.
   * - Status
     - Covered for the connection and the check. The full demonstrator, on
       which the check is to run, is not built yet.
   * - Covered by
     - supply-1.1 runs block/supplies.tcl on a netlist of sg13g2_inv_1
       driving lsup_x1 and inv_x1 with one filler of each library named
       FILLER_0_0 and FILLER_0_1, and the check passes. supply-1.2
       (connections by pin name alone) and supply-1.3 (one filler taken off
       its net) must fail, and so must supply-2.1 and supply-2.2 (a master
       of a third library) and supply-3.1 to supply-3.3 (a missing, garbled
       or empty database). supply-1.4 holds the README's snippet to
       block/supplies.tcl. The full demonstrator is held under
       plan:block:demo.

S18. A latch settled after its block and study
==============================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - Deriving lsup_x1 from lsup_x4 at build step 7 would change its rise
       delay from 0.57 to 1.08 ns, q_n's critical charge from 58 to 103 fC
       and Y's from 129 to 855 fC, after steps 5 and 6 had signed off and
       tabled the old cell.
   * - Severity
     - Medium.
   * - Fix
     - The latch, the output ratio and q_n's wiring are settled in lsup_x1
       before the central block is routed and before the hardening study,
       and lsup_x4 and lsupen_x1 are derived from lsup_x1.
   * - Status
     - Covered. lsup_x1 was redrawn before the central block and the
       hardening study, which are not built yet.
   * - Covered by
     - The build order. The block is held under plan:block:central and the
       study under plan:doc:hardening, and both take lsup_x1 as drawn at
       2195bf3.

S19. A balance set at one corner
================================

.. list-table::
   :widths: 18 82
   :stub-columns: 1

   * - Failing case
     - The output stage skewed to balance the step delays within 15 ps at
       the slow corner left 99 ps at typ and -200 ps at sf, -40 C, VDD 3.6 V.
   * - Severity
     - Low.
   * - Fix
     - The duty target at 160 Mbit/s holds at typ, slow and both cold
       points, and the toggle bench prints it at each.
   * - Status
     - Covered. The cold points lie nearest their limit (48.96 % at sf,
       -40 C on the views of 2195bf3), and the output NMOS was chosen at
       3.0 um rather than 3.6 um for that reason (doc/benches.rst).
   * - Covered by
     - The spec rows toggle_duty_160_lsup_x1 at typ and slow and
       toggle_duty_160_cold_lsup_x1 at sf and ss, -40 C.
