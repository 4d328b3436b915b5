alpen-beam model parameters: phase detector decisions at set tap lags
* ============================================================================
* model_detector.spice  phase detector copies, one tap lag each
* ============================================================================

* Deck template of model_blocks.py, which fills the marked fields. Each copy
* has its own tap buffers, tap_mux load and detector, so that one run takes
* one step of every bisection at once.

.include @HEADER@
.include @NETLIST@
.include @DELAY_LINE@
@KIT_CELLS@

* A stage output crosses mid swing at about 41 mV/ns at lock, so its ramp
* takes 29 ns from rail to rail (phase_detector bench).
.param ramp  = 29n
.param start = 9n

vsupply   vdd       0         {vdd}

* ----------------------------------------------------------------------------
* One copy
* ----------------------------------------------------------------------------
* Each ramp crosses half vdd at start plus its shift, from a fifth of vdd.
* A tap 100 ns away stays at a fifth of vdd, so its buffer holds it low, as
* the tap that a sampler does not take is at lock. Phase code 0 puts tap 0
* on the set tree of tap_mux, its heaviest load.
.subckt model_detector_copy dec late vdd params: shift3=100n shift8=100n
vramp0    ramp0     0         pwl(0 {0.2*vdd} {start-0.3*ramp} {0.2*vdd} {start+0.5*ramp} {vdd})
vramp3    ramp3     0         pwl(0 {0.2*vdd} {start+shift3-0.3*ramp} {0.2*vdd}
+                                 {start+shift3+0.5*ramp} {vdd})
vramp8    ramp8     0         pwl(0 {0.2*vdd} {start+shift8-0.3*ramp} {0.2*vdd}
+                                 {start+shift8+0.5*ramp} {vdd})
xbuffer0  ramp0     tap0      vdd 0 delay_tap_buffer
xbuffer3  ramp3     tap3      vdd 0 delay_tap_buffer
xbuffer8  ramp8     tap8      vdd 0 delay_tap_buffer

rphase0   0         phase0    1k
rphase1   0         phase1    1k
rphase2   0         phase2    1k
xmux      tap0 0 0 tap3 0 0 0 0 phase0 phase1 phase2 carrier vdd 0 tap_mux
xcarrier  carrier   0         cparasitic c=20f

xdetector tap0 tap3 tap8 dec late vdd 0 phase_detector
xdecbuf   decout    dec       vdd 0 sg13g2_buf_1
xlatebuf  lateout   late      vdd 0 sg13g2_buf_1
.ends model_detector_copy

* ----------------------------------------------------------------------------
* Copies and the SR latches' first states
* ----------------------------------------------------------------------------
@COPIES@

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
@RUN@
echo "model_blocks_end = 1"
.endc
.end
