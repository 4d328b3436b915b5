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

2 Trim bench
------------

2.1 Present detector, extracted core
....................................

The trim bench ran once at the four crossings of the trim range, at ibias
9.5, 10 and 10.5 uA, and with the rows false_lock_low_bias and
false_lock_high_bias at 8 and 12 uA, and at ff_hot and ss_cold with 9.5 and
10.5 uA, with no mismatch (signoff sim, make trim-crossings, and the same
command at ff_wcs_hot and ss_bcs_cold with 9.5 and 10.5 uA and at sf_typ and
fs_typ with 9.5 and 10.5 uA, which the target now runs too). Each run used
the present phase detector and the extracted dtc_core: the netlist that
each run simulated, cells.spice in its folder, holds dtc_core as extracted
by the project, although signoff sim's row lines say 'on the schematic'.
The table below gives the trimmed code, the number of launches and the
figures of the rows; lock_ok is 1 where tap 8 at the final code lies no
farther from 250 ns than at the code above it, as read at its launch.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 14 14 24

   * - Crossing and ibias
     - Code
     - Launches
     - tap_error_ns
     - tap_pattern_ns
     - lock_ok
   * - ff_wcs_hot, 10 uA
     - 207
     - 6
     - 0.632
     - 0.139
     - 1
   * - ss_bcs_cold, 10 uA
     - 49
     - 6
     - 0.765
     - 0.125
     - 1
   * - sf_typ, 10 uA
     - 118
     - 7
     - 0.229
     - 0.096
     - 1
   * - fs_typ, 10 uA
     - 118
     - 7
     - 0.697
     - 0.100
     - 1
   * - ff_wcs_hot, 9.5 uA
     - 231
     - 6
     - 0.113
     - 0.127
     - 1
   * - ff_wcs_hot, 10.5 uA
     - 187
     - 6
     - 0.119
     - 0.123
     - 1
   * - ss_bcs_cold, 9.5 uA
     - stopped
     -
     -
     -
     - (see below)
   * - ss_bcs_cold, 10.5 uA
     - 36
     - 6
     - 0.323
     - 0.121
     - 1
   * - sf_typ, 9.5 uA
     - 136
     - 6
     - 0.569
     - 0.103
     - 1
   * - sf_typ, 10.5 uA
     - 101
     - 6
     - 0.361
     - 0.099
     - 1
   * - fs_typ, 9.5 uA
     - 137
     - 6
     - 0.279
     - 0.092
     - 1
   * - fs_typ, 10.5 uA
     - 102
     - 6
     - 0.155
     - 0.089
     - 1
   * - ff_hot, 9.5 uA
     - 207
     - 6
     - 0.132
     - 0.146
     - 1
   * - ff_hot, 10.5 uA
     - 165
     - 6
     - 0.243
     - 0.146
     - 1
   * - ss_cold, 9.5 uA
     - 88
     - 6
     - 0.422
     - 0.121
     - 1
   * - ss_cold, 10.5 uA
     - 57
     - 6
     - 0.568
     - 0.121
     - 1
   * - ff_wcs_hot, 8 uA
     - none (255)
     - 3
     - no lock
     - no lock
     - 0, cal_done low
   * - ff_wcs_hot, 12 uA
     - 134
     - 6
     - 0.641
     - 0.138
     - 1
   * - ss_bcs_cold, 8 uA
     - 121
     - 6
     - 0.504
     - 0.126
     - 1
   * - ss_bcs_cold, 12 uA
     - 2
     - 6
     - 0.638
     - 0.126
     - 1
   * - sf_typ, 8 and 12 uA
     - 207, 59
     - 6, 6
     - 0.200, 0.508
     - 0.100, 0.102
     - 1, 1
   * - fs_typ, 8 and 12 uA
     - 207, 60
     - 6, 5
     - 0.271, 0.335
     - 0.096, 0.094
     - 1, 1

Every row of the trim bench (step_mean 31.25 to 31.35 ns, tap_pattern at
most 0.146 ns, trim_range, trim_lock, false_lock_low_bias and
false_lock_high_bias) holds in each run that ended, and no case locks
falsely. The misses of the earlier run (2.2 below) are gone: the search no
longer ends one code slow at ff_wcs_hot, ff_hot with 10.5 uA or fs_typ with
8 uA, and tap_pattern holds at ff_hot and ss_cold. Where the line cannot
reach one period (ff_wcs_hot at 8 uA) the search ends with no lock and
cal_done stays low.

Within ibias 5 % the codes lie between 36 (ss_bcs_cold, 10.5 uA) and 231
(ff_wcs_hot, 9.5 uA), within the 16 to 239 that the range rows hold. A
margin of about 30 to 225 codes without mismatch was aimed at, and it is
missed at ff_wcs_hot with 9.5 uA by 6 codes, which leaves 8 codes to code
239 there. The 30 mismatch samples of make trim-sigma on the extracted core
locked between codes 115 and 119 at tt (section 4 of the design review),
about one code of spread a sigma; the same spread at ff_wcs_hot, where an
LSB is a smaller share of the current, would end within code 235. That is an
estimate from tt; no mismatch samples were run at the crossings. The trim is
not recentred.

The run at ss_bcs_cold with 9.5 uA stopped at 0.287 us with 'timestep too
small', as the whole solution turned NaN at a tap 0 edge (failure notes,
section 19). With the step limit at 0.2 ns or 0.3 ns in place of 0.25 ns,
by hand, it locked at code 64. With 1 Tohm from every node to ground
(option rshunt) the whole set of 24 runs ran through (make trim-crossings,
extracted core): every run gave the code and launch count of the table, the
stopped case locked at code 64 with tap_error 0.711 ns and tap_pattern
0.126 ns, and every row held. The same deck then stopped in the clean-clone
CI run at cc2c18c, at ss_cold mismatch sample 8 (2.04 us, node ibias), which
the deck without the shunt had passed, so the bench keeps its earlier
settings and the case stays in signoff/pending.

Since 5475b71 the trim bench holds the step to 0.2 ns (failure notes,
section 31). make trim-crossings at 5475b71 ran the same 24 cases on the
extracted core with the substrate taps of failure notes, section 30. 23
runs ended, each on the code and, but for fs_typ with 9.5 uA (5 launches),
the launch count of the table above, with tap_error within 0.02 ns of it
and every row met (step_mean 31.25 to 31.34 ns, tap_pattern at most
0.147 ns). ss_bcs_cold with 9.5 uA locked at code 64 (tap_error 0.699 ns,
tap_pattern 0.127 ns). fs_typ with 12 uA, which locked at code 60 at
0.25 ns, stopped with 'timestep too small' at node ibias at 2.04 us, so one
case stays in signoff/pending.

2.2 Earlier run, before the present detector, on the schematic
..............................................................

The trim bench ran once at the four crossings of the trim range and, with
ibias 5 % either way, at ff_hot and ss_cold, with no mismatch and on the
schematic (signoff sim, make trim-crossings). The rows false_lock_low_bias
and false_lock_high_bias also bring ibias 8 and 12 uA to every crossing. The
table below gives the trimmed code, the tap 8 delay at the last two codes
read, and the figures of the rows.

.. list-table::
   :header-rows: 1
   :widths: 22 10 26 14 14 14

   * - Crossing and ibias
     - Code
     - Last two reads (code, tap 8)
     - tap_error_ns
     - tap_pattern_ns
     - lock_ok
   * - ff_wcs_hot, 10 uA
     - 197
     - 198 at 250.048 ns read fast, 197 at 250.680 ns
     - 0.680
     - 0.144
     - 0
   * - ss_bcs_cold, 10 uA
     - 40
     - 40 at 250.443 ns, 40 at 250.465 ns
     - 0.465
     - 0.148
     - 1
   * - sf_typ, 10 uA
     - 108
     - 108 at 250.529 ns, 108 at 250.546 ns
     - 0.546
     - 0.111
     - 1
   * - fs_typ, 10 uA
     - 109
     - 109 at 250.276 ns, 109 at 250.295 ns
     - 0.295
     - 0.101
     - 1
   * - ff_hot, 9.5 uA
     - 196
     - 197 at 249.829 ns read fast, 196 at 250.476 ns
     - 0.476
     - 0.161
     - 1
   * - ff_hot, 10.5 uA
     - 155
     - 156 at 250.056 ns read fast, 155 at 250.768 ns
     - 0.768
     - 0.166
     - 0
   * - ss_cold, 9.5 uA
     - 78
     - 78 at 250.435 ns, 78 at 250.452 ns
     - 0.452
     - 0.149
     - 1
   * - ss_cold, 10.5 uA
     - 48
     - 48 at 250.534 ns, 48 at 250.547 ns
     - 0.547
     - 0.150
     - 1
   * - ff_wcs_hot, 8 uA
     - none
     - 252 at 279.9 ns, 255 at 277.8 ns, both slow
     - no lock
     - no lock
     - 0
   * - ss_bcs_cold, 12 uA
     - none
     - 5 at 239.6 ns, 0 at 244.6 ns, both fast
     - no lock
     - no lock
     - 0
   * - ff_wcs_hot, 12 uA
     - 126
     - 127 at 249.780 ns read fast, 126 at 250.601 ns
     - 0.601
     - 0.143
     - 1
   * - sf_typ, 8 and 12 uA
     - 194, 51
     - 195 at 249.923 ns read fast, 194 at 250.550 ns
     - 0.550, 0.707
     - 0.112, 0.113
     - 1, 1
   * - fs_typ, 8 uA
     - 194
     - 195 at 250.093 ns read fast, 194 at 250.700 ns
     - 0.700
     - 0.111
     - 0
   * - fs_typ, 12 uA
     - 52
     - 52 at 250.512 ns, 52 at 250.533 ns
     - 0.533
     - 0.106
     - 1
   * - ss_bcs_cold, 8 uA
     - 109
     - 109 at 250.607 ns, 109 at 250.625 ns
     - 0.625
     - 0.150
     - 1

Every code within ibias 5 % lies between 40 and 197, inside the intended 16
to 239, step_mean lies between 31.29 and 31.35 ns, and no case locks falsely.
Where the line cannot reach one period (ff_wcs_hot at 8 uA, ss_bcs_cold at
12 uA) the search ends with no lock and cal_done stays low.

Two rows of the project's own are missed. trim_lock asks for the code whose
tap 8 lies nearer to 250 ns, and at three cases the detector read a line
lagging by 0.048, 0.056 and 0.093 ns as fast, so the search ended one code
slow (tap error 0.68 to 0.77 ns, still within the specification's 2.5 ns).
The bench measures tap 8 against tap 0 of the same launch, while the
detector compares it with tap 0 one period later, and the line's bias is
still settling between the two. The error is therefore shared between the
detector's own offset, budgeted at 0.05 ns, and the bias settling, whose
aim of a tenth of an LSB is already missed. tap_pattern reaches 0.161 and 0.166 ns at ff_hot with 9.5 and
10.5 uA, and 0.1504 ns at ss_cold with 10.5 uA, against 0.15 ns. Both rows are
listed in signoff/pending with these figures.

These trim figures were made with the phase detector that compared tap 8
with an inverted copy of tap 8, before the change of the failure notes,
section 16, and on the schematic core; 2.1 above gives the run with the
present detector on the extracted core.

3 Phase detector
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

4 Trim range
------------

The trim range of the extracted dtc_core is given by the delay from the
rising edge of tap 0 to that of tap 8 at both end codes and at codes 16 and
239, which bound the intended lock codes. The bench trim_range holds the
core at each code in turn, with ibias at 10 uA, and reads the first launch
after the operating point at that code, with one kit buffer and 10 fF of
wire on every tap as in the core's range bench. It ran once at each locked
corner and at each crossing of the trim range, with no mismatch and the
step held to 0.5 ns (signoff sim, trim_range, make trim-range). Every run
simulated the extracted core with its parallel units merged, which is the
dtc_core of cells.spice in its folder.

The table below gives the tap 8 delay at each code and the lock code at
10 uA. The lock codes at the locked corners are those of the clean-clone CI
run of 6d969f2 (signoff run, trim, extracted core), which the nominal trim
runs of make tap-plot repeat. Those at the crossings come from make
trim-crossings (2.1 above).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Corner or crossing
     - Code 0 (ns)
     - Code 16 (ns)
     - Code 239 (ns)
     - Code 255 (ns)
     - Lock code at 10 uA
   * - tt
     - 380.8
     - 354.2
     - 184.1
     - 178.6
     - 118 (CI)
   * - ss_cold
     - 320.0
     - 299.7
     - 170.7
     - 166.6
     - 72 (CI)
   * - ff_hot
     - 468.3
     - 434.4
     - 216.3
     - 208.9
     - 185 (CI)
   * - ff_wcs_hot
     - 495.4
     - 459.4
     - 229.1
     - 221.4
     - 207 (make trim-crossings)
   * - ss_bcs_cold
     - 297.8
     - 278.9
     - 158.6
     - 154.8
     - 49 (make trim-crossings)
   * - sf_typ
     - 381.9
     - 355.1
     - 183.6
     - 177.9
     - 118 (make trim-crossings)
   * - fs_typ
     - 380.4
     - 353.9
     - 185.1
     - 179.6
     - 118 (make trim-crossings)

One period (250 ns) lies between codes 16 and 239 in every case. The
narrowest margins are 20.9 ns at code 239 at ff_wcs_hot and 28.9 ns at
code 16 at ss_bcs_cold. Over all seven cases the whole DAC, codes 0 to 255,
spans tap 8 delays from 154.8 to 495.4 ns. At codes 16 and 239 the delays
at the locked corners lie within 1.1 ns of the rows range_slow and
range_fast of the core's own configuration, which simulates signoff's
extraction without merging (signoff run, dtc_core).

An earlier run of make trim-range with the step held to 2 ns, as in the
core's range bench, put the delays at tt 0.42 to 0.63 ns above those of a
run at 0.25 ns, while 0.5 ns puts them within 0.15 ns (signoff sim,
trim_range, tt, --at maxstep=0.25n). Each run of make trim-range took 75 to
89 CPU-seconds (user time of signoff sim under /usr/bin/time, three runs
at once), and the run at 0.25 ns took 100 CPU-seconds.
