# alpen-beam

alpen-beam is one transmit channel of a 2D phased-array ultrasound
neuromodulation chip on IHP SG13G2. A current-starved delay line, trimmed at
start-up by an 8-bit current DAC and a bang-bang successive-approximation
search, gives eight phases of the 4 MHz carrier, 31.25 ns apart. Pseudo-random
pulse skipping sets pressure and power, and a 3.3 V full bridge drives a
Butterworth-Van Dyke model of the transducer.

## 1 Block diagram

```
            ibias    trim[7:0]             cal_done
              |         ^                     ^
              v         |                     |
  ref --+--> dtc_core --+--> taps 0..8 --> phase_detector --dec--> cal_ctrl <-- rst_n, en
        |   (trim_dac,    |                                          |
        |    delay_line)  |                                       fire_en
        |                 v                                          v
        |              tap_mux <-- phase[2:0]          skip[2:0] --> skip_gen <-- rst_n
        |                 |                                          ^  |
        |                 +-------------- carrier -------------------+  | drive_a, drive_b
        +--> cal_ctrl (ref_clk)                                         v
                                                                   gate_driver --> hbridge --> outp, outn
                                                                   (1.2 V to 3.3 V)   (3.3 V)
```

| Block          | File                      | Function                                              |
|----------------|---------------------------|-------------------------------------------------------|
| trim_dac       | cells/trim_dac.spice      | base current plus code times one LSB, cascoded        |
| delay_line     | cells/delay_line.spice    | lead stage and eight starved stages, taps 0 to 8      |
| dtc_core       | cells/dtc_core.spice      | delay line with its trim DAC                          |
| phase_detector | cells/phase_detector.spice| StrongARM samplers of taps 8 and 3 against tap 0, SR latches |
| tap_mux        | cells/tap_mux.spice       | carrier latch set by tap k rising, reset by k + 4     |
| cal_ctrl       | rtl/cal_ctrl.sv           | trim search, end check and fire gate                  |
| skip_gen       | cells/skip_gen.spice      | LFSR, skip decode and gate registers in kit cells     |
| gate_driver    | cells/gate_driver.spice   | level shifters, dead time and power-up hold           |
| hbridge        | cells/hbridge.spice       | full bridge of thick-oxide MOS                        |
| alpen_beam     | cells/alpen_beam.spice    | the channel, for benches                              |

In the channel benches cal_ctrl runs as its synthesised netlist of kit cells in
Icarus, through ngspice's d_cosim, behind kit buffer cells at every pin.

## 2 Results

The table below gives the figures of the present circuit, each with the run
that made it and whether it comes from the schematic or the extracted core.
The channel configuration simulates the extracted dtc_core (its parallel
units merged), and the drawn core is also signed off in its own
configuration (signoff/dtc_core.toml). The figures of the sign-off run of
CI are in its report, build/signoff. The channel and trim rows below give
`signoff sim` runs of the present benches and the clean-clone CI run at
69b7099, all on the extracted core.

| Row | Specification | Figure | Corners | Run |
|---|---|---|---|---|
| channel_tt, channel, phase error after calibration | at most 2.5 ns | 0.320 ns at f1d004e; 0.337 ns (level 0), 0.458 ns, 0.179 ns with the search before it | tt, tt, ss_cold, ff_hot, level 4 unless named | signoff sim, channel, extracted core, step limit 0.5 ns, ref through 50 ohm with 2 ns edges and 50 % duty, vdd from a stiff source |
| cal_time, fired_fraction, idd_core | at most 32 periods, 0.0625, 300 uA | 26.75 periods at f1d004e (25.75 at every corner before it); 0.033 (level 4), 0 (level 0); 148.4 uA (level 0) | tt, ss_cold, ff_hot | signoff sim, channel, extracted core, step limit 0.5 ns |
| cal_time_settling (own), cal_done after reset release | at most 32 periods | 26.76, 28.76, 26.76 periods, each on code 168 | ff_hot at 10.405, 10.41 and 10.415 uA | signoff sim, calibration, extracted core, at f1d004e |
| no_overlap, skip_still, trim_first | 0 | 0 ns, 0, 0 | tt, ss_cold, ff_hot | signoff sim, channel, extracted core, step limit 0.5 ns |
| channel, phase error with step limit and tolerances halved (review finding RV7) | moves by less than 0.1 ns | 0.252 ns against 0.344 ns | tt, level 4 | make channel-accuracy, extracted core |
| channel, cal_time, step_mean, tap_error (CI) | as above | 0.458 ns worst (ss_cold); 25.75 periods; 31.28 ns; 1.031 ns worst of 24 samples (ss_cold) | tt, ss_cold, ff_hot | clean-clone CI run at 6d969f2, extracted core |
| fired_model, fired fraction over 240 periods, worst of eight levels | at most 0.0625 | 0.058 (level 7) | tt, ss_cold, ff_hot | signoff sim, model (make model-parameters) |
| model_taps, model against the extracted line, worst tap | at most 1 ns | 0.572, 0.133, 0.643 ns | tt, ss_cold, ff_hot | signoff sim, model (make model-parameters), extracted core |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | the three corners' model parameters; Icarus | signoff sim, logic |
| step_mean | 30.94 to 31.56 ns | 31.27, 31.28, 31.26 ns | tt, ss_cold, ff_hot, nominal | signoff sim, trim, extracted core, 0.2 ns step limit, at 5475b71 |
| tap_error | at most 2.5 ns | 0.17, 0.23, 0.13 ns nominal; 1.014 ns worst of 24 samples (ss_cold sample 5) | tt, ss_cold, ff_hot | signoff sim, trim --samples 8, extracted core, 0.2 ns step limit, at 5475b71 |
| trim code | 16 to 239 (own, crossings) | 118, 72, 185 | tt, ss_cold, ff_hot | signoff sim, trim, extracted core, nominal, at 5475b71 |
| tap_pattern (own) | at most 0.15 ns | 0.091, 0.122, 0.142 ns | tt, ss_cold, ff_hot | signoff sim, trim, extracted core, nominal, 0.2 ns step limit, at 5475b71 |
| tap error, three sigma | at most 2.5 ns (stretch 1 ns) | 1.22 ns rising, 1.41 ns falling | tt, 30 samples | make trim-sigma, schematic |
| tap error, three sigma | at most 2.5 ns (stretch 1 ns) | 1.21 ns rising, 2.17 ns falling | tt, 30 samples | make trim-sigma, extracted core, earlier detector |
| tap error, three sigma | at most 2.5 ns (stretch 1 ns) | 1.08 ns rising, 2.00 ns falling (1.13 and 1.98 ns with sample 30) | tt, samples 1 to 29 (sample 30 stopped, then run by hand at a 0.2 ns step limit) | make trim-sigma, extracted core, present detector |
| false_lock_low_bias, false_lock_high_bias (own) | 0 | 0 at each corner (ff_hot at 8 uA ends with no lock and cal_done low; ss_cold at 12 uA locks at code 21) | tt, ss_cold, ff_hot at 8 and 12 uA | signoff sim, trim, extracted core, at 5475b71 |
| detector_offset (own) | within 50 ps either way | 12.5, 25.3, 3.1 ps | tt, ss_cold, ff_hot | signoff sim, phase_detector, schematic |
| carrier_falling_shift (own) | at most 0.1 ns | 0.001 to 0.005 ns | tt, ss_cold, ff_hot | signoff sim, tap_mux, schematic |
| carrier_set_reset_skew (own) | at most 50 ps | 1.3 to 5.3 ps | tt, ss_cold, ff_hot | signoff sim, tap_mux, schematic |
| start_edges, start_overlap, start_settle (own) | 0, 0 ns, at most 25 ns | 0, 0 ns, 4.14 to 7.22 ns | tt, ss_cold, ff_hot | signoff sim, fire_path_start, schematic |
| stopped_reset_edges, stopped_reset_overlap, stopped_reset_settle (own) | 0, 0 ns, at most 25 ns | 0, 0 ns, 4.43 to 8.23 ns | tt, ss_cold, ff_hot | signoff sim, fire_path_stop, schematic |
| code_change_pulse, code_change_runts, code_change_edges (own, one set a corner) | at least 0.11 ns, 0, 0 | 0.264 to 0.586 ns, 0, 0 | tt, ss_cold, ff_hot | signoff sim, code_change, schematic |
| range_slow, range_fast (dtc_core) | tap 8 at code 16 at least, at code 239 at most 250 ns | 299.9 to 435.3 ns, 171.8 to 216.7 ns | tt, ss_cold, ff_hot | signoff run, dtc_core, extracted |
| trim range, tap 8 at codes 0 and 255 (datasheet) | reported | 297.8 to 495.4 ns, 154.8 to 221.4 ns | tt, ss_cold, ff_hot and the four trim-range crossings | make trim-range, extracted core |
| dead_time | at least 1.0 ns | 1.53 ns least | crossings of the driver | make crossings, schematic |
| output_swing | at least 1.9 | 2.001 to 2.014 | crossings of the driver | make crossings, schematic |
| bridge_ron (own) | at most 8 ohm | 6.63 ohm | ss, 3.0 V, 70 C | make crossings, schematic |
| logic_setup, logic_hold, logic_route | at least 0 ns, at least 0 ns, 0 | 72.162 ns, 0.120 ns, 0 | slow (setup), fast (hold), 5 % derate | signoff sim, flow, routed cal_ctrl at f1d004e |
| charge_linearity (stretch), vddh charge per period against skip level | residue at most 5 % | 8.32 %, an expected miss (review finding DR10); 1.417 nC a steady period | tt | signoff sim, power, schematic |
| supply_vddh_min, supply_vddh_max, supply_overlap, supply_swing (own, and _fast) | pad within 3.0 to 3.6 V, 0 ns, at least 1.9 | 3.153 to 3.405 V, 0 ns, 2.063; 3.138 to 3.417 V, 0 ns, 2.072 | tt; ff_hot at 0 C from 3.3 V | signoff sim, supply, schematic, 200 pF and 1 ohm per channel |

rst_n must be held for about 4 us after the supplies and ibias are applied,
while the bias source charges the DAC's gates.

The drawn dtc_core measures 919 by 111 um (dtc_core.area_um2 = 101,690,
signoff run of signoff/dtc_core.toml), with zero DRC errors and an LVS
match. Every part of each of its devices lies within 20 um of a tie, the
kit's latch-up rules LU.a and LU.b, which `make check-latchup` reads part by
part (layout/latchup.py, run by make check). Its plot is
doc/dtc_core_layout.png, made by `make layout-plot`.
What is not met or not built yet is listed, with its reason, in
signoff/pending, and the crossings are recorded in the crossings record
(Crossings, in doc/). The datasheet (alpen-beam transmit channel, in doc/)
gives every figure with its run, the trim range, the area and the model.

The power curve at typical is in the power curve record (Power curve) and
doc/power.png, plotted by doc/plot_power.py from the log of signoff sim of
the power bench at tt (make power-typ runs both). The bridge supply needs
shared decoupling on vddh and a regulated 3.3 V array supply, which Bridge
supply, section 1, gives per channel.

The waveforms of a channel run at typical are in doc/channel_tt.png, made by
make channel-typ at 09611f3 in a fresh clone with an empty HOME (extracted
dtc_core, phase error 0.344 ns, idd 148.2 uA). That run's plot step failed
at first because the run folder is named tt_skip_level_4.0; the Makefile now
names it so, and the plot was drawn from that run's waveforms. make
channel-typ then ran end to end in a fresh clone with an empty HOME at
37e4db5 (2,279 CPU-seconds, phase error 0.344 ns, idd 148.2 uA) and wrote
the same plot.

The rising error of each tap after trim, with no mismatch, is plotted in
doc/tap_error.png by make tap-plot, from one trim run at 10 uA at each of
tt, ss_cold and ff_hot on the extracted core (signoff sim, trim). Those runs
locked at codes 118, 72 and 185, with worst rising taps of 0.185, 0.242 and
0.134 ns. The bench held the step to 0.25 ns then; it holds 0.2 ns since
5475b71, and the plot has not been made again.

## 3 Use

`make` builds the logic (synthesis to kit cells with Yosys and read_slang, and
the Icarus images) and the drawn core (Magic, then its extraction with the
parallel units merged). Two commands do all that a new user needs, each
installing the Python packages that it imports:

    make check             # pytest, NumPy and KLayout's module, then the tests, logic benches and latch-up check (CI's command)
    make channel-typ       # matplotlib; the model at tt, then the channel (about 30 min) and doc/channel_tt.png

The other targets make the records outside CI:

    make crossings         # shortest benches at the crossings
    make trim-crossings    # trim bench at the trim-range crossings
    make trim-sigma        # 30 mismatch samples of the trim bench at tt
    make trim-range        # tap 8 delay at codes 0, 16, 239 and 255
    make tap-plot          # trim bench at three corners, then doc/tap_error.png
    make channel-accuracy  # channel at tt, step and tolerances halved
    make channel-code-change  # channel at tt, phase code changed just after a tap 0 edge
    make flow              # cal_ctrl through the OpenROAD flow to GDS
    make power-typ         # power bench at tt, then doc/power.png
    make power-settle      # power bench with a longer lead-in, and a halved step
    make supply-sweep      # supply bench over decoupling and supply, ff at 0 C
    make skip-gen-cycle    # skip_gen started at 0000, fired periods over one LFSR cycle

The benches are judged by `signoff`, a sign-off command that this project
needs and does not contain. Only a last line of SIGNOFF PASS is signed off.
`make signoff` runs `signoff run` on each configuration in signoff/, and what
is not met yet is listed, with its reason, in signoff/pending.

The tools are ngspice 45 with the kit's OSDI models, Icarus Verilog, Yosys
with read_slang, OpenROAD-flow-scripts ($FLOW_HOME), Magic, KLayout and
Python 3 with NumPy, pytest and KLayout's Python module (the latch-up check
and the layout plot; matplotlib for the channel and tap error plots).
$PDK_ROOT must hold ihp-sg13g2.
