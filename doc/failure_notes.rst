.. ===========================================================================
.. failure_notes.rst  design failures met, with cause and fix
.. ===========================================================================

Failure notes
=============

Each note gives a failure met while the channel was built, its cause and its
fix, with the run that showed it.

1 Dead-time delay started from the wrong latch node
---------------------------------------------------

The driver bench at tt measured a falling-edge dead time 0.06 ns shorter than
the rising one. The delay of the falling edge was started from the shifter's
inner latch node, which switches before the output node that the rising edge
uses. Both delays now start from the same output node.

2 Gate kick at ff and 0 C
-------------------------

The driver bench at ff_hot with 0 C showed 0.10 ns of overlap on one leg. The
last stage of the pMOS gate chain was too weak, so the bridge pMOS gate was
kicked by the drain swing through its gate-drain capacitance. The last stages
were made asymmetric and the pull-up widened to 80 um.

3 Duplicate time stamps in the driver waveforms
-----------------------------------------------

The driver post script found time running backwards. wrdata printed seven
digits, so points closer than about 1 ps shared one time stamp. The benches
now write ten digits.

4 Channel run too long for CI
-----------------------------

The first channel run at tt did not finish in the 15 minutes that the bench
then allowed. Slices of 8 periods showed the cause. Any XSPICE instance (the
d_cosim of cal_ctrl and its bridges) makes ngspice hold the truncation error
tolerance at 1 in place of 7, which triples the time points. The kit cells of
skip_gen hold about 420 of the channel's 1,000 PSP instances, and every
instance is evaluated at every iteration. The schedule was shortened from 78
to 67 periods, the channel deck sets its own tolerances (note 5), and the
bench is allowed 30 minutes. The record of CPU time gives the figures.

5 Flip-flops of skip_gen flipped between clock edges
----------------------------------------------------

Channel runs showed a B-leg pulse during calibration, before cal_done, and
stopped later with 'Timestep too small', the node named being a static pin fed
through its 1 kohm (rst_n, skip0, phase0). A run saving every node showed
fire_meta, fire_c and gate_b of skip_gen rising together within one time step
of 0.38 ns at 2.65 us, with no carrier edge near. The kit flip-flops keep
about 1 fC on their latch nodes, while the default charge tolerance of the
truncation error is 10 fC, so the time step was never held back there and the
solver could land on the other state of a latch. Raising vntol to 100 uV or
gmin to 1e-10 S only moved the failure. The channel deck sets chgtol to
1e-16 C, with which the same slices run to their end with no gate edge before
cal_done and the whole channel meets its rows at tt. The other benches keep
the project's options (reltol 1e-4), and their flip-flops gave the expected
counts (skip_gen_seed, fire_path).

6 Trim bench stopped at ff_hot
------------------------------

One mismatch sample of the trim bench at ff_hot stopped with 'Timestep too
small' at 921 ns, where a falling edge reaches tap 0, and another at 3.54 us.
No node ran away. The step into the edge had grown to 0.55 ns on the slow
ramps, and no smaller retry converged. The same long steps put the tap errors
up to 0.5 ns off those at a 0.05 ns limit. The bench limits the step (to
0.2 ns since section 31; 0.25 ns kept the tap errors within 0.04 ns of the
finer runs), and it stops with an error when the transient ends before a
decision is read.

7 Channel stopped at ff_hot
---------------------------

The channel at ff_hot stopped with 'Timestep too small' at 10.2 us, the node
named being skip1, while tt and ss_cold ran to their end. Runs of the same
deck with the step held to 1 ns and to 0.5 ns both ran to the end and met
every row (phase error 0.50 ns and 0.86 ns). The channel deck now holds the
step to 1 ns. The gap between the two phase errors shows that the figure is
good to about 0.4 ns in this deck.

8 LFSR bench stopped at ff_hot
------------------------------

The sign-off run of CI stopped the skip_gen_seed bench at ff_hot with
'Timestep too small' at 1.27 us. Its deck now sets chgtol to 1e-16 C, as the
channel's does (note 5), and the rerun at ff_hot leaves 0000 in 1 period.

9 End check passed on the period sampler alone
-----------------------------------------------

With the period sampler added, the logic bench's case of a detector stuck at
fast ended with cal_done high. Every code read fast until the search reached
the codes where tap 3 is high at the edge of tap 0 (a line of about 1.33
periods), which read slow on late alone, so the search and the end check
settled on that boundary. The end check now requires code c - 1 to read slow
on dec itself, with late low, and the stuck detector restarts the search for
ever, as before (logic bench, RTL and netlist, 0 failures).

10 Period-four pattern of the tap errors
----------------------------------------

With no mismatch the rising tap errors after trim formed a period-four
pattern, up to 0.51 ns at tt, although every stage is the same circuit. The
lead stage and the end dummy shared the line's bias lines. At lock the lead
switches together with stage 8 and, through the other edge, with stage 4,
the dummy with stages 1 and 5, and the lead's first half switches on the
sharp edge of ref. These extra transitions kicked pbias and nbias while
those stages ramped. Two end effects added to it: the dummy half had no
buffer and no half after it, so stage 8 ran 0.27 ns slow, and the tap 0
buffer drives the detector's two clock inputs and ran 0.2 ns late.

The runs that found it were copies of the line bench at tt and code 128.
Giving the lead and the dummy their own bias lines cut the worst tap from
0.24 to 0.12 ns, where neither change alone did. A stiffer main line
(1 nF) changed nothing. The fix is bias lines of their own for the lead and
the dummy, with 1.4 pF of MIM decoupling each, a whole dummy stage, and a
tap buffer output of 4 by 2 um. The line bench at the lock codes gives
0.083, 0.124 and 0.129 ns at tt, ss_cold and ff_hot.

11 Channel with three times the time points
-------------------------------------------

A slice of 12 periods of the channel took 618 s in place of 193 s after the
deck's options were written as expressions of the accuracy parameter
(`.option reltol={1e-3/accuracy}`). ngspice applied the project's literal
reltol of 1e-4 over the expression, and the run made 22,569 time points in
place of 7,642. Slices with the old tap_mux or the old dtc_core in the same
deck took 506 s and 531 s, which cleared the new blocks. The deck now writes
its options as literals and sets the tighter ones of accuracy = 2 in its
control block.

12 Channel operating point
--------------------------

With the new dtc_core and tap_mux, the channel at tt stopped at its
operating point once reltol was 1e-3 (gmin and source stepping failed).
Starting at the project's reltol of 1e-4 and loosening it after 1 ns cured
that run, but once the cparasitic wire loads left dtc_core's schematic the
operating point at tt failed at 1e-4 too, and more gmin and source steps
(itl1 500, 20 steps each) did not help. The operating point of this channel
converges at some corners and not at others. The deck now ramps both
supplies from zero over 20 ns with rst_n low and starts from zero (uic), as
the run with cal_ctrl as kit cells already did. The gates follow the supply
ramp, so the channel's early edges count from 20 ns after both supplies
have settled, before the first edge of ref can reach the bridge.

13 Channel on the extracted core
--------------------------------

With the drawn dtc_core in the channel configuration (Magic's extraction,
parallel units merged), three of the four channel runs stopped with
'Timestep too small': ss_cold at 340 ns, ff_hot at 723 ns and tt at level 0
at 4.84 us, at reltol 1e-3. The ss_cold deck failed at the same instant
with itl4 = 100 and with gmin = 1e-11, and when it kept reltol at 1e-4 to
600 ns it stopped at 1.17 us with trouble at node ref. The channel deck
therefore keeps the project's reltol of 1e-4, with which every run on the
extracted core ends (note 17).

14 Range lost to narrow units
-----------------------------

The first layout drew the base (227 units) and the reference (95 units) as
a few wide fingers, as the plan allowed. At an L of 18 um a 0.3 um unit
carries about 40 % less current for its width than a wide finger, so the
delay ratio between codes 16 and 239 fell from 1.91 to 1.57 at tt (range
bench on the extraction). Base and reference are now drawn from the same
0.3 by 18 um unit as the bits, and the ratio is 1.92.

15 Calibration restarted after the supply ramp
----------------------------------------------

The sign-off run of CI with the supply ramp of note 12 gave cal_done 46.8
periods after the release of rst_n at ss_cold, against the 32 of the
specification, and no fired period at code 0. rst_n was released 2 periods
after the supplies rose. The 10 uA bias source charges about 40 pF of DAC
gate from zero, which takes about 3 us, so the first decisions read a line
that was still slowing down, the end check failed and the search started
again. The end check did its job. The deck now holds rst_n for 16 periods
after power-up, and the datasheet must ask for rst_n to be held that long
after the supplies and ibias are applied.

16 Phase detector read a slow line as fast
------------------------------------------

The trim bench at the crossing ff_wcs_hot read code 198, whose tap 8 lagged
tap 0 by 250.048 ns, as fast, and the search ended one code slow on code 197
with tap 8 at 250.68 ns (lock_ok 0, signoff sim, trim, crossings, no
mismatch). The phase detector bench was written to find the cause. It
drives taps 0, 3 and 8 through the line's tap buffer from ramps of the
line's slope, loads them with the multiplexer and the detector, and finds
by bisection the lag of tap 8 at half vdd where dec flips, once with the SR
latch starting slow and once starting fast. The table below gives the flip
point farther from zero, the gap between the two starting states and the
slowest resolution 10 ps beyond the flip points, each from one run of that
bench (signoff sim, phase_detector, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Offset before
     - Gap before
     - Resolution before
     - Offset after
     - Gap after
     - Resolution after
   * - tt
     - 75.4 ps
     - 11.3 ps
     - 0.32 ns
     - 12.5 ps
     - 0 ps
     - 0.26 ns
   * - ss_cold
     - 207.1 ps
     - 12.9 ps
     - none in 7.6 ns
     - 25.3 ps
     - 0 ps
     - 0.54 ns
   * - ff_hot, ff_wcs_hot
     - 11.4 ps
     - 11.4 ps
     - 0.22 ns
     - 3.1 ps
     - 0 ps
     - 0.15 ns
   * - fs_typ
     - 72.0 ps
     - 11.0 ps
     - 0.33 ns
     - 7.9 ps
     - 0 ps
     - 0.23 ns

The bench holds only MOS devices, so ff_wcs_hot gives the figures of
ff_hot. The sampler compared tap 8 with its complement from an inverter.
That pair switches once, so the latch read tap 8 at the instant it
evaluated, and a StrongARM latch clocked by a tap edge evaluates late in
that edge, once its tail is well on and until it regenerates. The slower
the devices against vdd, the later the flip point, hence 207 ps at ss_cold.
When the complement fell during the evaluation, its side stopped
discharging half way and the latch stalled, so over a band of about 11 ps
the SR latch kept its last decision, and at ss_cold a lag 10 ps beyond the
flip point left the latch undecided at the end of the run.

The input pair now compares tap 8 with tap 0 itself, and the inverter is
gone. Both gates then carry rising tap edges whose difference has the sign
of the lag for as long as both edges move, so the instant of evaluation
matters little, and the side of tap 0 conducts through the whole
evaluation, so the latch cannot stall. With the new pair, the NAND latch on
the latch nodes still moved the flip point by up to 13 ps towards its last
decision, because its gates loaded the two sides according to its state.
The latch nodes now drive a NOR latch of kit cells through an inverter
each. Every StrongARM device is half its former width, so that tap 0 carries
4 um of nMOS and 2 um of pMOS gate in place of 4 and 4 um, and tap 8 carries
1 um of nMOS in place of 2.5 um of nMOS and 1 um of pMOS. The detector draws
no static current beyond 30 nA.

The trim bench's tap 8 delay is taken against tap 0 of the same launch,
while the detector compares tap 8 with tap 0 one period later. After a code
step the bias is still settling, and that later edge of tap 0 moved by
-261 to +270 ps in a copy of the trim bench that also measures it
(ff_wcs_hot, 10 and 12 uA, after the change). At 10 uA the read of code 198
came one step after code 199, and the detector saw tap 8 only 7 ps late,
not 43 ps. With a like move before the change, the first run's 48 ps left
the old detector about 12 ps, near its flip point of 11 ps with the SR
latch starting fast. At ff the detector alone therefore does not explain
the crossing, but its own bench shows it well beyond the budget of 50 ps at
tt, ss_cold and fs_typ.

The same trim run after the change reads code 198 at 250.043 ns as slow,
and ends there (lock_ok 1), as the table below shows (signoff sim, trim,
crossings, ff_wcs_hot, no mismatch). The read that decided it had 4 ps of
margin over the new flip point, so the bias settling after a code step
remains the larger error of the search.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - trim_code
     - 197
     - 198
   * - lock_ok
     - 0
     - 1
   * - tap_error_ns
     - 0.68
     - 0.116
   * - tap_pattern_ns
     - 0.144
     - 0.124
   * - step_mean_ns
     - 31.335
     - 31.258

17 Channel time-out on the extracted core
-----------------------------------------

With the extracted core in the channel configuration, no channel run had
ended after the bench's 90 minutes (signoff sim, channel, three corners
together with four other runs on the 8 cores). In the clean-clone CI run at
debcaa8, allowed 180 minutes, the four runs took 6,910 to 8,264 s of
analysis time for 71.5 to 83.5 periods, about 1,900 time points a period,
and the whole of CI 2 h 51 min. The extracted core was not the cause:
slices of 14 periods at tt, seven at once, ran as far in the same time with
the schematic core, with Magic's coupling capacitors left out and with
those under 0.1 fF dropped (1.62 to 1.72 us after about 7 minutes). 89 % of
the time is the evaluation of the channel's 980 PSP instances, 456 of them
in skip_gen's kit cells. Two causes could be removed. The charge tolerance
of 1 fC, which ngspice scales by reltol, held the kit flip-flops to
1e-19 C where 1e-18 C keeps them (655 s for the slice with ngspice's 10 fC,
against about 1,000 s extrapolated for 1 fC, whose slice had reached
3.09 us of 3.5 us after about 900 s when it was stopped). And rst_n is held 16 periods for the bias, while
the line ran from ref through all of them. The deck now keeps the default
charge tolerance, starts ref 4 periods before the release and takes the
level 0 run from code 0 straight to code 7. The trapezoidal rule (815 s for
the slice, 458 s with the default charge tolerance) stopped with 'timestep
too small' in all four full runs (3.6 to 13.3 us) and is not used. The record of CPU time gives the
runs and their figures.

18 Start state of the LFSR bench
--------------------------------

The bench that starts skip_gen in the LFSR's lock-up state set its initial
levels to a literal 1.2 V at every corner (vdd is 1.08 V at ss_cold and
1.32 V at ff_hot), and set gate_a in its slave latch only. gate_a is clocked
by the inverted carrier, which is high at the start, so its slave follows
its master, whose state was left to the operating point. The bench now
takes the levels from the corner's vdd and sets gate_a's master as well.
The figures did not move: the LFSR leaves 0000 after 1 period and levels 0
and 4 fire 15 and 7 of 15 periods at tt, ss_cold and ff_hot (signoff sim,
skip_gen_seed, schematic). The bench in CI now reads the exit alone, and
the whole-cycle counts come from make skip-gen-cycle, which gave the same
15 and 7 at the three corners.

19 Trim bench stopped at ss_bcs_cold with 9.5 uA
------------------------------------------------

At the crossing ss_bcs_cold with ibias 9.5 uA, on the extracted core, the
trim bench stopped at 0.287 us, during the second launch at code 128, with
'timestep too small' at node ibias (signoff sim, make trim-crossings). The
same deck, run by hand outside signoff, stopped at the same time again;
with the step limit at 0.2 ns or at 0.3 ns in place of 0.25 ns it ran to
its end and locked at code 64 (lock_ok 1, tap_error 0.699 and 0.728 ns).
With maxord 2 it stopped at the same time. A run of the same circuit and
step limit to 0.3 us without the bench's stop points ran through, with
ibias within 0.02 mV of 432.55 mV and tap 0 rising at 0.287 us, so the
node itself does not move. Sample 30 of make trim-sigma at tt, on the
same deck and core, stopped in the same way at 1.79 us; at a step limit of
0.2 ns, run by hand, it locked at code 119. Two of the 66 trim runs made
with the present detector on the extracted core stopped so; none of the
trim runs of CI has. With ngspice's debug output the failing step reads 'non-convergence, node
ibias is nan': the whole solution turns NaN at a tap 0 rising edge, and
ibias is only the first unknown that the convergence test checks. While tap 0
and the sampled tap are low, the tail node of each of the detector's
samplers is held by leakage alone, least at ss and 0 C. With 1 Tohm from
every node to ground (option rshunt), which draws under 1.5 pA anywhere,
the case ran through and locked at code 64, and so did every other trim
crossing. In the clean-clone CI run at cc2c18c the same deck stopped at
ss_cold mismatch sample 8 at 2.04 us, again at node ibias, where the deck
without the shunt had locked in every CI run. The shunt moves where the
steps fall, and that, not the tail node alone, decides which runs stop. The
bench keeps its earlier settings, raising the iteration limit (itl4 40) did
not help either, and the cases stay listed in signoff/pending.

20 Channel phase error set by the step limit
--------------------------------------------

make channel-accuracy, the channel at tt and level 4 with the step limit
and both tolerances halved (0.5 ns, reltol 5e-5, chgtol 5 fC), gave a phase
error of 0.349 ns, where the deck gave 0.646 ns (extracted core, the same
figure as in the clean-clone CI run of 69b7099). The review's limit for the
move is 0.1 ns. signoff sim of the channel with only the step limit at
0.5 ns gave 0.344 ns, and a run by hand of that netlist with the step limit
back at 1 ns gave 0.646 ns again, so the step limit alone set the move; the
tolerances moved it by 0.005 ns.
The bridge edges at codes 4 and 7 moved by up to 0.30 ns (outp rising at
code 7 from 0.646 to 0.344 ns, outn falling at code 7 from 0.570 to
0.288 ns) and those at code 0 by less than 0.01 ns. With 1 ns steps the
slow ramps of the starved stages are followed in steps too long for their
edges, as the trim bench found at the same limit (the kit notes give up to
0.5 ns there).

The deck now holds the step to 0.5 ns. The four runs of the channel rows
took 1,725 to 2,033 s, against 2,030 s for the 1 ns run of the same netlist
beside them, and meet every row (0.344, 0.337, 0.458 and 0.179 ns at tt
level 4, tt level 0, ss_cold and ff_hot; signoff sim, channel).
make channel-accuracy on the new deck (0.25 ns, reltol 5e-5, chgtol 5 fC)
gave 0.252 ns at tt, a move of 0.092 ns, within the review's 0.1 ns, in
3,141 s. The three step limits give 0.646, 0.344 and 0.252 ns, so the
figure still falls as the step shrinks, and the deck's figures overstate
the phase error by about 0.1 ns rather than understate it.

21 Model gate drive moved by an unknown drive
---------------------------------------------

The first run of the channel model counted one time at which both devices
of leg A conducted, 160 ns into the run, before rst_n had reached the gate
registers. gate_a was still unknown, so drive_a went from 0 to unknown at
the first carrier edge, which the model took as a rising edge: it turned the
pMOS on while the nMOS followed only later. The model now moves the gate
drive's devices only on a drive that is known to be 0 or 1, and counts the
driver's charge only between known levels. Overlaps fell to 0 at every
corner (signoff sim, model).

22 Model bench waiting on the time alone
----------------------------------------

make model-bias did not finish at ff_hot. At 8 uA the trim cannot reach one
period, cal_done never rises, and the bench's wait for cal_done or a time
limit never woke, because a change of $realtime alone wakes no wait
statement. The model benches now count their limit in ref periods, and the
case ends with cal_done low, as the circuit does.

23 Two-code fit of the line beyond its codes
--------------------------------------------

The model takes each tap's fixed delay and ramp charge from the extracted
line at two codes. With codes 64 and 192 the line bench refused code 64,
whose tap edges still moved by 5.6 ps from one launch to the next against
its 5 ps bound. With codes 80 and 160 the model agrees with the extracted
line within 0.572, 0.133 and 0.643 ns at tt, ss_cold and ff_hot (signoff
sim, model). The largest differences are at ff_hot, whose lock code 184
lies beyond 160, and at tap 0 against ref, since a fixed part and a ramp
charge over the DAC's nominal current fit the line's delay only near the
two codes. A third code would cost about 75 CPU-seconds a corner, and was
not added while the row holds.

24 Fire path benches stopped at a reset in one step
---------------------------------------------------

With skip_gen started released, the fire path bench reached rst_n falling
after four fired periods, and every flip-flop cleared at once on a 5 ns
ramp. At ss_cold and ff_hot the run stopped with 'timestep too small' (at
1.083 us, nodes xcarrier.net1 and xfire.net1). The ramp of rst_n is now
written as 20 pieces of the same 5 ns, whose corners hold the step through
the clear, in fire_path and fire_path_stop. The same benches with reltol
1e-3 stopped at a 2 ns carrier edge at tt, so they keep the project's
reltol.


25 Channel stopped at a looser charge tolerance
-----------------------------------------------

With the charge tolerance at 20 fC in place of ngspice's 10 fC, the channel
at tt and level 0 stopped with 'timestep too small' at 3.593 us, about 30 ns
after a ref edge near the release of rst_n, and a slice stopped at the same
instant. Twice the tolerance lets a time step pass over the kit flip-flops'
latch charge of about 1 fC, as section 5 found for the truncation
tolerance. The deck keeps 10 fC, and the record of CPU time, section 8.1,
gives the settings that were tried.

26 Phase detector misread under looser time steps
-------------------------------------------------

The trim bench with a truncation tolerance of 70 and a step limit of
0.35 ns misread the first launch, and at 0.3 ns misread a tap 8 edge
0.46 ns early as slow at ss_cold, after which the run stopped at 4.54 us.
The trapezoidal rule made the detector's latch end one code off at tt. The
samplers decide lags of tens of picoseconds, and they read them right only
while the truncation error shortens the steps at every sharp edge, so the
bench keeps gear, the default tolerance and the 0.25 ns limit.

27 Bench parameter used only in an expression
---------------------------------------------

signoff sim refused `--at change_delay=...` on the channel deck while the
parameter appeared only inside the .param expression of another parameter.
The phase sources' PWL now uses change_delay itself.

28 Calibration restarted for ever on a settling line
----------------------------------------------------

At ff_hot with 10.41 uA from the calibration bench's source, cal_ctrl's
search on the extracted core read the bit 3 trial at 168 fast on the first
launch after the step down from 176, although 168 is slow once settled, and
ended on 167. The end check read 166 slow and 169, after the step up from
166, slow as well, and restarted from code 128, which took the same path
again, so cal_done never rose within the 44 periods of the run (signoff
sim, calibration, at 2db6b77). A launch keeps a share of the step before
it, because the DAC's gate node and the line's bias settle over several
launches: 2.95 to 3.77 % of an 80 LSB step on the first launch on the
extracted core (signoff sim, model, at f1d004e), where the search was
planned for a tenth of an LSB. The trial of bit 6 is now read on the third
launch after its step and those of bits 5 and 4 on the second, bit 7 is
decided a period earlier on the code held since reset, and a failed
end-check read moves the code one step towards it and reads again instead
of restarting. The same case now ends on code 168 after 28.76 periods
(signoff sim, calibration, at f1d004e).

29 Calibration bench stopped at ss_cold
---------------------------------------

The calibration bench at ss_cold with 10 uA stopped with 'timestep too
small' at 3.79 us, during the search, and ngspice recorded no node (signoff
sim, calibration, at f1d004e). A copy of the deck with the step limit at
0.2 ns in place of 0.25 ns, run by hand, ended on code 72 after 26.76
periods. The cause was not found. The bench's row runs at ff_hot alone,
where every run ended, so the deck keeps 0.25 ns.

30 Reference cascode beyond 20 um of a substrate tie
----------------------------------------------------

The far part of the reference column's cascode lay more than 20 um from
any substrate tie (latch-up rule LU.b), at (-149.0, -22.6) um
(layout/latchup.py on the layout of 65e3065): the two substrate taps of the
steering rows ended at the reference column's left edge. The kit's deck, which signoff runs, passes a device when any part of
it lies within 20 um of a tie, so signoff did not show it. Both taps now run
across the reference column, and make check-latchup (layout/latchup.py, in
make check) reads each part of every device against LU.a and LU.b.

31 Runs at ss_cold stopped after a change of wiring capacitance
---------------------------------------------------------------

With the substrate taps of section 30 the extracted core's wiring
capacitances moved by under 0.2 % (ibias to pbias 0.715 to 0.700 fF, the
largest), and three runs at ss_cold that had run through in every earlier CI
run stopped with 'timestep too small' at node ibias, each at a rising edge
of tap 0 (clean-clone CI run at 6fd6a62): trim sample 4 at 0.538 us, trim
with 12 uA at 1.79 us, and the model bench's coarse run at code 80 at
1.043 us after both of its settings. With ngspice's debug output the
operating point already reports NaN at node ibias before gmin stepping, and
at the stop no node lies outside the supplies, so the cause is not found.
The same trim decks at a 0.2 ns step limit ran to their ends, as did the
earlier stops of sections 19 and 29. The trim bench now holds the step to
0.2 ns, and the model bench's coarse run falls back to 0.2 ns after
0.25 ns. Every run of the trim rows and the model at ss_cold then ended,
and so did the clean-clone CI run at 7b974e0. The stops are moved, not
cured: make trim-crossings at 5475b71 stopped at fs_typ with 12 uA (2.04 us),
which had run through at 0.25 ns (pending row crossings).
