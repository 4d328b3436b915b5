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
* Firing runs on for about four periods after en falls, so each code changes
* only after en has been low for 6 periods. en rises before cal_done so that
* the fire gate is exercised. The fired fraction is judged at the typical
* corner only, so code 7 runs a whole LFSR cycle only there (1.2 V and 3.3 V)
* and fires for a few periods elsewhere.
.param skip_level = 4
.param period     = 250n
.param release    = {16*period}
.param code0_on   = {38*period}
.param code0_off  = {48*period}
.param code4_set  = {54*period}
.param code4_on   = {54.5*period}
.param code4_off  = {58*period}
.param code7_set  = {64*period}
.param code7_on   = {64.5*period}
.param typical    = {abs(vdd-1.2) < 1m && abs(vddh-3.3) < 1m}
.param stop_time  = {code7_on + (typical ? 19 : 7)*period}
.param edge       = 5n

* The kit flip-flops keep about 1 fC on their latch nodes, far below the
* default charge tolerance of 10 fC, and without a tighter chgtol a time step
* can flip them. 1 fC holds them and costs 30 % less time than 0.1 fC. The
* project's reltol of 1e-4 stays: at 1e-3 the channel stopped with 'timestep
* too small' at ss_cold. Steps are held to 1 ns, because a longer step at
* ff_hot failed in a way that no smaller retry recovered from. accuracy = 2
* halves the step limit and both tolerances, to show how far the figures
* move.
.param accuracy   = 1
.csparam accuracy = {accuracy}
.option chgtol=1e-15

* supplies
* Both supplies ramp up from zero over 20 ns while rst_n is low, and the run
* starts from zero (uic), because the channel's operating point converges at
* some corners and not at others.
vdd  vdd  0 pwl(0 0 20n {vdd})
vddh vddh 0 pwl(0 0 20n {vddh})

* reference clock, 50 ohm and 2 ns edges
vref  ref_source 0 pulse(0 {vdd} {period/4} 2n 2n {period/2-2n} {period})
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
vph0   phase0_source 0 pwl(0 0 {code7_set} 0 {code7_set+edge} {vdd})
rph0   phase0_source phase0 1k
vph1   phase1_source 0 pwl(0 0 {code7_set} 0 {code7_set+edge} {vdd})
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
+     v(xdut.pa) v(xdut.na) v(xdut.pb) v(xdut.nb) i(vdd)
.tran 0.5n {stop_time} 0 {1n/accuracy} uic

.control
set num_threads=1
* d_cosim would hold trtol at 1
set xtrtol=7

if accuracy > 1
  option reltol=5e-5 chgtol=5e-16
end
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(vdd) v(vddh) v(ref) v(rst_n) v(en) v(phase0) v(phase1) v(phase2)
+ v(skip0) v(skip1) v(skip2) v(cal_done) v(outp) v(outn)
+ v(xdut.pa) v(xdut.na) v(xdut.pb) v(xdut.nb) i(vdd)
.endc

.end
