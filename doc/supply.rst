.. ===========================================================================
.. supply.rst  bridge supply requirement of the array
.. ===========================================================================

Bridge supply
=============

1 Requirement
-------------

The bridge draws its vddh charge in edges of about a nanosecond. Each edge
swings the transducer's clamped capacitance through twice vddh, and during
the dead time the motional current returns to vddh through the body diode
of the bridge pMOS that has just turned off. A channel holds only the
capacitance of its own gate driver and bridge on vddh, so through a package
of 2 nH and 0.3 ohm alone vddh rings to 4.26 V from a 3.6 V supply at ff and
0 C. The array therefore regulates its bridge supply at 3.3 V ahead of the
package and places shared decoupling on vddh at the die, so that the pad
stays within the specification's 3.0 to 3.6 V at every channel. The figures
in the table below are given per channel. An array of N channels on one
supply needs N times the capacitance, and a package inductance, package
resistance and ESR of at most one Nth of those in the table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Requirement per channel
   * - Array bridge supply ahead of the package
     - 3.3 V within 0.1 V
   * - Package inductance
     - at most 2 nH
   * - Package resistance
     - at most 0.3 ohm
   * - Shared decoupling at the die
     - at least 200 pF
   * - ESR of the shared decoupling
     - at most 1 ohm

With these values the pad stays between 3.14 and 3.42 V from a 3.3 V supply
at ff and 0 C, with no time at which both devices of a bridge leg conduct,
and between 3.045 and 3.576 V over the supply's 0.1 V and an ESR from 0 to
1 ohm.

2 Bench
-------

The supply bench (benches/supply.spice) feeds the gate driver and the
bridge from the array supply through the package, with the shared
decoupling and its ESR at the pad, into the Butterworth-Van Dyke model of
the transducer. Kit buffers drive drive_a and drive_b from sources through
1 kohm with 5 ns edges, as in the driver bench. The bridge fires 12 periods
from rest and then skips 2, so the run holds the start of a burst, the
steady state and its end. The package and decoupling are parameters of the
deck, set to the limits of the table (200 pF and 1 ohm, the ESR at which
the pad droops most).

The bench prints the lowest and highest pad voltage over the whole run, the
overlap and dead times of both legs as the driver bench measures them, with
the pMOS gates taken against the pad, and the differential swing over
fired periods 9 to 11 against the pad's mean. Its rows hold at tt and at ff
with 0 C from the 3.3 V supply. A supply at the corner's 3.6 V would leave
no room for any ripple above it, so the fast row sets vddh to 3.3 V.

3 Results
---------

The table below gives the runs of the bench at the rows' two cases (signoff
sim, supply, schematic, at tt and at ff_hot with temp 0 and vddh 3.3).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Case
     - Lowest pad
     - Highest pad
     - Overlap
     - Least dead time
     - Swing ratio
   * - tt, 3.3 V, 27 C
     - 3.153 V
     - 3.405 V
     - 0 ns
     - 2.41 ns
     - 2.063
   * - ff, 1.32 V, 3.3 V, 0 C
     - 3.138 V
     - 3.417 V
     - 0 ns
     - 1.67 ns
     - 2.072

The decoupling was found from the runs in the next table, all at ff with
1.32 V and 0 C and the package of 2 nH and 0.3 ohm (signoff sim, supply,
ff_hot, with temp, vddh, c_shared and esr_shared set by --at). Without
shared decoupling the bench gives the 4.26 V of review finding RV9 from
3.6 V, and 50 pF is too little at any ESR. A lower ESR lifts the highest
pad voltage and a higher ESR lowers the lowest.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Supply
     - Decoupling
     - ESR
     - Lowest pad
     - Highest pad
   * - 3.6 V
     - none (1 fF)
     - 
     - 3.155 V
     - 4.261 V
   * - 3.3 V
     - none (1 fF)
     - 
     - 2.926 V
     - 3.859 V
   * - 3.3 V
     - 50 pF
     - 0.5 to 2 ohm
     - 2.953 to 2.967 V
     - 3.623 to 3.704 V
   * - 3.3 V
     - 100 pF
     - 0.5 to 2 ohm
     - 3.049 to 3.062 V
     - 3.488 to 3.551 V
   * - 3.3 V
     - 200 pF
     - 0 to 2 ohm
     - 3.107 to 3.152 V
     - 3.396 to 3.468 V
   * - 3.3 V
     - 500 pF
     - 0.5 to 2 ohm
     - 3.145 to 3.215 V
     - 3.341 to 3.352 V
   * - 3.2 V
     - 200 pF
     - 0 and 1 ohm
     - 3.056 and 3.045 V
     - 3.361 and 3.312 V
   * - 3.4 V
     - 200 pF
     - 0 and 1 ohm
     - 3.240 and 3.232 V
     - 3.576 and 3.523 V

The least dead time of these runs lies between 1.54 and 1.73 ns and no run
shows an overlap, so the ripple does not disturb the break-before-make
chains. Only tt and ff at 0 C were run. The slow corner, whose edges are
slower and whose currents are smaller, was not run.
