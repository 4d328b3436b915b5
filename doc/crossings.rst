.. ===========================================================================
.. crossings.rst  shortest benches at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1 Driver, bridge and power-up
-----------------------------

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges that the plan names, on the schematic. The
corners are defined in benches/crossings.toml, and `make crossings` runs
them. Every row of the driver, bridge and power-up benches holds at every
crossing, as the table below shows (signoff sim, make crossings).

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Bench and crossing
     - Conditions
     - Figures
   * - driver, ss_shifter
     - ss, wcs, vdd 1.08 V, vddh 3.6 V, 0 C
     - dead time 2.93 ns, swing ratio 2.006, overlap 0 ns
   * - driver, sf_shifter
     - sf, vdd 1.08 V, vddh 3.6 V, 0 C
     - dead time 1.98 ns, swing ratio 2.011, overlap 0 ns
   * - driver, ff_fast
     - ff, bcs, 1.32 V, 3.6 V, 0 C
     - least dead time 1.53 ns (row of 1.3 ns), overlap 0 ns
   * - driver, sf_fast
     - sf, 1.32 V, 3.6 V, 0 C
     - least dead time 1.98 ns, overlap 0 ns
   * - driver, fs_fast
     - fs, 1.32 V, 3.6 V, 0 C
     - least dead time 2.22 ns, overlap 0 ns
   * - driver, ss_slow
     - ss, wcs, 1.08 V, 3.0 V, 70 C
     - most dead time 3.99 ns (row of 5 ns), swing ratio 2.001
   * - bridge, ss_slow
     - ss, wcs, 3.0 V, 70 C
     - on-resistance 6.63 ohm (row of 8 ohm)
   * - driver_powerup, ss_cold and ff_hot
     - each supply first
     - 0 gate edges, 0 ns overlap at both

2 Phase detector
----------------

The phase detector bench was run once at the two crossings where the trim
search had ended one code slow, after the change of the failure notes,
section 16. Its row of at most 50 ps either way holds at both, as the table
below shows (signoff sim, phase_detector, crossings, schematic).

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Crossing
     - Conditions
     - Figures
   * - ff_wcs_hot
     - ff, wcs, 1.32 V, 70 C
     - offset 3.1 ps, resolution 0.15 ns
   * - fs_typ
     - fs, 1.2 V, 27 C
     - offset 7.9 ps, resolution 0.23 ns
