=======
Benches
=======

The benches simulate the extracted netlists of the cells at points that the
Liberty files do not hold. Each bench is a Tcl script that signoff runs as a
``command`` bench on the netlist from ``signoff extract``. It writes its
ngspice decks into the run folder that signoff gives it, runs them one
thread each in a pool of workers, and prints each figure as ``name =
value``. The project's own spec rows in signoff/mostrand.toml judge the
figures.

.. list-table::
   :header-rows: 1
   :widths: 18 18 28 36

   * - Bench
     - Script
     - Prints
     - Spec rows
   * - hold_lsup_x1
     - benches/hold.tcl
     - ``idd_na``, ``out_ok``
     - hold_lsup_x1 (``out_ok`` at least 1), hold_idd_lsup_x1 (at most
       50 nA), hold_idd_lsup_x1_stretch (at most 1 nA, stretch)
   * - cold_lsup_x1
     - benches/cold.tcl
     - ``full_swing``
     - cold_lsup_x1 (at least 1)

Both benches choose their own process, temperature and supplies, because
extra ``[[corner]]`` entries would run every locked row and the Liberty
re-simulation at those points as well. signoff/mostrand.toml therefore
gives them ``no_corners`` with that reason. They take signoff's model header
and replace its MOS section, its temperature and its supply parameters.

Hold bench
==========

The hold bench shows that an up-shifter keeps its state and draws no
crowbar current while VDDL is off. VDDL and A are held at 0 V, and a DC
operating point is found for each latch state, seeded by ``.nodeset`` on q
and q_n. A transient would not do, because a latch node that is not held
drifts over milliseconds. The bench runs tt, ss, sf, fs and ff at 125 C, each
with VDD at 3.0 V and at 3.6 V. Each deck holds one instance of the cell in
each state, each on its own VDD source, so ten runs give the 20 points.

``idd_na`` is the VDD current of the worse state at the worst point.
``out_ok`` is 1 when Y lies within 10 % of VDD from the rail of its seeded
state at every point, high for q high and low for q low. The bench also
prints the current and the level of Y at each point. ngspice's default
``abstol`` of 1 pA would hide the leakage, so the decks set it to 1e-16 A.

The table gives lsup_x1's VDD current from the run of ``.ci/run`` at
4f28f34. Y stayed at its rail at every point.

.. list-table:: lsup_x1 VDD current with VDDL off, 125 C, in nA
   :header-rows: 1

   * - Process
     - 3.0 V, q high
     - 3.0 V, q low
     - 3.6 V, q high
     - 3.6 V, q low
   * - tt
     - 0.271
     - 0.290
     - 0.343
     - 0.357
   * - ss
     - 0.068
     - 0.082
     - 0.085
     - 0.099
   * - sf
     - 0.178
     - 0.254
     - 0.218
     - 0.297
   * - fs
     - 0.514
     - 0.471
     - 0.659
     - 0.597
   * - ff
     - 1.150
     - 1.149
     - 1.465
     - 1.432

The binding row of 50 nA holds with a wide margin. The stretch row of 1 nA
is missed at ff, and signoff/pending lists it. With q high, the current
leaks through the off pull-down on q (5.2 um), the off keeper on q, the off
PMOS of the pair on q_n and the output NMOS. The pull-down's share is about
two thirds, and its width is set by the cold points below.

Cold bench
==========

The cold bench shows that an up-shifter's pull-downs win against the PMOS
pair where they are weakest, with a slow NMOS, a cold die and the supplies
apart. The cell switches both ways at sf and at ss, -40 C, VDD 3.6 V and VDDL
1.08 V. A rises at 1 ns and falls at 26 ns with 100 ps ramps, and Y drives
5 fF. The start state is seeded with A's low state.

An edge passes when Y stood at the other rail as the edge began and, within
20 ns of the 50 % point of A, enters the band of 10 % of VDD around its new
rail and stays there to the end of the window. ``full_swing`` is 1 when all
four edges pass.

.. list-table:: lsup_x1 settling time after A's 50 % point, run at 4f28f34
   :header-rows: 1

   * - Process
     - Y rising
     - Y falling
   * - sf, -40 C
     - 0.48 ns
     - 0.67 ns
   * - ss, -40 C
     - 0.51 ns
     - 0.78 ns

Checks of the benches
=====================

tests/bench.test holds the figure parser, the decisions and the header
rewrite to cases on either side of each limit. A log without a figure, with
a garbled number, with an ngspice error or a non-zero status, with a
``.nodeset`` on a missing node or with a print of a missing vector fails.
The worse state and the worst point are picked correctly from unequal
currents in either order. Y at 89.5 % and 90.5 % of VDD, and a settling
time of 19.9 ns and 20.1 ns after each edge, fall on the expected sides.
A missing netlist or header stops either bench with an error. The 50 %
points of A in the cold bench are held to 1.05 ns and 26.05 ns, and a level
exactly at the edge of the 10 % band counts as at the rail.

bench-6.1 and bench-6.2 run each bench whole, as signoff does, on the
extracted lsup_x1 with the typical header. Each must exit 0 and print its
figures. The hold bench's ``idd_na`` must be the greatest of its 20 point
currents and its worst-point line must name that point. The cold bench
must print a settling time between 0 and 20 ns for each edge at both
points and ``full_swing = 1``.

bench-5.1 compares one hold current with a hand calculation. Each device on
the leakage path of lsup_x1 with q high at tt, 125 C, VDD 3.6 V is simulated
alone in a one-device ``.op`` at its schematic size, and the off currents
are summed. The sum was 0.345 nA and the bench gave 0.343 nA on the
extracted netlist. The test fails outside 0.8 to 1.25 times the sum, so a
factor of 2 either way lies well outside it.

.. list-table:: Off currents on the leakage path, tt, 125 C, 3.6 V
   :header-rows: 1

   * - Device
     - Bias
     - Off current
   * - MP1, 0.5 um
     - gate and source at VDD, drain at 0
     - 0.040 nA
   * - MN2, 5.2 um
     - gate at 0, drain at VDD
     - 0.226 nA
   * - MK1, 0.3 um
     - gate at 0, drain at VDD
     - 0.032 nA
   * - MN3, 1.0 um
     - gate at 0, drain at VDD
     - 0.048 nA
