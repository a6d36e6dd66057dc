CI time budget
==============

CI runs ``.ci/run`` on a fresh clone. It must end within 60 minutes on two
cores, and the plan splits that time into the stage budgets below. The
measured times come from ``.ci/run`` on a clean clone of main with an empty
HOME and a read-only copy of the shared folder beside it, as CI has. The
script prints each stage's wall time at its end.

Measured stages
---------------

The two-core run was made on 2026-12-20 at commit 9d01a75 on an eight-core
machine, restricted to cores 0 and 1 with ``taskset -c 0,1`` so that
``nproc`` gave 2 and every stage ran with two jobs. The eight-core column is
the run at b9f006e, before the characteriser, and is kept for the stages that
it ran.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Stage
     - Budget on 2 cores
     - Measured, 2 cores
     - Measured, 8 cores
     - What ran
   * - Installs and ``make test``
     - 5 min
     - 69 s
     - 19 s
     - apt installs, the extraction that the tests read, and 224 tcltest
       cases in eight files, run as many files at a time as there are cores.
       The floorplan run of signoff's drc and abutment and the Magic runs of
       the guard, source and view cases take most
   * - Cells, LEF, extraction
     - 3 min
     - 2 s
     - 2 s
     - ``make mag lef extract`` for tap, fill and inv_x1
   * - Characterisation, two corners
     - 10 min
     - 16 s
     - not run
     - ``make lib verilog`` for tap, fill and inv_x1. The characteriser's 30
       ngspice runs took 13.5 s
   * - Block place and route, GDS
     - 5 min
     - not run
     - not run
     - no block yet
   * - ``signoff run`` with benches and faults
     - 30 min
     - 39 s
     - 10 s
     - drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, lock and
       rebuilt on three cells, with no bench and no fault yet
   * - CI in all
     - 53 min planned, 60 min limit
     - 126 s
     - 32 s
     -

The figures cover only what exists today. The block, the benches and the
faults are still to come, so the measured total says nothing yet about the
stages that the plan expects to take most of the hour. Each issue that adds a
stage records its time here.

Characterisation of twelve cells
--------------------------------

A cell needs one leakage run and two sizing runs per corner, and ten arc runs
(two edges by five slews) for each arc and side state. A separate run of
the characteriser on tap, fill and inv_x1 at 9d01a75, under the same
``taskset``, took 27.7 s of processor time for its 30 runs, so an inv_x1 run
takes about 1.0 s.
The other cells are not drawn, so their run time is estimated from a
schematic probe. A run of a ten-device up-shifter with the keeper pair, at the
same step, loads and length, took 2.6 times as long as the same run of a
schematic inverter (2.64 s against 1.01 s). The projection below takes that
factor for every shifter and gated cell and 1.5 for buf_x2.

.. list-table::
   :header-rows: 1

   * - Cells
     - Arcs each
     - Runs, two corners
     - Processor time
   * - inv_x1, inv_x4
     - 1
     - 52
     - 52 s
   * - buf_x2
     - 1
     - 26
     - 39 s
   * - lsup_x1, lsdn_x1, lsup_x4
     - 1
     - 78
     - 203 s
   * - isolo_x1, isohi_x1, lsupen_x1
     - 2
     - 138
     - 359 s
   * - tap, fill, tie
     - 0
     - 6
     - 1 s
   * - All twelve
     -
     - 300
     - 654 s

On two cores that is about 5.5 minutes, against the 10 minutes budgeted. The
estimate holds only as far as the factor of 2.6 does for the extracted cells,
which carry their wiring capacitance as well.
