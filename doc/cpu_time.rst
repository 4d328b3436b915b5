.. ===========================================================================
.. cpu_time.rst  CPU time of the benches and of CI
.. ===========================================================================

CPU time
========

1 Runs at typical
-----------------

Every run uses one ngspice thread. The times below are CPU time of one run at
tt, taken from `signoff sim` on this machine (8 cores, other runs beside it)
with the bench named.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench
     - CPU time
     - Note
   * - channel, 79.5 periods at tt level 4, 69.5 at level 0, 67.5 at
       ss_cold and ff_hot
     - 29 to 34 min
     - gear, reltol 1e-4, ngspice's chgtol, step limit 0.5 ns, extracted
       core: 1,725 to 2,033 CPU-seconds a run (signoff sim, channel, the
       four runs with two other channel runs beside them; section 6). The aim
       of 25 minutes is missed (sections 2, 4 and 5). With a load of
       about 7.5 on the 8 cores the same runs took 2,188, 2,007, 1,886 and
       1,943 s (section 8).
   * - trim, one sample
     - about 3 min
     - 1,293 CPU-seconds for nine runs at the three corners and at ibias 8
       and 12 uA (signoff sim, trim, no mismatch), 5 to 8 launches each.
       The search aims its code from the delay at code 128 and ends with
       the end check of cal_ctrl, against 5.5 us of transient for the full
       SAR. On the extracted core (parallel units merged) three runs at tt
       took 451 CPU-seconds. The step limit of 0.25 ns sets about 25 s a
       microsecond alone, and 37 to 56 s with seven other runs beside it,
       where the runs of CI took 167 to 197 s each (section 8), so the aim
       of 1.5 minutes is missed.
   * - dtc_range on the extracted core
     - 35 s
     - against 7 s on the schematic; Magic's extraction holds 1,088
       devices, the merged copy of the channel configuration 222
   * - fault bit0_partner of the drawn core
     - 105 s
     - signoff run, dtc_core, faults only
   * - driver, five runs
     - about 30 s each
     - step limit 250 ps: 148.8 s for the five runs (tt, ss_cold, ff_hot,
       ff_hot at 0 C, ss_cold at 70 C) against 222.6 s at 100 ps, with
       every dead time within 4 ps (signoff sim, driver, load about 5)
   * - driver_powerup, three runs
     - about 22 s each
     - step limit 5 ns through the supply ramps: 65.2 s against 116.1 s at
       1 ns, 0 edges and 0 ns overlap at every corner
   * - fire_path, 7.5 periods
     - about 1.2 min
     - skip_gen started released, four fired periods before rst_n falls,
       step limit 2 ns: 75.7 s at tt, 72.8 s at ss_cold, 66.3 s at ff_hot
       (signoff sim, fire_path, two runs at once beside about six others),
       against 212 to 268 s for the deck with four release periods and a
       100 ps step limit
   * - skip_gen_seed, 2.5 periods
     - about 18 s
     - one skip_gen copy, the LFSR exit alone: 18.3, 19.5 and 16.4 s at
       tt, ss_cold and ff_hot, against 210 to 220 s for two copies over
       17.5 periods; make skip-gen-cycle runs the whole cycle outside CI
       (832 s for the three corners)
   * - phase_detector, 48 short runs
     - about 1.8 min
     - 107 s at tt and at ss_cold and 97 s at ff_hot, with a step limit
       of 50 ps. A limit of 5 ps moved the flip point by 1 ps and took
       seven times as long.
   * - tap_mux, nine multiplexers, 2 periods
     - about 41 s
     - step limit 1 ns (0.5 ns moved no figure by more than 0.1 ps);
       ss_cold 47 s, ff_hot 44 s
   * - fire_path_start, 2.5 periods
     - about 15 s
     - step limit 2 ns: 28.3 s for both carrier halves at tt, 34.0 s at
       ss_cold, 32.6 s at ff_hot, with every figure as at 0.5 ns
   * - fire_path_stop, 4.5 and 5 periods
     - about 30 s
     - step limit 2 ns and rst_n falling in 20 pieces: 54.2 s for both
       carrier levels at tt, 74.9 s at ss_cold, 55.2 s at ff_hot. Against
       runs at a 0.1 ns step limit the settling moved by 1.4 to 17.6 ps,
       where the earlier 0.5 ns setting moved it by 14.9 to 28 ps.
   * - code_change, 9 periods
     - about 2.5 min
     - step limit 0.5 ns, 260 s at tt, 239 s at ff_hot. A step limit of
       0.25 ns moved the pulse after code 4 to 7 by 8 ps at tt. Later runs
       took 132, 141 and 184 s at tt, ss_cold and ff_hot (signoff sim,
       code_change, load about 7) and 144.9 s at tt by hand (load about
       4.7); the attempts at a cheaper setting are in section 8.3.
   * - model block runs, line_edges at codes 80 and 160
     - about 2.5 min
     - 135 s at tt, 174 s at ss_cold, 146 s at ff_hot (three runs at once,
       scratch configuration of the model bench). Each code takes a coarse
       run over five launches and a fine run at a step limit of 0.25 ns over
       launches 6 and 7. From the operating point alone the bias lines need
       about five launches at the fine step, 70 to 75 s a code.
   * - model block runs, detector_flip, seven runs of five copies
     - about 32 s
     - 32 s at tt, 36 s at ss_cold, 30 s at ff_hot
   * - model block runs, fire_path_timing, 9 periods
     - about 50 s
     - step limit 0.5 ns, 48 s at tt, 58 s at ss_cold, 49 s at ff_hot. A
       step limit of 0.1 ns over 12 periods took 157 s at tt and moved no
       delay by more than 2 ps.
   * - model block runs, decode_table, 120 steps
     - about 12 s
     - 10 s at tt, 12 s at ss_cold, 13 s at ff_hot
   * - model, whole bench
     - about 5 min
     - 305 s at tt alone (signoff sim, model, /usr/bin/time); the block runs
       above, the line again at the lock code (about 75 s) and the model in
       Icarus over calibration and 8 levels of 240 periods (about 40 s);
       298 s at tt in a later run (signoff sim, model, other runs
       starting beside it). The fault decode_carry reruns it at tt alone.
   * - logic, reset tests and cal_ctrl around the model at three corners
     - about 24 s
     - python3 benches/logic_bench.py by hand, /usr/bin/time
   * - power, eight skip levels, 15 to 22 periods each
     - about 9 min
     - skip_gen started released at the LFSR state with the shortest
       lead-in, trapezoidal rule at reltol 2e-3 with the charge tolerance
       at 1e-18 C, step limit 2.5 ns: 526.6 CPU-seconds of ngspice at tt,
       from 98 s at level 0 to 34 s at level 7, against 819.5 s for the
       same bench with gear at reltol 1e-3 under the same load (signoff sim,
       power, load about 4.5) and 1,309 s for the deck with four idle
       periods a level, gear and reltol 1e-4. Skip_gen's kit cells set the
       cost of every time point, and the bridge edges about 780 time points
       of a fired period (Power curve, sections 3 and 4).
   * - supply, 14 periods
     - about 41 s
     - step limit 0.1 ns, as in the driver bench: 41 CPU-seconds at ff_hot
       with 0 C and 3.3 V (/usr/bin/time on signoff sim, supply). CI runs it
       at tt and at ff_hot.
   * - driver at ff_hot with 0 C, the row of fault dead_time_cap
     - about 48 s
     - the clean run (/usr/bin/time on signoff sim, driver); the faults
       check runs it once on the patched copy

2 The channel against its aim
-----------------------------

The review's budget aims at 10 minutes for a channel run of about
60 periods. Three attempts were recorded on slices of the first 8 periods at
tt, each run to its end with the same deck.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Attempt
     - CPU time
     - Result
   * - project options (gear, reltol 1e-4); XSPICE holds trtol at 1
     - 292 s
     - 36 s a period; not run to the end
   * - reltol 1e-3, trtol 1
     - 141 s
     - a spurious B-leg pulse during calibration in a longer run, and
       'Timestep too small' at 13.3 us
   * - reltol 1e-3, trtol 7 (xtrtol)
     - 64 s
     - flip-flops of skip_gen flip between clock edges; stops at 1.6 us
   * - reltol 1e-3, trtol 7, chgtol 1e-16
     - 169 s
     - correct; the setting of the channel deck

The cost is set by about 1,000 PSP instances, all evaluated at every
iteration, and by the delay line, which has a stage switching at almost every
instant of a period. On slices at a trtol of 1, removing the bridge changed
the time by 1 %, removing the driver as well by 4 %, and removing skip_gen
(about 420 of the instances) as well cut it from 136 s to 57 s. The d_cosim
costs through the trtol of 1 that any XSPICE instance imposes: a slice without
skip_gen went from 1,642 to 4,525 time points when only a dummy adc_bridge was
added. The channel therefore stays above its aim. The bench is allowed
30 minutes, and the gap is listed in signoff/pending.

3 Channel with cal_ctrl as kit cells
------------------------------------

`make channel-gates` runs the channel deck at tt with cal_ctrl as its
synthesised netlist of 180 kit cells. It is not part of CI.

Its operating point does not converge with the 180 kit cells, so the run
ramps both supplies from zero over 20 ns with rst_n low and starts from zero
(uic). It was run once, with the deck's step limit of 2 ns of that time.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - cal_ctrl as kit cells
     - cal_ctrl in d_cosim
   * - CPU time
     - 95 min (5,706 s)
     - about 27 min
   * - cal_periods
     - 23.75
     - 23.75
   * - phase_error_ns
     - 1.17
     - 1.17
   * - fired_error, level 4
     - 0.033
     - 0.033
   * - idd_ua, level 4
     - 117.6
     - 115.7
   * - overlap_ns, skip_edges
     - 0, 0
     - 0, 0
   * - early_edges
     - 4
     - 0

The four early edges of the kit-cell run are the four gates following the
supply ramp at its start (pa and pb at 10 ns, na and nb at 16.5 ns), which
leaves both legs in their low rest state. No gate moves after that until the
first fired period.

4 Attempts at the channel's cost with the new blocks
----------------------------------------------------

The table below gives the slices of 12 periods at tt (3 us, calibration
running, fire_en low) and the full runs that set the channel deck's options
with the new dtc_core and tap_mux. A slice with the old blocks took 193 s at
reltol 1e-3 and chgtol 1e-15, and 275 s at chgtol 1e-16, both without a
flip-flop upset.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Attempt
     - CPU time
     - Result
   * - reltol 1e-4 (an expression option lost to it, failure note 11)
     - 618 s a slice
     - 22,569 time points; the four full runs met every row in 12,450 s
   * - reltol 1e-3 after an operating point at 1e-4
     - 88 s for 1 us
     - against 180 s at 1e-4; full runs stopped with 'timestep too small'
       on the extracted core at three corners, and at ss_cold on the
       schematic at 3.59 us after a supply ramp
   * - reltol 1e-3 with itl4 100, or gmin 1e-11, or 1e-4 kept to 600 ns
     - 
     - ss_cold on the extracted core still stopped (340 ns, 340 ns and
       1.17 us)

The deck therefore keeps the project's reltol of 1e-4, and the aim of
25 minutes a run is missed by about a factor of two.

With rst_n held 16 periods after power-up the schedule grew to 83.5 periods
at tt and 71.5 at ss_cold and ff_hot. On the extracted core, with the three
corners running together and four other simulations on the 8 cores, no run
had finished after 90 minutes (signoff sim, channel, about 82 CPU-minutes
each), so the run may now take 180 minutes (minutes = 60 with patience 3).
The CPU time of a run depends on the machine's load. The 30 trim samples of
make trim-sigma took 5.8 CPU-minutes each on the same loaded machine,
against 2.4 minutes for the nine runs of section 1 together.

The clean-clone run of .ci/run at debcaa8 (CI=true, empty HOME, 8 cores,
/usr/bin/time) took 2 h 51 min of wall time and 43,886 s of user time
(731 core-minutes). Its four channel runs on the extracted core gave 6,910
(ff_hot), 7,036 (ss_cold), 7,900 (tt, level 4) and 8,264 s (tt, level 0)
of analysis time in their logs, about 1,900 time points a period.

5 Charge tolerance and schedule
-------------------------------

Slices of 14 periods at tt (rst_n released after 4 periods, 3.5 us), seven
at once on the 8 cores, compared the options and the netlist of the core.
Each is one ngspice run of the channel deck of the CI run at debcaa8, timed
by /usr/bin/time and ngspice's rusage.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Slice
     - CPU time
     - Result
   * - deck of debcaa8 (gear, reltol 1e-4, chgtol 1 fC)
     - over 900 s
     - 3.09 us reached after about 900 s, then stopped
   * - schematic core; extracted core without coupling capacitors; with
       those under 0.1 fF dropped; KLU solver
     - 
     - 1.62 to 1.74 us after about 7 minutes, against 1.72 us for the deck
       of debcaa8; stopped there
   * - trapezoidal rule
     - 815 s
     - 16,191 time points, 7,205 rejected; 89 % of the time in device
       evaluation
   * - chgtol 10 fC (ngspice's default)
     - 655 s
     - 
   * - trapezoidal rule and chgtol 10 fC
     - 458 s
     - 
   * - ss_cold, trapezoidal rule and reltol 1e-3
     - 
     - 'timestep too small' at 3.30 us

The full channel runs then used the schedule of the deck (ref from 4 periods
before the release, level 0 from code 0 straight to code 7: 79.5 periods at
tt level 4, 69.5 at tt level 0 and 67.5 at ss_cold and ff_hot, the first 12
of them with the line idle). With the trapezoidal rule and chgtol 10 fC all
four runs stopped with 'timestep too small' (ss_cold at 3.59 us, ff_hot at
7.59 us, tt at 7.84 us and, at level 0, 13.3 us; signoff sim, channel). With
gear and chgtol 10 fC, the setting of the deck, the runs met every row
(signoff sim, channel, extracted core, with up to six runs at once):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - Analysis time
     - Figures
   * - tt, level 0, 69.5 periods
     - 2,455 s
     - phase error 0.64 ns, cal_periods 25.75, fired_error 0, idd 148.4 uA,
       no overlap, skip or early edge
   * - ss_cold, level 4, 67.5 periods
     - 2,251 s
     - phase error 0.65 ns, cal_periods 25.75, no overlap, skip or early
       edge

   * - ff_hot, level 4, 67.5 periods
     - 2,898 s
     - phase error 0.42 ns, no overlap, skip or early edge
   * - tt, level 4, 79.5 periods
     - 3,463 s
     - phase error 0.65 ns, fired_error 0.033, no overlap, skip or early
       edge

The clean-clone run of .ci/run at 69b7099 (CI=true, empty HOME, 8 cores,
/usr/bin/time) took 1 h 18 min of wall time and 26,754 s of user time
(446 core-minutes), against 731 at debcaa8. Its four channel runs gave
2,749 to 3,258 s of analysis time, the slowest corner about twice the aim of
25 minutes. signoff/dtc_core.toml ran beside the channel's configuration.
Its sign-off of alpen_beam failed only on the pending row tap_pattern, which
was met and has since been removed; every other failure was a pending row.
The CI run at the landing of 512f790 reported 5,043 s of wall time; its core
count and CPU time were not reported to the project.

6 Step limit of the channel
---------------------------

The run of make channel-accuracy showed that the channel's phase error
moved by 0.3 ns between step limits of 1 and 0.5 ns (failure notes,
section 20), and the deck now holds the step to 0.5 ns. The six runs below
ran together on the 8 cores, with nothing else running, and give ngspice's
analysis time.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Analysis time
     - Phase error
   * - tt, level 4, step limit 0.5 ns (signoff sim, channel)
     - 2,033 s
     - 0.344 ns
   * - tt, level 0, step limit 0.5 ns (signoff sim, channel)
     - 1,842 s
     - 0.337 ns
   * - ss_cold, level 4, step limit 0.5 ns (signoff sim, channel)
     - 1,725 s
     - 0.458 ns
   * - ff_hot, level 4, step limit 0.5 ns (signoff sim, channel)
     - 1,730 s
     - 0.179 ns
   * - tt, level 4, step limit 1 ns, the same netlist, by hand
     - 2,030 s
     - 0.646 ns
   * - tt, level 4, step limit 0.25 ns, tolerances halved (make
       channel-accuracy)
     - 3,141 s
     - 0.252 ns

The halved step costs no measurable time: the 1 ns run took as long as the
0.5 ns run beside it, with 68,397 time points against 77,967. The runs of
section 5 took longer (2,251 to 3,463 s) with up to six runs at once and
others on the machine, so the load, and not the step, made the difference
between the two sections.

The clean-clone run of .ci/run at 6d969f2 (CI=true, empty HOME, 8 cores,
/usr/bin/time) took 43 min 8 s of wall time and 14,897 s of user time
(248 core-minutes). Its four channel runs took 1,549 to 1,874 s each. The
table below gives the wall time of each bench's runs in that sign-off,
summed from the times of their run folders, which stands for their CPU time
because each run is one ngspice thread; runs with others beside them take
longer than alone.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Bench
     - Runs
     - Minutes, summed
   * - channel
     - 4
     - 112.0
   * - trim
     - 29
     - 91.2
   * - fire_path, skip_gen_seed
     - 3, 3
     - 10.5, 10.5
   * - code_change
     - 3
     - 5.6
   * - driver, driver_powerup, bridge
     - 5, 3, 1
     - 3.7, 2.1, under 0.1
   * - fire_path_start, fire_path_stop
     - 6, 6
     - 1.8, 3.2
   * - phase_detector, tap_mux
     - 3, 3
     - 2.9, 2.4

7 OpenROAD flow of cal_ctrl
---------------------------

The flow runs on one thread. The times below are user and system time from
/usr/bin/time on this machine, with other simulations running beside them.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Run
     - CPU time
     - Note
   * - signoff sim, flow, at 1784e9e (make flow and both re-timing sessions)
     - 116 s
     - 111 s of wall time
   * - make flow within that run
     - 114 s
     - detailed routing 54 s, global routing 10 s, clock tree 4 s, every
       other stage 2 s or less; the remaining 33 s are the flow's own make
       and Python steps between stages
   * - make flow, first run, by hand
     - 129 s
     - the same settings before the commit
   * - make flow-drc, KLayout's minimal deck
     - 7 s
     - by hand after the run at 1784e9e

The re-timing at both corners takes about 2 s, so the bench costs about two
CPU-minutes in CI.

8 Shares of CI
--------------

The plan gives each bench a share of CI's CPU time, so that CI finishes
within 120 minutes on a 2-core machine. The table below compares each bench
with its share. "f446b1c" is the clean-clone CI run at that commit (299
core-minutes by /usr/bin/time). "Now" sums the runs of each bench as CI
makes them, measured one bench at a time with `signoff sim` on this 8-core
machine while six to eight other runs shared it, which reads 10 to 20 %
above a run alone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 14 12 22

   * - Bench
     - Runs
     - f446b1c (min)
     - Now (min)
     - Share (min)
     - Change
   * - channel
     - 4
     - 122
     - 134
     - 80
     - none adopted (below)
   * - trim
     - 29
     - 82
     - about 85
     - 45
     - none adopted (below)
   * - model, and the fault decode_carry
     - 6, now 4
     - 32
     - about 28
     - 20
     - the fault reruns the model bench at tt alone; the settling run of
       the extracted core adds about 1.5 minutes a run (420 to 530 s a run,
       five other runs beside it)
   * - calibration
     - 3
     -
     - about 22
     - none
     - added with the row cal_time_settling (400 to 430 s a run, five other
       runs beside it; 1,331 s for the three in the clean-clone CI run at
       f7cb447)
   * - power
     - 1
     - 20
     - about 9
     - 10
     - skip_gen started released, trapezoidal rule at reltol 2e-3
   * - skip_gen_seed
     - 3
     - 11
     - 0.9
     - 2
     - one copy, the LFSR exit alone
   * - fire_path, fire_path_start, fire_path_stop
     - 15
     - 16
     - 8.2
     - 8
     - skip_gen started released, step limit 2 ns
   * - code_change
     - 3
     - 7
     - 7.6
     - 5
     - none adopted (section 8.3)
   * - all else
     -
     - about 20
     - not measured apart
     - 20
     - driver 150 s for five runs, driver_powerup 65 s for three

The channel and trim runs are set by the cost of every time point, and
neither found a cheaper setting that kept its figures.

The clean-clone CI run at f7cb447 took 22,292 s of CPU (372 core-minutes,
/usr/bin/time) in 63 minutes on 8 cores. Its four channel runs took
8,957 s (149 minutes) and the calibration bench's three 1,331 s by their
own logs. The other benches were not timed apart in that run.

The clean-clone CI run at 7b974e0 (substrate taps across the reference
column, trim bench at a 0.2 ns step limit) took 15,666 s of CPU (261
core-minutes, /usr/bin/time) in 45 minutes on 8 cores, about 131 minutes
on a 2-core machine. Its four channel runs took 6,136 s (102 minutes) by
ngspice's analysis times in their logs; the other benches were not timed
apart in that run.

8.1 Channel
...........

Each run was timed by phase, with ngspice's rusage at stops placed on ref's
own edges every two periods (tt, level 4, 2,188 CPU-seconds in all). The
twelve periods before ref starts took 108 s, about 520 time points a period,
which is the step limit's own count. The four periods with ref running
before the release took 110 s, calibration 762 s, the code 0 burst 210 s,
the two gaps of en low 171 and 155 s, the code 4 burst 142 s and the
LFSR cycle at code 7 564 s. A period with the line running costs about
1,000 accepted and 330 rejected time points and 5,000 Newton iterations, a
fired period about 7,000, at 5 to 7 ms an iteration. A run of 20 minutes at
tt would need about 220,000 iterations against 369,501. The schedule has
little left: code 0 fires for 3 periods, and the en-low gaps and the
latency are set by the rules of use.

The attempts, each a slice of the tt deck from 12.25 to 15.25 periods with
ref running (15,094 iterations) unless named:

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Setting
     - Iterations
     - Result
   * - itl4 30; maxord 3
     - unchanged
     - the rejections are truncation-error rejections
   * - vntol 1e-5
     - -1.6 %
     -
   * - reltol 2e-4
     - -17.5 %
     - with xtrtol 14 as well, 'timestep too small' at 3.593 us (rst_n)
   * - chgtol 20 fC, and 30 fC
     - -16.5 %, -25 %
     - 20 fC stopped the whole tt level 0 run at 3.593 us with 'timestep
       too small'
   * - xtrtol 14, and with chgtol 5 fC
     - -16.5 %, -0.9 %
     - the saving comes from charges under 10 fC, the flip-flops' own
   * - xtrtol 10, the four whole runs
     - -7.5 %
     - 2,335, 2,166, 1,840 and 1,783 s at a load of about 10, phase errors
       within 0.0015 ns of before; not adopted, since the gain is within the
       load's noise and twice the tolerance already fails
   * - a bias boost of 40 uA for 0.4 us at power-up
     -
     - overshot to 0.54 V and was 0.8 mV off after 8 periods, as far as
       the 10 uA alone, so the idle start cannot be shortened

8.2 Trim
........

A trim run at tt took 144 CPU-seconds by hand (load about 7.5): 136 s of
transient over 3.67 us (22,097 time points, 3,347 rejected, 77,429
iterations) and about 7 s of operating points. Device evaluation took 90 %
of it. The simulated time is set by cal_ctrl's schedule, so only the cost a
nanosecond can move. The phase detector decides lags of tens of picoseconds
(66 to 81 ps at ff_hot), and reads them right only while the truncation
error refines every sharp edge, and tap_pattern at ff_hot (0.143 ns) has
0.007 ns of margin to its 0.15 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Setting
     - Iterations
     - Result
   * - reltol 1e-3, abstol 1e-10 or vntol 1e-5 (slice to the first read)
     - 0.68
     - taps moved 0.010 to 0.014 ns, and the bias residuals in LSB moved
   * - trtol 70, step limit 0.3 ns
     - 0.60
     - same codes at tt and ff_hot; at ss_cold the detector misread a tap 8
       edge 0.46 ns early and the run stopped at 4.54 us
   * - trtol 70, step limit 0.35 or 0.5 ns
     - 0.55, 0.43
     - the detector misread the first launch
   * - fine steps at each sampled tap 0 edge, step limit 0.3 ns
     - about 0.6
     - right codes, but tap_pattern at ff_hot 0.1509 ns, over its limit
   * - the same at 0.4 ns
     - 0.50
     - 'timestep too small' at tt (3.417 us)
   * - trapezoidal rule, step limit 0.5 ns
     - 0.39 to 0.68
     - the detector's latch misread (tt on code 117 with lock_ok 0)
   * - chgtol 1e-16
     - 2.7 times the points
     -

The deck keeps its settings.

8.3 code_change
...............

The code change bench runs 9 periods at each corner's own delays, which lie
within 19 ps of the last delay at which the change adds no pulse, so its
pulse figure follows the numerics closely. Each attempt ran at tt by hand on
the signoff deck (load about 4.7), against 144.9 s at the 0.5 ns step limit
(pulses 0.4368, 0.8255 and 32.1936 ns) and 168.4 s at 0.25 ns (0.4334,
0.8345 and 32.1924 ns).

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Setting
     - CPU time
     - Pulses 0 to 4, 4 to 7, 7 to 0
   * - reltol 1e-3 with chgtol 1e-15 (earlier)
     - 108.5 s
     - moved by +76 and +61 ps
   * - trapezoidal rule (earlier)
     - 136.9 s
     - the change 0 to 4 no longer cut a pulse
   * - step limit 1 ns
     - 123.9 s
     - 0.4402, 0.8172 and 32.1895 ns, away from the finer run
   * - step limit 2 ns, the phase pins' ramps in 0.25 ns pieces
     - 137.2 s
     - the change 0 to 4 no longer cut a pulse
   * - reltol 2e-4 and chgtol 5e-15, and with a 1 ns step limit
     - 161.5 s, 134.4 s
     - 4 to 7 moved by -8.3 ps either way

The edges of the taps, skip_gen's clock and the two fired periods set the
cost, and the rows fix the 6 periods of en low before each change, so the
deck keeps its settings.

