* alpen-beam channel testbench
* ============================================================================
* channel.spice  whole channel, calibration then three phase codes
* ============================================================================

.include ../cells/alpen_beam.spice

* schedule
* rst_n is held for 16 periods after the supplies ramp up. The 10 uA bias
* source charges about 40 pF of DAC gate from zero, which takes about 3 us,
* and a search started earlier reads a line that is still slowing down and
* restarts (48.8 periods to cal_done at ss_cold when released after 2).
* ref starts 4 periods before the release, so that the line, the tap
* multiplexer and skip_gen's reset synchroniser run before the search
* starts. Until then only the bias charges, in about 520 time points a
* period, which is the step limit's own count (108 of 2,188 CPU-seconds at
* tt). A faster charge does not shorten it: the last approach follows the
* reference device's gm into the 40 pF, with a time constant of about one
* period at tt. A boost of 40 uA for 0.4 us overshot to 0.54 V and was
* still 0.8 mV off after 8 periods, as far off as the 10 uA alone (0.7 mV),
* which is within 0.03 mV when ref starts.
* Firing starts about 3.5 periods after en rises (and not before cal_done)
* and runs on for about 3 periods after en falls, so each code changes only
* after en has been low for 6 periods. en rises before cal_done so that the
* fire gate is exercised. The phase error is judged at level 4, where the
* run fires at codes 0, 4 and 7. The level 0 run serves the fired fraction
* and the 1.2 V current and goes from code 0 straight to code 7. The fired
* fraction is judged at the typical corner only, so code 7 runs a whole
* LFSR cycle only there (1.2 V and 3.3 V) and fires for a few periods
* elsewhere. change_delay moves the change to code 7 later in its period,
* still before en rises, so that make channel-code-change can place it just
* after a tap 0 edge. The sign-off runs keep it at 0.
.param skip_level = 4
.param period     = 250n
.param ref_start  = {12*period}
.param release    = {16*period}
.param code0_on   = {38*period}
.param code0_off  = {44*period}
.param all_codes  = {skip_level > 0}
.param typical    = {abs(vdd-1.2) < 1m && abs(vddh-3.3) < 1m}
.param change_delay = 0
.param code4_set  = {50*period}
.param code4_on   = {50.5*period}
.param code7_set  = {all_codes ? 60*period : code4_set}
.param cycle_on   = {all_codes ? 60.5*period : code4_on}
.param stop_time  = {cycle_on + (typical ? 19 : 7)*period}
.param code4_off  = {all_codes ? 54*period : stop_time + period}
.param code7_on   = {all_codes ? cycle_on : stop_time + 2*period}
.param edge       = 5n

* The deck keeps the project's options (gear, reltol 1e-4) and ngspice's
* charge tolerance of 10 fC, which ngspice scales by reltol, so the kit
* flip-flops' latch charge of about 1 fC is held to 1e-18 C. A slice of
* 3.5 us at 1 fC had reached 3.09 us after about 900 s, where 10 fC ended it
* in 655 s, and the trapezoidal rule stopped with
* 'timestep too small' at every corner, as reltol 1e-3 did at ss_cold (the
* record of CPU time gives the attempts). Steps are held to 0.5 ns: at 1 ns
* the bridge edges at codes 4 and 7 moved by up to 0.3 ns and the phase
* error at tt read 0.65 ns where 0.5 ns gives 0.34 ns, in the same CPU time
* (failure notes, section 20), and a longer step at ff_hot failed in a way that no
* smaller retry recovered from. accuracy = 2 halves the step limit and both
* tolerances, to show how far the figures move.
.param accuracy   = 1
.csparam accuracy = {accuracy}

* supplies
* Both supplies ramp up from zero over 20 ns while rst_n is low, and the run
* starts from zero (uic), because the channel's operating point converges at
* some corners and not at others.
vdd  vdd  0 pwl(0 0 20n {vdd})
vddh vddh 0 pwl(0 0 20n {vddh})

* reference clock, 50 ohm and 2 ns edges
vref  ref_source 0 pulse(0 {vdd} {ref_start+period/4} 2n 2n {period/2-2n} {period})
rref  ref_source ref 50

* bias current with its source impedance
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* reset, enable and codes through 1 kohm, 5 ns edges
vrst   rst_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst   rst_source rst_n 1k
ven    en_source 0 pwl(0 0 {code0_on} 0 {code0_on+edge} {vdd} {code0_off} {vdd} {code0_off+edge} 0
+                      {code4_on} 0 {code4_on+edge} {vdd} {code4_off} {vdd} {code4_off+edge} 0
+                      {code7_on} 0 {code7_on+edge} {vdd})
ren    en_source en 1k
vph0   phase0_source 0 pwl(0 0 {code7_set+change_delay} 0 {code7_set+change_delay+edge} {vdd})
rph0   phase0_source phase0 1k
vph1   phase1_source 0 pwl(0 0 {code7_set+change_delay} 0 {code7_set+change_delay+edge} {vdd})
rph1   phase1_source phase1 1k
vph2   phase2_source 0 pwl(0 0 {code4_set} 0 {code4_set+edge} {vdd})
rph2   phase2_source phase2 1k
vsk0   skip0_source 0 {vdd*(skip_level-2*floor(skip_level/2))}
rsk0   skip0_source skip0 1k
vsk1   skip1_source 0 {vdd*(floor(skip_level/2)-2*floor(skip_level/4))}
rsk1   skip1_source skip1 1k
vsk2   skip2_source 0 {vdd*floor(skip_level/4)}
rsk2   skip2_source skip2 1k

* channel
xdut vdd vddh 0 ref ibias rst_n en phase0 phase1 phase2 skip0 skip1 skip2
+    cal_done outp outn alpen_beam

* transducer, Butterworth-Van Dyke at 4 MHz
c0 outp outn 10p
rm outp motional1 500
lm motional1 motional2 99.5u
cm motional2 outn 15.9p

.save v(vdd) v(vddh) v(ref) v(rst_n) v(en) v(phase0) v(phase1) v(phase2)
+     v(skip0) v(skip1) v(skip2) v(cal_done) v(outp) v(outn)
+     v(xdut.pa) v(xdut.na) v(xdut.pb) v(xdut.nb) i(vdd) v(xdut.tap0) v(xdut.carrier)
.tran 0.5n {stop_time} 0 {0.5n/accuracy} uic

.control
set num_threads=1
* d_cosim would hold trtol at 1
set xtrtol=7

if accuracy > 1
  option reltol=5e-5 chgtol=5e-15
end
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(vdd) v(vddh) v(ref) v(rst_n) v(en) v(phase0) v(phase1) v(phase2)
+ v(skip0) v(skip1) v(skip2) v(cal_done) v(outp) v(outn)
+ v(xdut.pa) v(xdut.na) v(xdut.pb) v(xdut.nb) i(vdd) v(xdut.tap0) v(xdut.carrier)
.endc

.end
