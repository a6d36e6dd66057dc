CI time budget
==============

CI runs ``.ci/run`` on a fresh clone. It must end within 60 minutes on two
cores, and the plan splits that time into the stage budgets below. The
measured times come from ``.ci/run`` on a clean clone of main with an empty
HOME and a read-only copy of the shared folder beside it, as CI has. The
script prints each stage's wall time at its end.

Measured stages
---------------

Both runs were made on 2026-12-20 at commit b9f006e on the same eight-core
machine. The two-core run was restricted to cores 0 and 1 with ``taskset -c
0,1``, so that ``nproc`` gave 2 and every stage ran with two jobs.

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
     - 45 s
     - 19 s
     - apt installs and 172 tcltest cases in seven files, run as many
       files at a time as there are cores. The floorplan run of signoff's
       drc and abutment and the Magic runs of the guard, source and view
       cases take most
   * - Cells, LEF, extraction
     - 3 min
     - 2 s
     - 2 s
     - ``make mag lef extract`` for tap, fill and inv_x1
   * - Characterisation, two corners
     - 10 min
     - not run
     - not run
     - no characteriser yet
   * - Block place and route, GDS
     - 5 min
     - not run
     - not run
     - no block yet
   * - ``signoff run`` with benches and faults
     - 30 min
     - 22 s
     - 10 s
     - drc, abutment, lvs, pex, lef, original, logic, lock and rebuilt on
       three cells, with no bench and no fault yet
   * - CI in all
     - 53 min planned, 60 min limit
     - 69 s
     - 32 s
     -

The figures cover only what exists today. Characterisation, the block, the
benches and the faults are still to come, so the measured total says nothing
yet about the stages that the plan expects to take most of the hour. Each
issue that adds a stage records its time here.
