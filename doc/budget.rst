CI time budget
==============

CI runs ``.ci/run`` on a fresh clone. It must end within 60 minutes on two
cores, and the plan splits that time into the stage budgets below. The
measured times come from ``.ci/run`` on a clean clone of main with an empty
HOME and a read-only copy of the shared folder beside it, as CI has. The
script prints each stage's wall time at its end.

Measured stages
---------------

The latest two-core run was made at commit 8695384 on an eight-core machine,
restricted to cores 0 and 1 with ``taskset -c 0,1`` so that ``nproc`` gave 2
and every stage ran with two jobs. The run at fb020b9, made the same way
before the critical-charge and supply-order benches, is kept beside it for
comparison. Neither run was repeated, and the spread between runs on this
machine is not known. An earlier run at 4f28f34 took about twice as long as
a run at 3da376f for the same work, so a difference of that size between two
single runs says little.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Stage
     - Budget on 2 cores
     - 2 cores at 8695384
     - 2 cores at fb020b9
     - What ran at 8695384
   * - Installs and ``make test``
     - 5 min
     - 148 s
     - 156 s
     - apt installs (3 s), the extraction, LEF and routed block that the
       tests read, and 399 tcltest cases in seventeen files, run as many
       files at a time as there are cores. The cases include whole runs of
       the hold, cold, toggle, contention, critical-charge and supply-order
       benches on the extracted cells, the toggle bench's sweep of 16 rates,
       the critical-charge search on lsdn_x1 at the slow corner, the
       hardening deck and the template check on their cases and the six
       cells, the gate-level test of the routed block, and nine OpenROAD
       runs for the supply check
   * - Cells, LEF, extraction
     - 3 min
     - 4 s
     - 4 s
     - ``make mag lef extract`` for tap, fill, inv_x1, lsup_x1, lsdn_x1 and
       isolo_x1, and the extraction of the kit's sg13g2_buf_1
   * - Hardening deck and template check
     - within the 3 min above
     - 3 s
     - 2 s
     - ``make harden`` and ``make template`` on the six cells
   * - Characterisation, two corners
     - 10 min
     - 104 s
     - 118 s
     - ``make lib verilog`` for the six cells
   * - Block place and route, GDS
     - 5 min
     - 1 s, and 1.6 s alone
     - 0 s, and 1.6 s alone
     - ``make block block-gds``, most of which ``make test`` had already
       built. The block alone, from an empty ``build/block`` under the same
       ``taskset`` at a16f9d4, took 1.6 s. The early check, which signoff
       refuses for a library, took under 1 s
   * - ``signoff run`` with benches and faults
     - 30 min
     - 288 s
     - 97 s
     - drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs,
       lock, rebuilt and spec on six cells and the central block, with ten
       benches and five faults. The spec check took 252 s of it, most of
       that in the critical-charge benches of lsup_x1, lsdn_x1 and isolo_x1
       at both corners
   * - CI in all
     - 53 min planned, 60 min limit
     - 548 s
     - 378 s
     -

The toggle bench is the largest of the benches so far. At each corner it
makes 2 runs for its duty figures and 14 for its rate, and the 14 run one
after another because each depends on the last. The spec check took 76 s of
the signoff stage at bcf70d9. signoff runs each ``no_corners`` bench once at
each of its two corners, with the same figures, so hold_lsup_x1,
cold_lsup_x1 and toggle_cold_lsup_x1 each run twice. The fault
lsup_feedback_cut took 3 s, because it redraws one cell and runs lvs on it,
and the five faults together took 35 s at 8695384, block_vddl_straps among
them, which places, routes and merges the block again in a copy. The
critical-charge bench makes 14 runs for every node, input state and strike
sense of a cell at each corner, in rounds of one run of each search. Run by
hand at the slow corner on eight cores, it took 19 s for lsup_x1 and 22 s for
isolo_x1, the two running side by side, and 12 s for lsdn_x1 alone.

The figures cover only what exists today. The block, most benches and most
faults are still to come, so the measured total says nothing yet about the
stages that the plan expects to take most of the hour. Each issue that adds a
stage records its time here.

Characterisation of twelve cells
--------------------------------

A cell needs one leakage run and two sizing runs per corner, and ten arc runs
(two edges by five slews) for each arc and side state. Two separate runs of
the characteriser at 4f28f34 under the same ``taskset`` took 20.7 s of
processor time for inv_x1's 26 runs and 76.8 s for lsup_x1's 26, so an
inv_x1 run takes 0.80 s and an lsup_x1 run 2.95 s, 3.7 times as long. The
schematic probe of the previous projection had put that factor at 2.6. The
projection below takes lsup_x1's run time for every shifter and gated cell,
and 1.5 times inv_x1's for buf_x2.

.. list-table::
   :header-rows: 1

   * - Cells
     - Arcs each
     - Runs, two corners
     - Processor time
   * - inv_x1, inv_x4
     - 1
     - 52
     - 42 s
   * - buf_x2
     - 1
     - 26
     - 31 s
   * - lsup_x1, lsdn_x1, lsup_x4
     - 1
     - 78
     - 230 s
   * - isolo_x1, isohi_x1, lsupen_x1
     - 2
     - 138
     - 407 s
   * - tap, fill, tie
     - 0
     - 6
     - 1 s
   * - All twelve
     -
     - 300
     - 711 s

On two cores that is about 6 minutes, against the 10 minutes budgeted. The
estimate holds as far as lsup_x1's run time does for the other shifters and
gated cells, which are not drawn yet.
