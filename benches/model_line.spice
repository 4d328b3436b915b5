alpen-beam model parameters: tap edges of dtc_core at one trim code or after a step
* ============================================================================
* model_line.spice  tap edges of dtc_core at a fixed code or after a step
* ============================================================================

* Deck template of model_blocks.py, which fills the marked fields. The deck
* runs twice. A coarse run brings the bias lines to their running state and
* writes every node, and a fine run starts from those nodes.

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@
@SETTINGS@

.param ibias_ua = @IBIAS_UA@
.param code     = @CODE@
.param bit0     = {vdd*(code - 2*floor(code/2))}
.param bit1     = {vdd*(floor(code/2) - 2*floor(code/4))}
.param bit2     = {vdd*(floor(code/4) - 2*floor(code/8))}
.param bit3     = {vdd*(floor(code/8) - 2*floor(code/16))}
.param bit4     = {vdd*(floor(code/16) - 2*floor(code/32))}
.param bit5     = {vdd*(floor(code/32) - 2*floor(code/64))}
.param bit6     = {vdd*(floor(code/64) - 2*floor(code/128))}
.param bit7     = {vdd*(floor(code/128) - 2*floor(code/256))}

* The settling run steps the code to next_code at step_at; the other runs
* keep it.
.param next_code = @NEXT_CODE@
.param step_at   = @STEP_AT@
.param next0    = {vdd*(next_code - 2*floor(next_code/2))}
.param next1    = {vdd*(floor(next_code/2) - 2*floor(next_code/4))}
.param next2    = {vdd*(floor(next_code/4) - 2*floor(next_code/8))}
.param next3    = {vdd*(floor(next_code/8) - 2*floor(next_code/16))}
.param next4    = {vdd*(floor(next_code/16) - 2*floor(next_code/32))}
.param next5    = {vdd*(floor(next_code/32) - 2*floor(next_code/64))}
.param next6    = {vdd*(floor(next_code/64) - 2*floor(next_code/128))}
.param next7    = {vdd*(floor(next_code/128) - 2*floor(next_code/256))}

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vsupply   vdd       0         {vdd}
ibias     0         ibias     {ibias_ua*1u}
rbias     ibias     0         1meg
cbias     ibias     0         1p

* 4 MHz, 2 ns edges, in phase with the coarse run's time
vref      refdrive  0         pwl(@REF_PWL@)
rref      refdrive  ref       50

* ----------------------------------------------------------------------------
* Trim bits through kit buffers, as cal_ctrl's pins drive them
* ----------------------------------------------------------------------------
vtrim0    trimset0  0         pwl(0 {bit0} {step_at} {bit0} {step_at+1n} {next0})
vtrim1    trimset1  0         pwl(0 {bit1} {step_at} {bit1} {step_at+1n} {next1})
vtrim2    trimset2  0         pwl(0 {bit2} {step_at} {bit2} {step_at+1n} {next2})
vtrim3    trimset3  0         pwl(0 {bit3} {step_at} {bit3} {step_at+1n} {next3})
vtrim4    trimset4  0         pwl(0 {bit4} {step_at} {bit4} {step_at+1n} {next4})
vtrim5    trimset5  0         pwl(0 {bit5} {step_at} {bit5} {step_at+1n} {next5})
vtrim6    trimset6  0         pwl(0 {bit6} {step_at} {bit6} {step_at+1n} {next6})
vtrim7    trimset7  0         pwl(0 {bit7} {step_at} {bit7} {step_at+1n} {next7})
rtrim0    trimset0  trimin0   1k
rtrim1    trimset1  trimin1   1k
rtrim2    trimset2  trimin2   1k
rtrim3    trimset3  trimin3   1k
rtrim4    trimset4  trimin4   1k
rtrim5    trimset5  trimin5   1k
rtrim6    trimset6  trimin6   1k
rtrim7    trimset7  trimin7   1k
xtbuf0    trim0     trimin0   vdd 0 sg13g2_buf_1
xtbuf1    trim1     trimin1   vdd 0 sg13g2_buf_1
xtbuf2    trim2     trimin2   vdd 0 sg13g2_buf_1
xtbuf3    trim3     trimin3   vdd 0 sg13g2_buf_1
xtbuf4    trim4     trimin4   vdd 0 sg13g2_buf_1
xtbuf5    trim5     trimin5   vdd 0 sg13g2_buf_1
xtbuf6    trim6     trimin6   vdd 0 sg13g2_buf_1
xtbuf7    trim7     trimin7   vdd 0 sg13g2_buf_1
xwtrim0   trim0     0         cparasitic c=5f
xwtrim1   trim1     0         cparasitic c=5f
xwtrim2   trim2     0         cparasitic c=5f
xwtrim3   trim3     0         cparasitic c=5f
xwtrim4   trim4     0         cparasitic c=5f
xwtrim5   trim5     0         cparasitic c=5f
xwtrim6   trim6     0         cparasitic c=5f
xwtrim7   trim7     0         cparasitic c=5f

* ----------------------------------------------------------------------------
* Core and its loads, as in the trim bench
* ----------------------------------------------------------------------------
xcore     ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 dtc_core

rphase0   0         phase0    1k
rphase1   0         phase1    1k
rphase2   0         phase2    1k
xmux      tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+ carrier vdd 0 tap_mux
xcarrier  carrier   0         cparasitic c=20f

xdetector tap0 tap3 tap8 dec late vdd 0 phase_detector
xdecbuf   decout    dec       vdd 0 sg13g2_buf_1
xlatebuf  lateout   late      vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
@RUN@
echo "model_blocks_end = 1"
.endc
.end
