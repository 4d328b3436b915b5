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
| phase_detector | cells/phase_detector.spice| StrongARM latch, tap 8 against tap 0, then SR latch   |
| tap_mux        | cells/tap_mux.spice       | carrier latch set by tap k rising, reset by k + 4     |
| cal_ctrl       | rtl/cal_ctrl.sv           | trim search, end check and fire gate                  |
| skip_gen       | cells/skip_gen.spice      | LFSR, skip decode and gate registers in kit cells     |
| gate_driver    | cells/gate_driver.spice   | level shifters, dead time and power-up hold           |
| hbridge        | cells/hbridge.spice       | full bridge of thick-oxide MOS                        |
| alpen_beam     | cells/alpen_beam.spice    | the channel, for benches                              |

In the channel benches cal_ctrl runs as its synthesised netlist of kit cells in
Icarus, through ngspice's d_cosim, behind kit buffer cells at every pin.

## 2 Results

The table below gives the figures of the channel on the schematic with wire
loads. Each figure names the run that made it. None comes from an extraction
or from the model, which are not built yet.

| Row | Specification | Figure | Corners | Run |
|---|---|---|---|---|
| channel_tt, phase error after calibration | at most 2.5 ns | 1.04 ns | tt, level 4 | signoff run, channel |
| channel, phase error after calibration | at most 2.5 ns | 0.50 to 1.04 ns | tt, ss_cold, ff_hot | signoff run, channel |
| cal_time | at most 32 periods | 23.75 periods | tt, ss_cold, ff_hot | signoff run, channel |
| fired_fraction, error against (8 - level)/8 | at most 0.0625 | 0.033 (level 4), 0 (level 0) | tt | signoff run, channel |
| idd_core | at most 300 uA | 115.8 uA | tt, level 0 | signoff run, channel |
| no_overlap, skip_still, trim_first | 0 | 0 ns, 0, 0 | tt, ss_cold, ff_hot | signoff run, channel |
| step_mean | 30.94 to 31.56 ns | 31.28 to 31.31 ns | tt, ss_cold, ff_hot | signoff run, trim |
| tap_error, 8 samples a corner | at most 2.5 ns | 1.46 ns | tt, ss_cold, ff_hot | signoff run, trim |
| dead_time | at least 1.0 ns | 1.78 to 3.34 ns | tt, ss_cold, ff_hot | signoff run, driver |
| dead_time_fast (own) | at least 1.3 ns | 1.53 ns | ff at 0 C | signoff run, driver |
| output_swing | at least 1.9 | 2.005 to 2.012 | tt, ss_cold, ff_hot | signoff run, driver |
| bridge_ron (own) | at most 8 ohm | 6.63 ohm | ss at 70 C | signoff run, bridge |
| powerup_edges (own) | 0 | 0 | tt, ss_cold, ff_hot | signoff run, driver_powerup |
| reset_edges (own) | 0 | 0 | tt, ss_cold, ff_hot | signoff run, fire_path |
| lfsr_exit (own) | at most 2 periods | 1 period | ff_hot | signoff sim, skip_gen_seed |
| logic_reset | 0 | 0 | | signoff run, logic |

All figures are from the schematic, in the sign-off run of CI that preceded
this README's last change, except lfsr_exit, which was rerun alone at ff_hot
after its deck was given the channel's charge tolerance. The rows not yet
built are listed in signoff/pending.

The waveforms of the channel run at typical are in doc/channel_tt.png.

## 3 Use

`make` builds the logic (synthesis to kit cells with Yosys and read_slang, and
the Icarus images). `make check` runs the tests of the project's measurement
scripts and the logic benches, and is the command that CI calls.

    make check          # tests
    make channel-typ    # channel at typical, then doc/channel_tt.png

The benches are judged by `signoff`, a sign-off command that this project
needs and does not contain. Only a last line of SIGNOFF PASS is signed off.
`make signoff` runs `signoff run` on each configuration in signoff/, and what
is not met yet is listed, with its reason, in signoff/pending.

The tools are ngspice 45 with the kit's OSDI models, Icarus Verilog, Yosys
with read_slang and Python 3 with NumPy and pytest (matplotlib for the plot).
$PDK_ROOT must hold ihp-sg13g2.
