.. ===========================================================================
.. design_review.rst  findings of the plan review and their status
.. ===========================================================================

Design review
=============

1 Findings of the plan review
-----------------------------

The plan was reviewed before design work by readers who had only the
specification and the plan. The table below holds each finding with its
failing case, severity, fix, the test or run that covers it, and whether that
has run on the current circuit. A covering run that is not built yet is listed
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and run
   * - DR1
     - Tap 0 buffered the sharp line input while taps 1 to 8 buffered slow
       ramps, so every ramp-fed tap carried an offset that the search could
       not see.
     - serious
     - A lead stage identical to the other eight drives tap 0 through the same
       buffer and load.
     - Trim bench, each tap's rising and falling error at nominal: run at tt,
       ss_cold and ff_hot. Not run at sf and fs. Channel phase error on both
       bridge edges: run at tt.
   * - DR2
     - A stretched ref period or an out-of-range code ended the search at a
       wrong or rail code, and cal_done still rose.
     - serious
     - An end check (see case R2.1 below). A rail code, or a check read
       that still fails after three moves of the code (RC7), restarts the
       search with cal_done low.
     - Self-checking Icarus bench with dec forced low, forced high and
       alternating, and ref stretched in each launch, on RTL and netlist: run,
       0 failures. The same cases in cal_ctrl's bench around the channel
       model with each corner's parameters (logic bench), with the line
       beyond the range at both ends and beyond 1.5 periods: run in CI.
   * - DR3
     - The trim-range crossings were taken the wrong way round, and the
       bench's 1 Mohm beside ibias was left out.
     - serious
     - Crossings corrected, range sized with the bench's ibias source.
     - Trim bench at ff, wcs, 1.32 V, 70 C and at ss, bcs, 1.08 V, 0 C,
       with ibias 9.5, 10 and 10.5 uA (make trim-crossings, present
       detector, extracted core): run, see Crossings, section 2. The run
       at ss, bcs, 0 C with 9.5 uA stops the simulator (RC5 below).
   * - DR4
     - With vddh before vdd the cross-coupled shifters pulled the legs up,
       giving gate edges before calibration.
     - serious
     - A vddh-domain hold keeps both legs low until vdd is present.
     - Driver power-up bench, vddh before and after vdd: run at tt, ss_cold
       and ff_hot, 0 edges and 0 ns overlap. With the hold removed by hand the
       same bench counts 2 edges.
   * - DR5
     - rst_n mid A half let two more periods fire, and with ref stopped
       gate_b held leg B on.
     - serious
     - rst_n clears the carrier-domain synchroniser and gate registers at
       once, with a synchronised release.
     - Fire-path bench with rst_n asserted mid A half: see section 4.
       Fire-path bench with every flip-flop of skip_gen started at 1 under
       reset (fire_path_start), and one with the carrier stopped high or low
       while firing before rst_n falls (fire_path_stop), each in both
       carrier halves: run at tt, ss_cold and ff_hot, 0 edges and 0 ns
       overlap, see section 4.
   * - DR6
     - A runt on the carrier could leave the LFSR in 0000, and a code change
       could land in a fired period.
     - major
     - The LFSR is held at its seed while the fire enable is low, and its
       feedback leaves 0000. Codes change only after en has been low for
       6 periods.
     - skip_gen started at 0000: run at tt, leaves it in 1 period. Codes
       0 to 4, 4 to 7 and 7 to 0 changed just after a tap 0 edge once en has
       been low for 6 periods, from ideal taps through tap_mux, skip_gen,
       gate_driver and the bridge (code_change): run at tt, ss_cold and
       ff_hot, shortest carrier pulse 0.26 ns and 0 gate edges, see
       section 4. Phase and skip codes changed with en low in the channel
       model (logic bench): run; its carrier latch is ideal and cannot
       show a runt. The channel case (make channel-code-change, tt,
       extracted core): code 4 to 7 changed 1.51, 0.31 and 0.11 ns after a
       tap 0 edge with en low for 6 periods, run once each. The first cut
       the carrier to a 1.85 ns pulse and the other two left it whole, with
       0 runts and 0 gate edges before the next fired period in all three,
       and the LFSR fired 7 of 15 periods after the change (111011001010000)
       in each. The delay between 0.31 and 1.51 ns that gives the shortest
       pulse was not searched on the channel; the code_change bench
       searches it from ideal taps.
   * - DR7
     - The dead-time floor was set at ff_hot, though the thick-oxide chain is
       fastest at 0 C.
     - major
     - A floor of 1.3 ns at ff, 0 C and a ceiling of 5 ns at ss, 70 C, as
       rows of the project's own.
     - Driver bench at ff_hot with 0 C and at ss_cold with 70 C: run. sf and
       fs at 0 C: run once by hand, not in CI.
   * - DR8
     - With cal_ctrl as kit cells the channel deck held about 2,700 PSP
       instances, and CI could not finish.
     - serious
     - cal_ctrl in d_cosim behind kit buffers, a channel run of about
       60 periods, faults aimed at short benches.
     - CPU time of each run at tt in the record of CPU time. The channel
       misses its 10 minute aim (see that record). The channel with cal_ctrl
       as kit cells is the make target channel-gates, run once at tt in
       95 minutes with the same calibration and phase error.
   * - DR9
     - The bias settling left up to 0.8 LSB at the bit 6 decision.
     - major
     - The trials of bits 6, 5 and 4 are read on later launches (RC7), and
       the bias settles to a quarter LSB before each launch.
     - Built into cal_ctrl and the trim bench's schedule. The trim bench
       prints the bias residual at each launch (bias_residual_lsb), and the
       line bench at fixed codes finds a launch 125 ns after a code step 0.4
       to 1.1 LSB from settled at tt, ss_cold and ff_hot, so the aim of a
       quarter LSB is not met (three attempts, section 4). idd_ua of the
       channel at tt: run.
   * - DR10
     - The transducer's ring-down bows the charge curve to an 8.3 %
       residue against the 5 % of a stretch row.
     - minor
     - None that keeps the row.
     - Power bench over the eight levels at tt: 8.32 % (signoff sim, power),
       an expected miss of the stretch row (Power curve).

2 Cases of the second review
----------------------------

A second reading of the plan gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by, and status
   * - R2.1
     - The end check had no tolerance. A code near a boundary, read slow
       during the search while the bias still settled and fast when settled,
       restarted the search for ever.
     - The end check requires code c - 1 to read slow and c + 2 to read fast,
       then returns to c. A code wrong by one LSB stays well inside the step
       limit.
     - Self-checking Icarus bench, boundary case: run, 0 failures. Fixed.
   * - R2.2
     - The trim aligns only the rising edge of tap 8. The falling edge uses
       the other starved device of each half, so its mismatch adds up
       separately, and eight samples can pass while some channels miss.
     - Budget the falling edge on its own, with the stage mismatch of each
       edge near 0.25 % at one sigma.
     - Trim bench prints the falling error of each tap. See section 3.

3 Findings of the review at the first landing
---------------------------------------------

The whole channel was reviewed once it met its rows on the schematic, with
runs made for the review: eight trim samples a corner, a 30-sample run of
the line at a fixed code, the line at fixed codes over seven corners and
crossings, the DAC transfer, the detector's flip point and the driver at
its crossings. The plan changed with the findings, and that change was
reviewed in turn (RE1 to RE4). The table below gives each finding with its
severity, fix and covering run, and whether that run has been made on the
current circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and run
   * - RV1
     - The trim aligns rising edges only, while the carrier's falling edge
       (the B half) came from a falling tap edge, with about twice the
       mismatch (1.59 ns at three sigma at tt on falling edges).
     - serious
     - Both halves are timed by rising edges. tap_mux sets the carrier
       latch from tap k and resets it from tap (k + 4) mod 8 through short
       pulses, and tap_error_ns counts rising edges.
     - tap_mux bench at the three corners: falling edge moved 3 ns shifts
       the carrier by at most 0.005 ns; run. Channel phase error on all
       four bridge edges: see section 4. make trim-sigma (30 samples at
       tt): see section 4.
   * - RV2
     - With no mismatch the rising taps formed a period-four pattern, up to
       0.51 ns at tt, which the search cannot see.
     - major
     - Cause found (failure note 10): the lead stage and the end dummy
       shared the line's bias lines and kicked them while stages 1, 4, 5
       and 8 ramped. They now have bias lines of their own, the dummy is a
       whole stage and the tap buffer drives harder.
     - Row tap_pattern (0.15 ns, no mismatch, each corner) on the trim
       bench; the line bench at the lock codes: see section 4.
   * - RV3
     - The tap buffer's first inverter (1 by 1 um and 0.5 by 1 um) gave
       0.1 to 0.15 ns of threshold mismatch per tap on the slow ramp.
     - major
     - First inverter of 2 by 1.5 um and 1 by 1.5 um.
     - Line bench, 8 samples at tt: 0.066 ns pooled (one sigma), against
       0.07 ns; run. The 30-sample trim run: see section 4.
   * - RV4
     - The trimmed tap 8 spread with a sigma of 0.61 ns at ff_hot. Each DAC
       bit was one 0.3 um device with m = 2^k, and the kit varies W by
       4 nm per instance whatever m is.
     - major
     - Every matched group of the DAC is one device of 2^k fingers of the
       unit width. The trim bench ends as cal_ctrl does and prints the bias
       residual at each launch.
     - Line bench, 8 samples at tt at a fixed code: delay spread 0.22 %
       (one sigma), down from 1.3 %; run. The 30-sample trim run still
       finds one sample whose DAC steps about 4 LSB at the MSB carry
       (listed in signoff/pending).
   * - RV5
     - The code that brings tap 8 to 250 ns reached 229 at ff with wcs,
       1.32 V and 70 C, two sigma from the top of the codes.
     - major
     - Base of 227 units and reference of 95. The crossings lock between
       codes 27 and 221 with ibias 5 % either way (line bench), and
       between 36 and 231 in the trim bench on the extracted core, where
       the aim of 30 to 225 is missed at ff_wcs_hot with 9.5 uA.
     - make trim-crossings: see section 4.
   * - RV6
     - At ff_hot with 8 uA the line lagged 382 ns at code 128, the detector
       read fast and the search ended on a false lock two periods long.
     - serious
     - The detector's second sampler takes tap 3 on the rising edge of
       tap 0 (late), and cal_ctrl reads a late line as slow. The low end
       check needs dec itself low (failure note 9).
     - Rows false_lock_low_bias (ff_hot, 8 uA) and false_lock_high_bias
       (ss_cold, 12 uA) on the trim bench; logic bench cases of a line at
       1.32 and 1.56 periods at code 128; run, 0 failures. Calibration of
       the channel model over ibias from 8 to 12 uA at the three corners
       (make model-bias, datasheet, section 4): run.
   * - RV7
     - The channel's phase error moved by 0.4 ns between step limits of
       1 and 0.5 ns.
     - major
     - The channel deck takes accuracy = 2 to halve its step limit and
       both tolerances. Its first run moved the phase error at tt from
       0.646 to 0.349 ns, all of it from the step limit, so the deck now
       holds the step to 0.5 ns (failure notes, section 20).
     - make channel-accuracy at tt on the present deck (0.25 ns and both
       tolerances halved): 0.252 ns against 0.344 ns; run.
   * - RV8
     - CI took 196 core-minutes before the extracted core, the model, the
       flow or any fault existed.
     - serious
     - Charge tolerance of 1 fC in the channel (30 % less time than
       0.1 fC on a slice), a whole LFSR cycle only at tt, and a trim
       search that aims the code before the end check (5 to 11 launches
       in place of 22).
     - The record of CPU time; the aims still missed are listed in
       signoff/pending. On the extracted core the CI run at debcaa8 took
       731 core-minutes; the channel deck then took ngspice's charge
       tolerance and a shorter schedule, and its runs fell from 6,910 to
       8,264 s to 2,749 to 3,258 s in the clean-clone CI run of 69b7099,
       which took 446 core-minutes (record of CPU time, section 5).
   * - RV9
     - vddh through 2 nH and 0.3 ohm rings to 4.26 V at ff and 0 C.
     - major
     - Local decoupling and a supply requirement in the datasheet.
     - The supply bench at tt and at ff with 0 C from 3.3 V, with 200 pF and
       1 ohm of shared decoupling per channel: pad within 3.14 to 3.42 V,
       no overlap (signoff sim, supply; Bridge supply).
   * - RE1
     - A latch that takes the tree outputs as levels waits for the other
       tap's falling edge.
     - serious
     - Set and reset by pulses from the rising edges (0.46 ns at tt,
       0.61 ns at ss_cold, 0.39 ns at ff_hot).
     - tap_mux bench, falling_shift_ns; run at the three corners.
   * - RE2
     - The tolerant end check accepted a code two LSB slow.
     - major
     - cal_ctrl reads c + 1 again after the check and keeps it if it reads
       slow. The trim bench ends the same way.
     - Logic bench, case of the first fast code at 103 with slow settling:
       ends on 102; run, 0 failures.
   * - RE3
     - The channel's budget contradicted its schedule.
     - major
     - A whole LFSR cycle at code 7 only at tt; ngspice's charge tolerance
       of 10 fC, which the flip-flops keep at reltol 1e-4; ref started
       4 periods before the release; level 0 from code 0 straight to
       code 7.
     - The record of CPU time, section 5: signoff sim, channel, all four
       runs met (2,251 to 3,463 CPU-seconds); clean-clone CI run of
       69b7099, 2,749 to 3,258 s a channel run and 446 core-minutes in
       all, so the aims of 25 minutes and 170 core-minutes stay missed.
   * - RE4
     - The error budget understated its rows.
     - minor
     - Budget recomputed in the plan (2.05 ns against 2.5 ns).
     - The 30-sample trim run and the bias residual: see section 4.

4 Results of the covering runs
------------------------------

The figures below come from `signoff sim` on the schematic, one bench at one
corner, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Figure
     - Result
   * - trim, tt, nominal and 8 samples
     - tap_error_ns, rising and falling edges
     - 0.45 to 1.46 ns
   * - trim, ff_hot, nominal and 8 samples
     - tap_error_ns, rising and falling edges
     - 0.57 to 1.33 ns
   * - channel, tt, levels 4 and 0
     - phase_error_ns, both bridge edges
     - 1.17 ns and 1.20 ns
   * - channel, tt, level 0
     - idd_ua
     - 116 uA
   * - driver_powerup, tt, ss_cold and ff_hot
     - powerup_edges, powerup_overlap_ns
     - 0 and 0 ns at each corner
   * - fire_path, tt, ss_cold and ff_hot
     - reset_edges, reset_overlap_ns
     - 0 and 0 ns at each corner; the active leg is at rest 5.8 ns after
       rst_n at tt
   * - skip_gen_seed, tt
     - lfsr_exit_periods
     - 1
   * - fire_path_start, tt, ss_cold and ff_hot, carrier low and high at
       the start
     - start_edges, start_overlap_ns, start_settle_ns
     - 0 and 0 ns in all six runs; the driven leg is at rest 5.17 and
       5.24 ns after the start at tt, 7.13 and 7.22 ns at ss_cold, 4.14 and
       4.18 ns at ff_hot
   * - fire_path_stop, tt, ss_cold and ff_hot, carrier held low and high
     - reset_edges, reset_overlap_ns, reset_settle_ns
     - 0 and 0 ns in all six runs; the driven leg is at rest 5.58 and
       5.79 ns after rst_n at tt, 7.91 and 8.23 ns at ss_cold, 4.43 and
       4.57 ns at ff_hot
   * - code_change, tt, ss_cold and ff_hot, each at the delays found for
       it (0.6375 and 1 ns, 1.2125 and 1.6125 ns, 0.375 and 0.775 ns)
     - change_pulse_ns for codes 0 to 4, 4 to 7 and 7 to 0; change_edges;
       carrier_runts
     - 0.437, 0.826 and 32.2 ns at tt, 0.586, 0.868 and 125.0 ns at
       ss_cold, 0.264, 0.585 and 32.0 ns at ff_hot; 0 edges and 0 runts
       everywhere
   * - driver, ff_hot at 0 C and ss_cold at 70 C
     - dead_time_ns, dead_time_max_ns
     - 1.53 ns and 3.99 ns
   * - channel, tt, ss_cold and ff_hot, levels 4 and 0 at tt, new
       dtc_core, tap_mux, detector and cal_ctrl (before the supply ramp)
     - phase_error_ns, cal_periods, fired_error, idd_ua
     - 0.67, 0.84 and 0.35 ns (0.71 ns at level 0); 25.75 periods; 0.033
       and 0; 146.9 uA; overlap, skip and early edges 0 everywhere
   * - trim, tt, ss_cold and ff_hot, no mismatch, new cells
     - trim_code, step_mean_ns, tap_pattern_ns
     - 108, 62 and 175; 31.29 to 31.34 ns; 0.107, 0.151 and 0.158 ns
   * - trim at ibias 8 and 12 uA, three corners
     - false_lock, trim_code
     - 0 everywhere; ff_hot at 8 uA ends with no lock (code 255, the line
       lags 365 ns at code 128), ss_cold at 12 uA locks at code 13
   * - make trim-crossings, present detector, extracted core, ibias 8,
       9.5, 10, 10.5 and 12 uA
     - trim_code, lock_ok, false_lock, tap_pattern_ns
     - codes 36 to 231 within ibias 5 %; lock_ok 1, false_lock 0 and
       tap_pattern at most 0.146 ns in every run that ended; ss_bcs_cold
       at 9.5 uA stopped with 'timestep too small' (failure notes,
       section 19; the crossings record, section 2)
   * - trim, tt, extracted core (units merged), no mismatch
     - trim_code, step_mean_ns, tap_error_ns, tap_pattern_ns
     - 118, 31.27 ns, 0.19 ns, 0.108 ns
   * - line bench at the lock codes, new cells
     - tap pattern, stage and tap buffer mismatch (8 samples at tt)
     - 0.083, 0.124 and 0.129 ns; 0.37 %; 0.066 ns
   * - line bench, bias settling (three attempts: dump diode, half-area
       sources, half-area nMOS sources)
     - residual 375 ns after a 64 LSB step and 125 ns after a 16 LSB step
     - 0.40 and 0.44 LSB at tt, 0.23 and 0.35 at ss_cold, 0.85 and 1.10
       at ff_hot with the dump diode; 0.13 and 0.03 LSB with half-area
       sources, which brought the tap pattern back to 0.23 ns
   * - dtc_core drawn, signoff run of signoff/dtc_core.toml
     - DRC, LVS, range rows, planted fault
     - 0 errors, match, tap 8 at code 16 from 299.9 to 435.3 ns and at
       code 239 from 171.8 to 216.7 ns, fault bit0_partner caught by LVS
   * - channel, tt, level 4, with the latched tap_mux
     - phase_error_ns on all four bridge edges at codes 0, 4 and 7; idd_ua
     - 1.01 ns (outp rising at code 7; 0.95 ns outn falling there, at most
       0.51 ns at codes 0 and 4); 116 uA; every channel row met, 27.7
       CPU-minutes
   * - tap_mux, tt, ss_cold and ff_hot
     - code_skew_ps, set_reset_skew_ps, falling_shift_ns
     - 0.7, 2.0 and 0.4 ps; 1.3, 5.3 and 1.4 ps; 0.002, 0.005 and
       0.001 ns (review findings RV1 and RE1)
   * - tap_mux, tt, ss_cold and ff_hot
     - set and reset pulse widths; mux_idd_ua
     - 0.46, 0.61 and 0.39 ns; 0.46, 0.40 and 0.57 uA

The three-sigma figures of the tap error come from make trim-sigma, 30
mismatch samples and the nominal run of the trim bench at tt. The table
below gives, for each edge, the mean and standard deviation over the samples
of each sample's worst tap, and the worst tap's mean plus three standard
deviations, against the specification's 2.5 ns and its 1 ns stretch.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 14 16 16

   * - Run
     - Edge
     - Worst tap, mean
     - Worst tap, sigma
     - Mean + 3 sigma
     - Tap 8 alone, mean + 3 sigma
   * - make trim-sigma, tt, schematic
     - rising
     - 0.54 ns
     - 0.23 ns
     - 1.22 ns
     - 1.20 ns
   * - make trim-sigma, tt, schematic
     - falling
     - 0.55 ns
     - 0.28 ns
     - 1.41 ns
     - 1.82 ns
   * - make trim-sigma, tt, extracted core, earlier detector
     - rising
     - 0.59 ns
     - 0.21 ns
     - 1.21 ns
     - 1.19 ns
   * - make trim-sigma, tt, extracted core, earlier detector
     - falling
     - 0.90 ns
     - 0.43 ns
     - 2.17 ns
     - 2.48 ns
   * - make trim-sigma, tt, extracted core, present detector, samples 1
       to 29
     - rising
     - 0.50 ns
     - 0.19 ns
     - 1.08 ns
     - 1.11 ns
   * - make trim-sigma, tt, extracted core, present detector, samples 1
       to 29
     - falling
     - 0.83 ns
     - 0.39 ns
     - 2.00 ns
     - 2.35 ns
   * - the same with sample 30 run by hand at a step limit of 0.2 ns
     - rising
     - 0.51 ns
     - 0.21 ns
     - 1.13 ns
     - 1.15 ns (tap 7)
   * - the same with sample 30 run by hand at a step limit of 0.2 ns
     - falling
     - 0.81 ns
     - 0.39 ns
     - 1.98 ns
     - 2.32 ns

The rising edges, which time the bridge, meet 2.5 ns at three sigma and miss
the 1 ns stretch. Tap 8 lags by 0.52 ns on average because the search keeps
the last code that reads slow, and the detector's decision lies late (see
the crossings record, section 2). On the schematic the 30 samples locked between
codes 106 and 110, with the worst tap of a sample between 0.22 and
1.03 ns, and the run took 181 CPU-minutes on a loaded machine (5.8 a
sample). On the extracted core they locked between codes 115 and 119, with
the worst tap between 0.22 and 0.93 ns, about 5 CPU-minutes a sample. The
falling edges of the extracted core lag further (tap 8 at 0.82 ns on
average), which times nothing since the carrier is set and reset by rising
edges.

The earlier rows were made with the detector that compared tap 8 with an
inverted copy of itself. With the present detector (failure notes,
section 16) make trim-sigma ran again on the extracted core. Sample 30
stopped with 'timestep too small' at node ibias at 1.79 us, as the crossing
of failure notes, section 19 did, so trim_sigma.py, which refuses a
missing sample, gave no figure for 30. Over samples 1 to 29 the codes lie
between 116 and 119 and the worst tap of a sample between 0.13 and
0.88 ns, and tap 8 lags by 0.45 ns on average. Sample 30, run by hand
outside signoff with the step limit at 0.2 ns, locked at code 119 with a
worst tap of 0.93 ns; the table gives the 30 samples with it as well.
Either way the rising edges meet 2.5 ns at three sigma (1.08 and 1.13 ns)
and miss the 1 ns stretch.

Case R2.2 is overtaken by RV1. The falling tap edges now time nothing, and
tap_error_ns counts rising edges only. The falling errors are still printed
for information, and the 30-sample record of both edges on the present cells
is listed in signoff/pending.

The new tap_mux was also run through its sequences outside signoff, on
study decks that are not committed (built like benches/tap_mux.spice, eight
multiplexers on shared tap drivers). Code changes: 64 changes at each of tt, ss_cold and ff_hot, the
phase pins ramping in 5 ns through 1 kohm with the ramp's middle from 3 ns
before to 3 ns after a rising edge of one of the four taps involved, and at
tt 96 more changes between codes 0 and 4 in 62.5 ps and then 5 ps steps
across tap 0's and tap 4's rising edges. The shortest carrier pulse was
0.42 ns at tt, 0.76 ns at ss_cold and 0.36 ns at ff_hot, against the kit
flip-flop's 0.11 ns. Near a tap edge a change either adds one whole set and
reset pair (0.4 to 0.6 ns apart) or none, and the step from one to the
other fell inside 5 ps. At ff_hot one change (code 0 to 7, 0.5 ns before
tap 7 rises) overlapped a set and a reset pulse by 111 ps; the set pulse
ended last and the carrier rose cleanly. A change that ends both pulses
within a few ps of each other can leave the latch metastable, and no
scheme that takes the code asynchronously can exclude that. It is expected to
do no harm here, which was read from the netlist and not simulated: while en is low every register of skip_gen has D equal to Q
(the LFSR held at its seed, gate_a and gate_b low, the synchronisers
settled), so a short clock cannot change its state. Power-up (vdd ramped
over 1 us with the taps running, codes 0, 3, 5 and 6 at tt): the carrier
stays low until the first set pulse, at vdd 0.64 to 0.86 V, and the
shortest pulse after that is 123 ns. The latch itself needs a set pulse
of about 0.12 ns at ss_cold; the pulse generators give 0.61 ns there.

The code_change bench changes the code just after the first tap 0 edge
that comes once en has been low for 6 periods, with en taken one period
ahead of fire_en, the shortest latency of cal_ctrl. That is 5.6 periods
after fire_en falls. Its figure depends on where the change lands. The pulse that a
change cuts short is shortest when the change comes just late enough for
the tap 0 edge to act first, and a little earlier the change adds no pulse
and the carrier misses one period. At tt, with the middle of the pin ramps
0.7, 0.8, 0.9 and 1 ns after the source edge of tap 0, code 0 to 4 cut the
carrier's high pulse to 0.658, 0.827, 0.956 and 1.072 ns, and at 0.6 ns
it added none (signoff sim, code_change, delays set with --at). The delays
of each corner were found by halving the span between a delay that adds
no pulse and one that adds a pulse, to 12.5 ps at tt, 18.75 ps at ss_cold
and 9.4 ps at ff_hot, and each corner's rows run at the late end of its
span. The table below gives the spans.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Code 0 to 4, delay in ns (pulse)
     - Code 4 to 7, delay in ns (pulse)
   * - tt
     - 0.625 (none) to 0.6375 (0.437 ns)
     - 0.9875 (none) to 1 (0.826 ns)
   * - ss_cold
     - 1.19375 (none) to 1.2125 (0.586 ns)
     - 1.59375 (none) to 1.6125 (0.868 ns)
   * - ff_hot
     - 0.365625 (none) to 0.375 (0.264 ns)
     - 0.765625 (none) to 0.775 (0.585 ns)

At ff_hot the pulse after code 0 to 4 fell from 0.522 to 0.401 and
0.264 ns as the delay came down from 0.4875 to 0.4125 and 0.375 ns, so
within the last 9.4 ps it may be shorter still, below the 0.36 ns of the
earlier study decks. The rows hold only at the delays that they run. Code 7
to 0 never cut a pulse short. At tt and ff_hot it resets the carrier about
1.6 ns after the change, so the carrier misses one period, and at ss_cold
it adds no pulse. No run gave a runt or a gate edge after a change.

Also outside signoff: the tap_mux bench at sf and fs (tt's voltage and temperature)
gives a set against reset skew of 3.4 and 2.0 ps and a code skew of 2.3 and
1.9 ps; with mismatch, four samples at tt give at most 20 ps for either
(each code's multiplexer being a separate sample of mismatch there, the
code skew is overstated) and 0.03 ns of falling shift.

5 Findings of the review at the completed specification
--------------------------------------------------------

The channel was reviewed again once every row of the specification was met
(SIGNOFF PASS on both configurations in the clean-clone CI run at f446b1c).
The review read the cells, the channel and trim decks, the layout script, the
model, cal_ctrl and the pending list, and ran the channel under other ref
duty cycles and edges, ref periods, bias currents and a core supply through a
package. A second reading checked the plan's drift, tracking, settled-read
and routing sections against the rest (TR1 to TR7). The table below gives
each finding with its severity, fix and covering run, and whether that run
has been made on the current circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and run
   * - RC1
     - The clean-clone CI run took 299 core-minutes, about 150 minutes on a
       2-core machine against CI's 120.
     - serious
     - A CPU share for each bench, 195 core-minutes in all with tracking,
       no single run above 20 CPU-minutes.
     - Each bench's CPU time against its share, in the record of CPU time,
       section 8: run. skip_gen_seed, the fire path and power benches and
       the model with its fault come within their shares; the channel, trim
       and code_change runs miss theirs, and CI still needs about 255
       core-minutes (pending rows channel_cpu_time, trim_cpu_time,
       code_change_cpu_time and ci_core_minutes).
   * - RC2
     - The trim is set once. On the extracted core at code 128 and tt, tap 8
       moves 0.26 ns per mV of vdd and 0.11 ns per kelvin, so a 7 mV sag or
       15 K of warming after calibration takes tap 7 beyond 2.5 ns.
     - major
     - A tracking mode that keeps the loop closed after cal_done, and the
       sensitivities in the datasheet.
     - Model cases with a supply step and a temperature ramp, a channel
       record on transistors: not built.
   * - RC3
     - The taps leave the drawn core 312 um apart, and no bench puts a wire
       load on them. Unequal routes would load taps 0 and 8 with about 26 fF
       and tap 4 with 3 fF, a pattern that the detector cannot see.
     - major
     - Equal routes of about 190 um, carried as an equal estimated load of
       about 28 fF on every tap in the channel and the benches that stand
       in for it.
     - tap_pattern, tap_error, step_mean and model_taps with the loads:
       not built.
   * - RC4
     - Records out of date: DR3's crossings were run, DR9 gave an older
       residue, the pending list gave 248 core-minutes, an observation on
       the faults check that is not what was seen, and a kit fact that the
       kit notes now hold.
     - minor
     - Each record brought to what was run.
     - DR3 and DR9 above, signoff/pending and the record of CPU time.
   * - RC5
     - The trim bench at ss, bcs, 1.08 V and 0 C with 9.5 uA stopped with
       'timestep too small' at node ibias at 0.287 us.
     - minor
     - One deck setting that carries every crossing.
     - The trim bench with 1 Tohm from every node to ground (option rshunt)
       at all 24 trim crossings (make trim-crossings): run, every row met,
       the stopped case locked at code 64. The same deck stopped at ss_cold
       mismatch sample 8 in the clean-clone CI run at cc2c18c, so it was
       taken out. At the 0.2 ns step limit that the bench holds since
       5475b71 (failure notes, section 31) the case locks at code 64, and
       fs_typ with 12 uA stops instead (make trim-crossings at 5475b71):
       the case is open (pending row crossings).
   * - RC6
     - The channel deck stopped with 'timestep too small' at an edge of
       tap 0 at tt with ref at 40 % duty and 10 ns edges, and with vdd fed
       through 0.5 ohm and 1 nH with 20 pF of local decoupling.
     - major
     - Find whether the circuit or the numerics cause it, mend it, and
       state the ref duty, edge time and core-supply requirement within
       which the channel is shown to work.
     - Datasheet, section 3: the sources with which the channel is shown,
       and ref through 500 ohm with vdd through 0.5 ohm as failing. Make
       targets for those cases: not built.
   * - RC7
     - At ff_hot near 10.41 uA, a settling read ended the search two codes
       low, and every restart repeated it.
     - serious
     - Larger steps read later; a failed end-check read moves the code.
     - cal_time_settling: run, 28.76 periods at most.
   * - TR1
     - Every read after a one-LSB step comes from a launch 125 ns after it,
       when the bias is 0.4 to 1.1 LSB from settled, so a bit 0 read that
       says fast wrongly is repeated by the re-read of c + 1.
     - serious
     - The end check and the re-read read launches 375 ns after their
       steps, and bit 7 is decided one period earlier after reset.
     - Logic bench case with the slowest bias settling, the trim bench
       ending the same way, cal_time on the channel: not built.
   * - TR2
     - With dec stuck low after cal_done, tracking would step the code up to
       254 with cal_done high.
     - major
     - In tracking, a late decision or a rail code drops cal_done and
       restarts the search.
     - Logic bench cases with dec stuck low and high after cal_done, track
       high: not built.
   * - TR3
     - At the plan's own caps the benches summed to 218.5 core-minutes, and
       a channel run of 51.5 periods at 0.54 minutes a period is
       28 minutes.
     - major
     - The CPU share of each bench (RC1), tracking checked around the model.
     - As RC1.
   * - TR4
     - With four equal decisions a step, a 12 mV sag of 30 periods moves the
       code by four or five LSB, and tap 8 is then about 3 ns late for
       25 periods after the supply returns.
     - minor
     - Sixteen equal decisions a step, one LSB in 18 periods.
     - Model case with a supply step: not built.
   * - TR5
     - Unequal tap routes, as RC3.
     - minor
     - Equal routes (RC3).
     - As RC3.
   * - TR6
     - Tracking limit-cycles between c and c + 1, a peak error of one LSB,
       so it does not shrink the peak error of the static search.
     - minor
     - Stated in the plan, and the 1 ns stretch row keeps its meaning.
     - None needed.
   * - TR7
     - 2 mV or 5 K after calibration already uses the 0.45 ns of margin
       left on tap 7.
     - minor
     - The drift example restated in the plan.
     - None needed.
