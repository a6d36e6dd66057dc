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
   * - toggle_lsup_x1
     - benches/toggle.tcl
     - ``rate_mbps``, ``duty_160_pct``, ``duty_640_pct``
     - toggle_rate_lsup_x1 (at least 640 Mbit/s), toggle_duty_160_lsup_x1
       (48 to 52 %), toggle_duty_640_lsup_x1 (47 to 53 % at the slow
       corner, stretch)
   * - toggle_cold_lsup_x1
     - benches/toggle.tcl
     - ``duty_160_pct``
     - toggle_duty_160_cold_lsup_x1 (48 to 52 %)
   * - contend_lsdn_x1
     - benches/contend.tcl
     - ``full_swing``
     - contend_lsdn_x1 (at least 1)

toggle_lsup_x1 runs at signoff's typical and slow corners. The other four
choose their own process, temperature and supplies, because extra
``[[corner]]`` entries would run every locked row and the Liberty
re-simulation at those points as well. signoff/mostrand.toml therefore
gives them ``no_corners`` with that reason. Every bench takes signoff's model
header and replaces its MOS section, its temperature and its supply
parameters with those of its own point.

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

The table gives lsup_x1's VDD current from ``signoff run
signoff/mostrand.toml`` on the views of 2195bf3. Y stayed at its rail at
every point.

.. list-table:: lsup_x1 VDD current with VDDL off, 125 C, in nA
   :header-rows: 1

   * - Process
     - 3.0 V, q high
     - 3.0 V, q low
     - 3.6 V, q high
     - 3.6 V, q low
   * - tt
     - 0.377
     - 0.321
     - 0.474
     - 0.392
   * - ss
     - 0.093
     - 0.090
     - 0.116
     - 0.108
   * - sf
     - 0.278
     - 0.318
     - 0.337
     - 0.371
   * - fs
     - 0.685
     - 0.486
     - 0.877
     - 0.614
   * - ff
     - 1.611
     - 1.285
     - 2.039
     - 1.586

The binding row of 50 nA holds with a wide margin. The stretch row of 1 nA
is missed at ff, and signoff/pending lists it. With q high, the current
leaks through the off pull-down on q (5.2 um), the off keeper on q, the off
PMOS of the pair on q_n (0.7 um) and the output NMOS (3.0 um). The
pull-down's share is about half and the output NMOS's about a third. The
pull-down's width is set by the cold points below, and the output NMOS's by
the toggle figures.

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

.. list-table:: lsup_x1 settling time after A's 50 % point, views of 2195bf3
   :header-rows: 1

   * - Process
     - Y rising
     - Y falling
   * - sf, -40 C
     - 0.84 ns
     - 0.76 ns
   * - ss, -40 C
     - 0.81 ns
     - 0.77 ns

Y rises later than in the 27-site lsup_x1 (0.48 and 0.51 ns), because the
wider pair's PMOS holds q_n up longer against the pull-down on A, and q_n
now also carries the 3.0 um output NMOS.

Contention bench
================

The contention bench shows that a down-shifter's thick NMOS, gated by VDD,
wins against the keeper, whose drive follows VDDL, where that is hardest.
It switches the cell both ways at sf and ss, 125 C, VDD 3.0 V and VDDL
1.32 V, with a slow NMOS, VDD low and VDDL high. It also switches it at fs,
-40 C, VDD 3.6 V and VDDL 1.08 V, where the thick PMOS that raises the
inner node is weakest. A swings to VDD with the edges and load of the cold
bench, and Y is judged against VDDL with the same 10 % band and 20 ns
window. No state is seeded, because A at 0 sets the inner node through the
first stage. ``full_swing`` is 1 when all six edges pass.

.. list-table:: lsdn_x1 settling time after A's 50 % point, netlist extracted at 14d1678
   :header-rows: 1

   * - Point
     - Y rising
     - Y falling
   * - sf, 125 C, VDDL 1.32 V
     - 0.15 ns
     - 0.31 ns
   * - ss, 125 C, VDDL 1.32 V
     - 0.16 ns
     - 0.39 ns
   * - fs, -40 C, VDDL 1.08 V
     - 0.13 ns
     - 0.64 ns

Y falls when A falls and the thick PMOS raises the inner node. That PMOS is
weakest with a slow PMOS, VDDL at 1.08 V and a cold die, which is why the
falling edge is slowest at fs, -40 C. Y rises when the thick NMOS pulls the
inner node down against the keeper. A probe with the keeper widened in the extracted netlist at sf,
125 C still switched at 2.5 um and did not at 3.0 um, so the drawn 1.5 um
keeper leaves a wide margin.

Toggle bench
============

The toggle bench measures how fast an up-shifter carries a 1010 pattern
without distorting its duty cycle. A pulse source with 20 ps edges drives
the kit's sg13g2_buf_1 on VDDL, and the buffer drives A. The buffer's
netlist is extracted by ``signoff extract`` like the cells, and ``make
extract`` writes it to build/extracted/sg13g2_buf_1.spice. Y drives the
load capacitance given on the command line, 10 fF for lsup_x1. Each run
lasts 12 periods, and Y is judged at VDD/2 over the last 8. The largest
time step is a 250th of the period. A thousandth changed no duty cycle by
more than 0.01 points.

A run lies inside the window when its duty cycle is within 45 to 55 %, Y
crosses VDD/2 at least 8 times, and Y comes within 10 % of VDD from each
rail in every one of the 8 periods. A run that misses a rail or crosses too
few times is outside the window whatever its duty cycle.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Figure
     - Points
     - Method
   * - ``rate_mbps``
     - typ and slow
     - the highest rate inside the window, by bisection on a log scale
       over 14 runs between 10 Mbit/s and 20 Gbit/s. The first run is at
       20 Gbit/s and the second at 10 Mbit/s.
   * - ``duty_160_pct``, ``duty_640_pct``
     - typ and slow
     - Y's duty cycle at 160 and 640 Mbit/s
   * - ``duty_160_pct`` of toggle_cold_lsup_x1
     - sf and ss, -40 C, VDD 3.6 V, VDDL 1.08 V
     - Y's duty cycle at 160 Mbit/s, printed once for each point

A cell that stays inside the window at 20 Gbit/s, or lies outside it at
10 Mbit/s, gets no ``rate_mbps``. The bench prints a line that names the
bound instead, and the spec row fails as unmeasured, so that a bound is
never read as a measured rate. A duty figure is printed only for a run with
full swing and at least 8 crossings, and otherwise a line gives the reason.

The bench is run as ``tclsh benches/toggle.tcl CELL LOAD_FF`` at signoff's
corner, and with a third word ``cold`` at the contention points of
benches/cold.tcl. Its load is a capacitor. The load of lsup_x4, buf_x2 and
200 fF, needs a load cell, which comes with those cells.

The table compares lsup_x1 before and after its redraw. The figures before
come from the bench run by hand, with signoff's typical and slow headers, on
the netlist that ``make extract`` wrote at a109a5d. The figures after are
those of ``signoff run signoff/mostrand.toml`` on the views of 2195bf3.

.. list-table:: lsup_x1 into 10 fF
   :header-rows: 1

   * - Figure
     - 27 sites, pair 0.5 um, output 1.2/1.0 um
     - 22 sites, pair 0.7 um, output 1.2/3.0 um
   * - ``rate_mbps``, typ
     - 369.4 Mbit/s
     - 1574 Mbit/s
   * - ``rate_mbps``, slow
     - 247.4 Mbit/s
     - 1027 Mbit/s
   * - ``duty_640_pct``, typ
     - 58.66 %
     - 51.61 %
   * - ``duty_640_pct``, slow
     - 63.05 %
     - 50.10 %
   * - ``duty_160_pct``, typ
     - 52.17 %
     - 50.39 %
   * - ``duty_160_pct``, slow
     - 53.22 %
     - 49.99 %
   * - ``duty_160_pct``, sf, -40 C
     - 51.33 %
     - 48.96 %
   * - ``duty_160_pct``, ss, -40 C
     - 51.80 %
     - 49.26 %

Every row of the specification is met after the redraw, and the stretch row
at 640 Mbit/s too. The cold points now lie nearest their limit, below 50 %,
because VDD at 3.6 V strengthens the pair's PMOS that raises q_n on Y's
falling edge. A narrower output NMOS would move them up and the slow corner's
640 Mbit/s figure away from 50 %. The output NMOS was chosen by running the
bench by hand on the cell drawn and extracted with 3.0, 3.2 and 3.6 um.

.. list-table:: lsup_x1 with three output NMOS widths
   :header-rows: 1

   * - Output NMOS
     - ``duty_640_pct``, slow
     - ``duty_160_pct``, sf, -40 C
     - ``rate_mbps``, slow
   * - 3.0 um
     - 50.10 %
     - 48.96 %
     - 1027 Mbit/s
   * - 3.2 um
     - 49.60 %
     - 48.84 %
     - 1035 Mbit/s
   * - 3.6 um
     - 48.72 %
     - 48.61 %
     - 1042 Mbit/s

3.0 um keeps both duty figures furthest from their limits.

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
are summed. On the netlist extracted from 2195bf3 the sum was 0.476 nA and
the bench gave 0.474 nA. The test fails outside 0.8 to 1.25 times the sum,
so a factor of 2 either way lies well outside it.

.. list-table:: Off currents on the leakage path, tt, 125 C, 3.6 V
   :header-rows: 1

   * - Device
     - Bias
     - Off current
   * - MP1, 0.7 um
     - gate and source at VDD, drain at 0
     - 0.075 nA
   * - MN2, 5.2 um
     - gate at 0, drain at VDD
     - 0.226 nA
   * - MK1, 0.3 um
     - gate at 0, drain at VDD
     - 0.032 nA
   * - MN3, 3.0 um
     - gate at 0, drain at VDD
     - 0.143 nA

bench-7.1 to bench-7.4 hold the contention bench to its three points, to
judging Y against VDDL (90.1 % of 1.32 V settles, 89.9 % does not), to a
deck whose A swings to VDD without a seed while the up-shifter's cold deck
swings to VDDL with q and q_n seeded, and to a whole run on the extracted
lsdn_x1.

tests/toggle.test holds the toggle bench to the same kinds of cases. A duty
cycle of 44.9 % and 55.1 % falls outside the window and 45.1 % and 54.9 %
inside (toggle-1.1). Y at 89.9 % of VDD in one period of the window, or at
10.1 % in another, is outside, and 90.1 % and 9.9 % are inside (toggle-1.2,
toggle-1.3). Seven crossings are too few, while eight are judged further
(toggle-1.4), and an output that never crosses VDD/2 gives no duty cycle
(toggle-1.5). A waveform shorter than the 8 periods, a garbled number, a
missing waveform, a missing netlist or driver netlist, a load that is not a
number and an unknown mode each fail (toggle-1.6, toggle-1.7, toggle-4.3 to
toggle-4.5). toggle-2.1 and toggle-2.2 hold the search to 14 runs, the top
and then the bottom of the range first, with a result that brackets a known
limit within its last step, and to its two bounds.

Three tests run on the extracted lsup_x1. toggle-2.3 runs a fixed sweep of
16 rates in equal ratios from 10 Mbit/s to 20 Gbit/s at the slow corner. The
sweep must pass up to one rate and fail above it, and the bisection's result
must lie between that rate and the next. toggle-3.1 drives A with 6.55 ns
high and 5.95 ns low, about 52.4 % duty, at the typical corner. Y's duty
cycle must lie within 0.5 points of A's duty cycle plus the typical
Liberty's fall delay less its rise delay, over the 12.5 ns period, with the
delays looked up at A's own slews and 10 fF. On the views of 2195bf3 Y gave
52.79 % against 53.11 % predicted from A's 52.50 %, a rise delay of 0.343 ns
and a fall delay of 0.419 ns. A bench that doubled the deviation would give
about 55.6 % and one that swapped the edges about 47.2 %, so both lie
outside. toggle-4.1 and toggle-4.2 run the whole bench at the typical
corner and at the cold points, as signoff does.
