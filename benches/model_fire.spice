alpen-beam model parameters: fire path from tap edges to the transducer
* ============================================================================
* model_fire.spice  fire path delays, bridge resistance and vddh charge
* ============================================================================

* Deck template of model_blocks.py, which fills the marked fields.

.include @HEADER@
.include @NETLIST@
.include @DELAY_LINE@
@KIT_CELLS@

* Tap 0 rises at 20 ns and tap 4 125 ns later, with the 29 ns rail-to-rail
* ramps of the line at lock (phase_detector bench) into the line's tap
* buffers. The taps that phase code 0 does not select are held low, which
* moved no delay by more than 0.1 ps against all eight running (tt).
.param period = 250n
.param first  = 20n
.param ramp   = 29n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* gate_driver and hbridge have their own vddh sources, for their charges.
vsupply   vdd          0      {vdd}
vdriver   vddh_driver  0      {vddh}
vbridge   vddh_bridge  0      {vddh}

* ----------------------------------------------------------------------------
* Taps 0 and 4
* ----------------------------------------------------------------------------
vramp0    ramp0     0         pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vramp4    ramp4     0         pulse(0 {vdd} {first+period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
xbuffer0  ramp0     tap0      vdd 0 delay_tap_buffer
xbuffer4  ramp4     tap4      vdd 0 delay_tap_buffer

* ----------------------------------------------------------------------------
* Multiplexer at phase code 0
* ----------------------------------------------------------------------------
rphase0   0         phase0    1k
rphase1   0         phase1    1k
rphase2   0         phase2    1k
xmux      tap0 0 0 0 tap4 0 0 0 phase0 phase1 phase2
+ carrier vdd 0 tap_mux
xwcarrier carrier   0         cparasitic c=10f

* The latch starts reset, as tap 4's edge leaves it before tap 0 sets it.
.ic v(xmux.q)=0 v(xmux.qn)={vdd}

* ----------------------------------------------------------------------------
* Clock path and drive gates of skip_gen
* ----------------------------------------------------------------------------
* Every period fires at skip level 0, so gate_a and gate_b stay high and the
* gate registers are held by their D levels through 1 kohm.
xclockbuf clk       carrier   vdd 0 sg13g2_buf_2
xclockinv clk_n     clk       vdd 0 sg13g2_inv_1

* The clock pin of a kit flip-flop is an inv_1 inside the cell, driving one
* more. Nine flip-flops take clk and gate_a takes clk_n.
xpin1     pin1      clk       vdd 0 sg13g2_inv_1
xpin2     pin2      clk       vdd 0 sg13g2_inv_1
xpin3     pin3      clk       vdd 0 sg13g2_inv_1
xpin4     pin4      clk       vdd 0 sg13g2_inv_1
xpin5     pin5      clk       vdd 0 sg13g2_inv_1
xpin6     pin6      clk       vdd 0 sg13g2_inv_1
xpin7     pin7      clk       vdd 0 sg13g2_inv_1
xpin8     pin8      clk       vdd 0 sg13g2_inv_1
xpin9     pin9      clk       vdd 0 sg13g2_inv_1
xpinn     pinn      clk_n     vdd 0 sg13g2_inv_1
xnext1    next1     pin1      vdd 0 sg13g2_inv_1
xnext2    next2     pin2      vdd 0 sg13g2_inv_1
xnext3    next3     pin3      vdd 0 sg13g2_inv_1
xnext4    next4     pin4      vdd 0 sg13g2_inv_1
xnext5    next5     pin5      vdd 0 sg13g2_inv_1
xnext6    next6     pin6      vdd 0 sg13g2_inv_1
xnext7    next7     pin7      vdd 0 sg13g2_inv_1
xnext8    next8     pin8      vdd 0 sg13g2_inv_1
xnext9    next9     pin9      vdd 0 sg13g2_inv_1
xnextn    nextn     pinn      vdd 0 sg13g2_inv_1

rgatea    vdd       gate_a    1k
rgatebn   0         gate_b_n  1k
xdrivea   drive_a   clk gate_a          vdd 0 sg13g2_and2_1
xdriveb   drive_b   clk gate_b_n        vdd 0 sg13g2_nor2_1
xwdrivea  drive_a   0         cparasitic c=10f
xwdriveb  drive_b   0         cparasitic c=10f

* ----------------------------------------------------------------------------
* Gate driver, bridge and transducer
* ----------------------------------------------------------------------------
xdriver   drive_a drive_b pa na pb nb vdd vddh_driver 0 gate_driver
xbridge   pa na pb nb outp outn vddh_bridge 0 hbridge
xwoutp    outp      0         cparasitic c=50f
xwoutn    outn      0         cparasitic c=50f

* Butterworth-Van Dyke model, series resonance 4.0 MHz, Q 5
cclamp    outp      outn      10p
rmotion   outp      mot1      500
lmotion   mot1      mot2      99.5u
cmotion   mot2      outn      15.9p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
@RUN@
echo "model_blocks_end = 1"
.endc
.end
