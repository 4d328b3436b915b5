.. ===========================================================================
.. power.rst  vddh charge per period against skip level
.. ===========================================================================

Power curve
===========

1 Curve
-------

The bridge supply charge per carrier period falls with the skip level, but
not on a straight line. The transducer's motional branch keeps about half its
amplitude from one period to the next, so a fired period that follows a
skipped one draws much less than a steady one, and the levels that skip
often draw less than their fired fraction predicts. The table below gives
the vddh charge per period at each level, averaged over one whole LFSR cycle
of 15 periods in steady state, on the schematic at tt (signoff sim, power,
tt).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Skip level
     - Fired periods of 15
     - Charge per period
     - From the line
   * - 0
     - 15
     - 1.417 nC
     - 0.111 nC
   * - 1
     - 13
     - 1.128 nC
     - 0.022 nC
   * - 2
     - 11
     - 0.861 nC
     - -0.046 nC
   * - 3
     - 9
     - 0.636 nC
     - -0.072 nC
   * - 4
     - 7
     - 0.401 nC
     - -0.108 nC
   * - 5
     - 5
     - 0.262 nC
     - -0.048 nC
   * - 6
     - 3
     - 0.133 nC
     - 0.022 nC
   * - 7
     - 1
     - 0.030 nC
     - 0.118 nC

The least-squares line is 1.305 nC less 0.199 nC a level. Its worst
residue, at level 7, is 8.32 % of the level-0 charge, against the 5 % of
the specification's stretch row charge_linearity. The row is an expected
miss, since review finding DR10 estimated 8.3 % with an ideal drive. A
decode that spreads the fired periods might lower the residue, and none was
tried. doc/power.png plots the curve, made by doc/plot_power.py from the log
of this run.

The bench also prints figures that the timed model can be compared with.
A steady fired period draws 1.417 nC, and the one fired period of level 7,
which follows 14 skipped ones, draws 0.434 nC. A fired period that follows
exactly one skipped period draws 34.0 to 48.0 % less than a steady one,
depending on the periods before.

2 Bench
-------

The power bench (benches/power_bench.py) writes one deck for each level and
runs them one after another. Each deck holds skip_gen, gate_driver and
hbridge from the netlist that signoff gives, into the Butterworth-Van Dyke
model of the transducer, with the wire loads of the channel's top level.
The carrier comes from a source through 50 ohm with 2 ns edges, and rst_n,
fire_en and the skip pins are held through 1 kohm. skip_gen starts as it
stands after its synchronised release, its LFSR at a chosen state and its
gate register set, so the first carrier period fires with the transducer at
rest. This saves the four idle periods of the release.

The transducer needs many periods to reach its steady pattern from rest.
The bench therefore runs each level for a lead-in before the measured cycle,
long enough that the seven periods before the cycle fire as the cycle's own
last seven periods do. Any 15 periods in a row take the LFSR through every
state once, so each level starts the LFSR at the state that needs the
shortest lead-in and whose first period fires. From rest this is 7 periods
at level 0, 5 at level 1, 4 at levels 2 and 3, 3 at level 4, 1 at level 5
and none at levels 6 and 7, whose cycle starts after at least ten skipped
periods. The lead-ins come from the LFSR's sequence, and each run checks
them against the fired periods that it simulated. The charge is that of the vddh source between rising carrier
edges, and a run that stops, ends early or fires in another pattern ends
the bench with an error.

3 Settling
----------

The table below compares the run of section 1 with one that makes eleven
periods before each cycle agree, four more at the levels that need a
lead-in, and with one that halves the step limit to 1.25 ns (signoff sim,
power, tt, with history_periods = 11 and step_ns = 1.25 set by --at, make
power-settle). Both move the figure by less than 0.01 % of the level-0
charge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Level 0
     - Level 7
     - charge_error_pct
   * - seven periods agreed, step limit 2.5 ns
     - 1.4174 nC
     - 0.02976 nC
     - 8.328 %
   * - eleven periods agreed
     - 1.4187 nC
     - 0.02976 nC
     - 8.325 %
   * - step limit 1.25 ns
     - 1.4166 nC
     - 0.02974 nC
     - 8.328 %
   * - start state, shortest LFSR start, reltol 1e-3
     - 1.4175 nC
     - 0.02976 nC
     - 8.328 %
   * - trapezoidal rule, reltol 2e-3
     - 1.4165 nC
     - 0.02978 nC
     - 8.323 %

The CPU time of these runs is in the record of CPU time, section 1.

4 Start state and tolerance
---------------------------

The bench once released rst_n and started every level from the LFSR's seed,
which cost four idle periods a level and lead-ins of 7 periods at levels 1
to 3. It now starts skip_gen released, at the LFSR state with the shortest
lead-in (section 2). The decks also set reltol to 1e-3 and chgtol to 1 fC.
ngspice scales the charge tolerance by reltol, so it stays at the 1e-18 C of
the project's options, which keeps the kit flip-flops from flipping between
clock edges. Only the tolerances of voltages and currents are looser. The
fourth row of the table in section 3 is the run of that bench (signoff sim,
power, tt, schematic), against the first row, the same run before the
change. Every level's charge moved by 0.08 % or less, and charge_error_pct
did not move.

The deficit of a fired period after one skipped period moved more at level
2, from 34.42 to 34.07 %, because that period now has 11 agreeing periods
before it in place of 7. A run of level 2 over two cycles from the same
start gives 34.02 % for the same period after 26 agreeing periods, so the
new figure is the nearer one. The lead-ins also moved, and no other figure
moved by more than 0.001 nC.

The decks now integrate by the trapezoidal rule at reltol 2e-3, with chgtol
set so that the charge tolerance stays at 1e-18 C. On the first six periods
of level 0 from rest, this took 9,509 Newton iterations against 16,367 for
gear at reltol 1e-3, and its period charges lay within 0.02 % of a run with
gear at reltol 1e-4 and a step limit of 1.25 ns, where gear at 1e-3 lay up
to 0.08 % above it. The last row of the table in section 3 is the present
bench (signoff sim, power, tt, schematic). Level 0 moved by 0.07 %, to the
1.4166 nC of the run with the halved step, charge_error_pct by 0.005, and
no other figure by more than 0.001 nC or 0.05 %. Every level fired the
planned pattern. The run with gear = 1 and reltol = 1e-3 set by --at gives
the deck as it was before.
