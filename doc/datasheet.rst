.. ===========================================================================
.. datasheet.rst  alpen-beam transmit channel datasheet
.. ===========================================================================

alpen-beam transmit channel
===========================

1 Design
--------

alpen-beam is one transmit channel of a 2D phased-array ultrasound
neuromodulation chip on IHP SG13G2. It drives a 4 MHz PZT-5A element through
a 3.3 V full bridge, at one of eight phases of the carrier, 31.25 ns apart.
The phases come from a current-starved delay line of a lead stage and eight
matched stages, whose bias is trimmed at start-up by an 8-bit current DAC so
that tap 8 lags tap 0 by exactly one carrier period. A bang-bang
successive-approximation search in cal_ctrl sets the trim from a StrongARM
phase detector that compares tap 8 with the next edge of tap 0. Pseudo-random
pulse skipping by a 4-bit LFSR sets the element's pressure and the channel's
power, and a break-before-make gate driver keeps each bridge leg from
conducting from supply to ground.

.. code-block:: text

   ref --+--> dtc_core --+--> taps 0..8 --> phase_detector --dec, late--> cal_ctrl <-- rst_n, en
         |   (trim_dac,  ^                                                 |   |
         |    delay_line)|                                        trim[7:0]   fire_en, cal_done
         |               +-------------------------------------------------+   |
         |           tap_mux <-- phase[2:0]                 skip[2:0] --> skip_gen <-- rst_n
         |               |                                                 ^   |
         |               +------------------- carrier ---------------------+   | drive_a, drive_b
         +--> cal_ctrl (ref_clk)                                               v
                                                        gate_driver --> hbridge --> outp, outn
                                                        (1.2 V to 3.3 V)  (3.3 V)   transducer

Each block is a hand-written SPICE subcircuit in cells/, and cal_ctrl is
synthesisable SystemVerilog in rtl/. The delay line with its trim DAC
(dtc_core) is drawn and extracted. model/alpen_beam_model.sv is a timed
real-number model of the whole channel for array simulations (section 10).

2 Pins
------

The channel subcircuit alpen_beam has the pins in the table below. Logic
inputs swing from 0 to vdd.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 1.2 V
     - core supply
   * - vddh
     - supply
     - 3.3 V
     - level-shifter outputs, gate drivers and bridge
   * - vss
     - ground
     -
     - common ground and substrate
   * - ref
     - input
     - vdd
     - 4 MHz carrier-rate clock, 50 % duty
   * - ibias
     - input
     -
     - 10 uA bias current into the pin, within 5 %
   * - rst_n
     - input
     - vdd
     - asynchronous reset, low active; calibration starts at its release
   * - en
     - input
     - vdd
     - fire enable, asynchronous
   * - phase0..2
     - input
     - vdd
     - phase code k, changed only after en has been low for 6 ref periods
   * - skip0..2
     - input
     - vdd
     - skip level, changed only after en has been low for 6 ref periods
   * - cal_done
     - output
     - vdd
     - high once the trim search has ended on a checked code
   * - outp, outn
     - output
     - vddh
     - bridge outputs to the transducer

3 Operating conditions
----------------------

The channel is specified over the conditions in the table below. Every
figure of section 5 is given at the three corners that combine them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - tt
     - ss_cold
     - ff_hot
   * - MOS process, resistors and capacitors
     - tt, typical
     - ss, worst case
     - ff, best case
   * - vdd
     - 1.2 V
     - 1.08 V
     - 1.32 V
   * - vddh
     - 3.3 V
     - 3.0 V
     - 3.6 V
   * - Temperature
     - 27 C
     - 0 C
     - 70 C

The transducer is a Butterworth-Van Dyke model resonant at 4 MHz: 10 pF
clamped capacitance in parallel with 500 ohm, 99.5 uH and 15.9 pF in series.
rst_n must be held for about 4 us after the supplies and ibias are applied,
while the bias source charges the DAC's gates.

The channel is shown on transistors with ref fed through 50 ohm with 2 ns
edges and 50 % duty, and vdd from a stiff source. With ref through 500 ohm
and vdd through 0.5 ohm without decoupling, the transistor run of the whole
channel fails. At ss_cold it stops in ngspice with 'timestep too small' at
an edge of tap 0 before calibration, and at ff_hot it calibrates and then
stops in the same way while firing.

4 Calibration sequence
----------------------

Calibration starts when rst_n is released and takes the steps in the table
below, counted in ref periods. cal_ctrl takes the detector's decision on the
falling edge of ref, and the next rising edge launches the edge that the next
decision samples. The code is held from cal_done until the next reset.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Periods after release
     - Step
   * - 0 to 3
     - reset synchronised; trim at code 128, which bit 7 is decided on
   * - 3 to 21
     - bits 6 down to 0, a bit kept while the line reads slow; the trial of
       bit 6 takes four periods, those of bits 5 and 4 three, the others two
   * - 21 to 25
     - end check: code c - 1 must read slow and c + 2 fast
   * - 25 to 27
     - c + 1 read again and kept if it reads slow, so the code is the last
       slow code, or one code from it where a read falls within the share
       of its step that is still settling
   * - 27
     - cal_done rises, two periods later for each move of the end check;
       the fire path follows en from here

A launch still carries part of the code step before it, because the DAC's
gate node and the line's bias settle over several launches. The extracted
core keeps 2.95 to 3.77 % of an 80 LSB step on the first launch after
it, 0.32 to 0.84 % on the second and 0.08 to 0.10 % on the third (signoff
sim of the model bench at f1d004e, section 10). A read misses by that share of its
step, so the larger trial steps are read on later launches. The small steps
of bits 3 to 0 and of the end check are read on the first launch, and a
search can still end a code or two from the last slow code. An end-check
read that fails therefore moves c one code towards it (down when c - 1
reads fast, up when c + 2 reads slow) and is read again, at most three
times. A restart from code 128 would repeat the same reads on the same
settling line. Two moves keep cal_done within 31 periods of the release,
and a third takes it to 33. A rail code or a fourth failed read restarts
the search with cal_done low.

The calibration bench runs cal_ctrl's netlist on the extracted core with
its phase detector and tap multiplexer, from the release of rst_n to
cal_done (signoff sim, calibration, at f1d004e). At ff_hot the crossing
lies just above code 168 near 10.41 uA from the bench's source. There the bit 3 trial at
168 reads fast and 169, read after the step up from 166, reads slow, so the
end check moves c from 167 to 168, and cal_done rises after 28.76 periods
on code 168. At 10.405 and 10.415 uA it rises after 26.76 periods, on
code 168 too.

A second sampler takes tap 3 at each tap 0 edge, and a line that lags by
more than about 1.33 periods counts as slow whatever tap 8 reads, so no bias
current and no corner can end calibration on a line two periods long. Where
the trim cannot reach one period, cal_done stays low and the search repeats.

The channel model calibrated itself at ibias from 8 to 12 uA in steps of
0.25 uA at each corner (make model-bias), with the results in the table
below. No case ended on a false lock. At ff_hot below 8.75 uA the trim
cannot reach one period even at code 255, and cal_done stays low. Every
calibration that ended took 26.46 periods, and ended within one code of
the last slow code (6 of the 48 one code away, at 9.5 uA at every corner
and at 8.75, 9 and 11.75 uA at ff_hot), with the settling that the model
bench fits to the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 8 uA
     - 9 uA
     - 9.5 uA
     - 10.5 uA
     - 11 uA
     - 12 uA
   * - tt
     - 204
     - 156
     - 135
     - 101
     - 86
     - 60
   * - ss_cold
     - 146
     - 105
     - 88
     - 57
     - 44
     - 22
   * - ff_hot
     - no lock
     - 230
     - 206
     - 164
     - 146
     - 115

5 Electrical characteristics
----------------------------

The table below gives each figure with the specification's limit, its
source (transistor schematic, extracted core or model) and the run that made
it. "CI 6d969f2" is the sign-off run of the clean-clone CI run at commit
6d969f2, "CI" alone the sign-off run of the present commit's CI, which
prints the same rows. The channel benches simulate the extracted dtc_core
with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 26 12 20 14 28

   * - Parameter
     - Limit
     - tt / ss_cold / ff_hot
     - Source
     - Run
   * - Phase error after calibration, codes 0, 4 and 7, both bridge edges
     - 2.5 ns
     - 0.344 / 0.458 / 0.179 ns
     - extracted core
     - CI 6d969f2, channel, level 4
   * - Calibration time from rst_n release
     - 32 periods
     - 26.75 periods (tt); 26.76 / 26.76 / 26.76 periods at 10 uA, 28.76
       periods at ff_hot with 10.41 uA
     - extracted core
     - signoff sim at f1d004e, channel (level 4) and calibration (ss_cold
       at a 0.2 ns step limit by hand, failure notes, section 29)
   * - Calibrated mean delay step
     - 30.94 to 31.56 ns
     - 31.27 / 31.28 / 31.26 ns
     - extracted core
     - CI 6d969f2, trim
   * - Worst tap error after trim, 8 mismatch samples
     - 2.5 ns (stretch 1 ns)
     - 0.881 / 1.031 / 0.787 ns
     - extracted core
     - CI 6d969f2, trim
   * - Worst tap error after trim, three sigma of 30 samples
     - 2.5 ns (stretch 1 ns)
     - 1.13 ns rising, 1.98 ns falling (tt)
     - extracted core
     - make trim-sigma (design review, section 4)
   * - Worst tap error at the reset code, 8 samples
     - reported
     - 8.41 / 36.9 / 44.2 ns
     - extracted core
     - CI 6d969f2, trim
   * - Tap pattern with no mismatch
     - 0.15 ns (own)
     - 0.092 / 0.118 / 0.143 ns
     - extracted core
     - CI 6d969f2, trim
   * - Gate-drive dead time, worst leg and edge
     - 1 ns
     - 2.41 / 3.34 / 1.78 ns; 1.53 ns at ff and 0 C
     - schematic
     - CI 6d969f2, driver
   * - Differential output swing over vddh
     - 1.9
     - 2.010 / 2.005 / 2.012
     - schematic
     - CI 6d969f2, driver
   * - Time that both devices of a leg conduct
     - 0 ns
     - 0 / 0 / 0 ns
     - extracted core
     - CI 6d969f2, channel
   * - Fired fraction against (8 - level)/8, one LFSR cycle
     - 1/16
     - 0 (level 0), 0.033 (level 4), tt
     - extracted core
     - CI 6d969f2, channel
   * - Fired fraction against (8 - level)/8, 240 periods, worst level
     - 1/16
     - 0.058 / 0.058 / 0.058 (level 7)
     - model
     - signoff sim, model (make model-parameters)
   * - Model against the extracted line, worst tap
     - 1 ns
     - 0.572 / 0.133 / 0.643 ns
     - model and extracted core
     - signoff sim, model (make model-parameters)
   * - 1.2 V current, skip level 0
     - 300 uA
     - 148.4 uA (tt)
     - extracted core
     - CI 6d969f2, channel
   * - Bridge switch on-resistance at ss, 70 C, 3.0 V
     - 8 ohm (own)
     - 6.63 ohm
     - schematic
     - CI 6d969f2, bridge

The model's figures come from its bench at each corner (section 10), which
CI runs too. A three-sigma figure counts the rising edges of taps 1 to 8, which alone time
the bridge; the falling edges are given for information.

6 Trim range
------------

The table below gives the delay from tap 0 to tap 8 of the extracted
dtc_core at the ends of the trim range and at codes 16 and 239, which must
straddle one carrier period (250 ns), with the code that the trim found at
10 uA. The delays come from make trim-range, the codes from the trim runs of
CI 6d969f2 (locked corners) and make trim-crossings (crossings, crossings
record, section 2.1). Within ibias 5 % the codes run from 36 to 231.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner or crossing
     - Code 0
     - Code 16
     - Code 239
     - Code 255
     - Lock code
     - Margin
   * - tt
     - 380.8 ns
     - 354.2 ns
     - 184.1 ns
     - 178.6 ns
     - 118
     -
   * - ss_cold
     - 320.0 ns
     - 299.7 ns
     - 170.7 ns
     - 166.6 ns
     - 72
     -
   * - ff_hot
     - 468.3 ns
     - 434.4 ns
     - 216.3 ns
     - 208.9 ns
     - 185
     -
   * - ff_wcs_hot (ff, wcs, 1.32 V, 70 C)
     - 495.4 ns
     - 459.4 ns
     - 229.1 ns
     - 221.4 ns
     - 207
     - 20.9 ns at code 239
   * - ss_bcs_cold (ss, bcs, 1.08 V, 0 C)
     - 297.8 ns
     - 278.9 ns
     - 158.6 ns
     - 154.8 ns
     - 49
     - 28.9 ns at code 16
   * - sf_typ
     - 381.9 ns
     - 355.1 ns
     - 183.6 ns
     - 177.9 ns
     - 118
     -
   * - fs_typ
     - 380.4 ns
     - 353.9 ns
     - 185.1 ns
     - 179.6 ns
     - 118
     -

The rising error of each tap after trim, with no mismatch, is plotted in
doc/tap_error.png (make tap-plot, signoff sim of the trim bench at each
corner, extracted core).

.. image:: tap_error.png

7 Area
------

The drawn dtc_core measures 919 by 111 um (101,690 um2, signoff run of
signoff/dtc_core.toml), with zero DRC errors and an LVS match. Every part
of each device lies within 20 um of a tie of its substrate or well, the
kit's latch-up rules LU.a and LU.b, read part by part by make check-latchup
(the kit's deck passes a device when any part of it is that close). Its plot is
doc/dtc_core_layout.png (make layout-plot). cal_ctrl, placed and routed by
the stock OpenROAD flow, has a core of 10,001 um2 at 45 % utilisation
(signoff sim of the flow bench at f1d004e, cal_ctrl layout record). The other blocks are not drawn. The table
below estimates them from their device areas with a factor of two for
wiring and guard rings.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Block
     - Area
     - Basis
   * - dtc_core
     - 101,690 um2
     - drawn
   * - cal_ctrl
     - 10,001 um2
     - placed and routed
   * - hbridge
     - about 6,000 um2
     - estimate: 2,760 um of thick-oxide gate width at 0.4 and 0.45 um
   * - gate_driver
     - about 2,000 um2
     - estimate: five MIM capacitors and the last driver stages
   * - skip_gen, tap_mux, phase_detector
     - about 3,000 um2
     - estimate: about 50 kit cells and the detector's latches
   * - channel
     - about 123,000 um2
     - sum

The array's half-wavelength pitch at 4 MHz is about 190 um, or 36,100 um2
an element. The channel as drawn is about 3.4 times that area, and the
drawn core alone 2.8 times, so it does not fit under its element. Most of
the core is the DAC's unit array of 18 um long devices, sized for 1.3 %
threshold matching each. A channel that fits its pitch needs a smaller trim
DAC (shorter units with a calibrated range instead of matched ones), or the
DACs and lines of several elements placed at the array's edge.

8 Supply current and power
--------------------------

The 1.2 V current at tt and skip level 0 is 148.4 uA (CI 6d969f2, channel,
extracted core), against the specification's 300 uA.

The vddh charge per carrier period falls with the skip level as the table
below shows, at tt on transistors (skip_gen, gate_driver, hbridge and the
transducer; signoff sim, power, schematic) and in the channel model (make
model-power with the tt parameters). Each figure is the mean over one whole
LFSR cycle once the transducer's ring-down has reached its steady pattern.
The model lies within 2 % of the transistors at every level.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Level
     - Fired periods of 15
     - Transistors
     - Model
     - Power at 3.3 V
   * - 0
     - 15
     - 1.417 nC
     - 1.388 nC
     - 18.7 mW
   * - 1
     - 13
     - 1.128 nC
     - 1.108 nC
     - 14.9 mW
   * - 2
     - 11
     - 0.861 nC
     - 0.848 nC
     - 11.4 mW
   * - 3
     - 9
     - 0.636 nC
     - 0.627 nC
     - 8.4 mW
   * - 4
     - 7
     - 0.401 nC
     - 0.396 nC
     - 5.3 mW
   * - 5
     - 5
     - 0.262 nC
     - 0.261 nC
     - 3.5 mW
   * - 6
     - 3
     - 0.133 nC
     - 0.132 nC
     - 1.8 mW
   * - 7
     - 1
     - 0.030 nC
     - 0.030 nC
     - 0.4 mW

The power column is the transistor charge times 3.3 V and the 4 MHz rate.
The curve bows below a straight line, because the transducer keeps about
half its motional amplitude from one period to the next. A fired period
after one skipped period draws 34 to 48 % less than a steady one, and the one
fired period of level 7, after 14 skipped ones, draws 0.434 nC. The
straight-line residue is therefore 8.32 % of the level-0 charge on
transistors (8.19 % in the model), and the stretch row's 5 % is missed, as
review finding DR10 expected. The curve is plotted in doc/power.png (make
power-typ).

.. image:: power.png

At ss_cold and ff_hot, from the corner's own vddh, the model gives 1.257 and
1.518 nC for a steady fired period (signoff sim, model).

9 Supply requirement
--------------------

The bridge draws its vddh charge in edges of about a nanosecond, and the
channel carries only the capacitance of its own gate driver and bridge on
vddh. Through a package of 2 nH and 0.3 ohm alone, vddh rings to 4.26 V from
3.6 V at ff and 0 C. The array must therefore supply vddh as the table below
requires, per channel. An array of N channels on one supply needs N times
the capacitance, and at most one Nth of the inductance, resistance and ESR.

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

With these values the supply bench keeps the pad between 3.153 and 3.405 V at
tt and between 3.138 and 3.417 V at ff with 0 C, with no time at which both
devices of a leg conduct and a swing ratio of 2.063 and 2.072 (signoff sim,
supply, schematic). Over the supply's 0.1 V and an ESR from 0 to 1 ohm the
pad stays between 3.045 and 3.576 V (make supply-sweep). The bench and its
sweep are recorded in Bridge supply, sections 2 and 3.

10 Model for array simulations
------------------------------

model/alpen_beam_model.sv is a timed real-number model of the channel with
its pins (ref is called ref_clk, and ibias is a real input in uA). It runs
the RTL of cal_ctrl, so calibration, the end check and the fire gating are
the circuit's own. The other blocks follow their equations.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Model
   * - trim_dac
     - trim current ibias (227 + code) / 95; after a code step most of the
       step settles with one time constant and a share with a slower one,
       fitted to the extracted core
   * - delay_line
     - each edge of each stage delayed by its own fixed part plus its ramp
       charge over the trim current, at the bias when the edge enters it
   * - phase_detector
     - tap 8 and tap 3 taken at each tap 0 edge moved by the detector's
       flip point, decided after its decision time
   * - tap_mux, skip_gen
     - carrier latch set by tap k and reset by tap k + 4 after their
       delays; LFSR, synchronisers and gate registers as in the circuit;
       the fire decision of each level and LFSR state from a table
   * - gate_driver
     - each device of each leg turned off and on after its delay from the
       carrier edge, for each leg and edge
   * - hbridge, transducer
     - each switch as its on-resistance, body diodes at the rails, and the
       Butterworth-Van Dyke transducer integrated by backward Euler, so
       that its ring-down carries into the next period

The parameters of each corner are in model/corners/CORNER.params, written by
the model bench from its own transistor runs at that corner: the extracted
dtc_core at codes 80 and 160 (each tap's fixed part and ramp charge), the
phase detector's flip point, the fire path from the tap multiplexer to the
transducer (delays, dead times, on-resistances and the driver's charge),
and skip_gen's decode gates in all 15 LFSR states at all eight levels. The
bias settling comes from a step of the extracted core from code 160 to 80
at a falling ref edge: the two time constants and the slower one's share
are fitted to the share of the step left in the four launches after it,
with the first launch weighted most. The table below gives those shares.
The bridge nodes' capacitance (1.5 pF) is an estimate and is not simulated
by the bench.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Share of the step left
     - tt
     - ss_cold
     - ff_hot
   * - first launch, extracted / model
     - 2.95 / 2.97 %
     - 3.63 / 3.69 %
     - 3.77 / 3.80 %
   * - second launch, extracted / model
     - 0.52 / 0.47 %
     - 0.32 / 0.32 %
     - 0.84 / 0.63 %
   * - third launch, extracted / model
     - 0.10 / 0.12 %
     - 0.08 / 0.08 %
     - 0.09 / 0.14 %
   * - time constants, slower share
     - 59 and 190 ns, 7.5 %
     - 71 and 240 ns, 2 %
     - 63 and 170 ns, 16 %

The figures come from signoff sim of the model bench at each corner, at
f1d004e. On transistors the search itself misses by more near code 168 at
ff_hot than this fit gives. With the fitted settling the model's search
never needs the end check's move there (logic bench, crossing swept
through code 168), where the calibration bench of section 4 needs one.
`make model-parameters` runs the bench at the three corners and copies the
files.

An array simulation instantiates alpen_beam_model once per element, with
PARAMETER_FILE naming the corner's file and STEP_NS the step of the bridge
integration (0.25 ns by default; 1 ns serves for logic). outp and outn are
real voltages, and vddh_charge_nc counts the charge drawn from vddh. A run of
2,000 periods of one channel takes about 20 s in Icarus at 0.25 ns.
