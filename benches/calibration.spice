cal_ctrl trim search on dtc_core with its phase detector and tap multiplexer
* ============================================================================
* calibration.spice  cal_ctrl's trim search from reset release to cal_done
* ============================================================================

.include ../cells/cal_ctrl.spice

.param ibias_ua = 10
.param period   = 250n
.param span    = 44

* rst_n is released 60 ns after the fourth falling ref edge, as in the
* channel bench. The run starts from the operating point with rst_n low, so
* the DAC's gates start charged at the reset code.
.param release  = {136n + 3*period + 60n}
.csparam release = {release}
.csparam period  = {period}
.csparam span   = {span}

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vsupply   vdd       0         {vdd}
ibias     0         ibias     {ibias_ua*1u}
rbias     ibias     0         1meg
cbias     ibias     0         1p

* 4 MHz, 50 % duty, rising at 11 ns + n 250 ns and falling 125 ns later
vref      refdrive  0         pulse(0 {vdd} 10n 2n 2n 123n 250n)
rref      refdrive  ref       50

* reset and fire enable through 1 kohm, 5 ns edges; en high throughout
vrst      rstdrive  0         pwl(0 0 {release} 0 {release+5n} {vdd})
rrst      rstdrive  rst_n     1k
ven       endrive   0         {vdd}
ren       endrive   en        1k

* ----------------------------------------------------------------------------
* Core, detector, search logic and tap multiplexer, wired as in alpen_beam
* ----------------------------------------------------------------------------
xcore     ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 dtc_core
xdetector tap0 tap3 tap8 dec late vdd 0 phase_detector
xcal      ref rst_n en dec late trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ cal_done fire_en vdd 0 cal_ctrl

rphase0   0         phase0    1k
rphase1   0         phase1    1k
rphase2   0         phase2    1k
xmux      tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+ carrier vdd 0 tap_mux
xcarrier  carrier   0         cparasitic c=20f

xwdec     dec       0         cparasitic c=5f
xwlate    late      0         cparasitic c=5f
xwfire    fire_en   0         cparasitic c=10f
xwdone    cal_done  0         cparasitic c=5f
xwtrim0   trim0     0         cparasitic c=5f
xwtrim1   trim1     0         cparasitic c=5f
xwtrim2   trim2     0         cparasitic c=5f
xwtrim3   trim3     0         cparasitic c=5f
xwtrim4   trim4     0         cparasitic c=5f
xwtrim5   trim5     0         cparasitic c=5f
xwtrim6   trim6     0         cparasitic c=5f
xwtrim7   trim7     0         cparasitic c=5f

.control
set num_threads=1
* d_cosim would hold trtol at 1
set xtrtol=7
save v(vdd) v(rst_n) v(cal_done) v(dec) v(late) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

* The step is held to 0.25 ns (0.2 ns in the trim bench). The run ends 10 ns
* after cal_done starts to rise, or span periods after the release.
let finish = release + span*period
stop when v(cal_done) > 0.3
tran 1n $&finish 0 0.25n
let timenow = time[length(time)-1]
if timenow < finish - 1n
  let finish = timenow + 10n
  delete all
  stop when time > $&finish
  resume
end

let last = length(time) - 1
let timenow = time[last]
let half = v(vdd)[last]/2
if timenow < finish - 1n
  echo "error: transient stopped at $&timenow, before $&finish"
  quit 1
end

* --------------------------------------------------------------------------
* Code after each falling edge of ref, from the release on
* --------------------------------------------------------------------------
let fall = 136n + 3*period + 20n
let count = 0
while fall < timenow
  let code = 0
  let weight = 1
  let bit = 0
  while bit < 8
    meas tran level find v(trim$&bit) at=$&fall
    if level > half
      let code = code + weight
    end
    let weight = 2*weight
    let bit = bit + 1
  end
  echo "code after fall $&count = $&code"
  let count = count + 1
  let fall = fall + period
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
meas tran released when v(rst_n)=$&half rise=1
let done = 0
let periods = span
if v(cal_done)[last] > half
  meas tran donetime when v(cal_done)=$&half rise=1 td=$&released
  let done = 1
  let periods = (donetime - released)/period
end
let code = 0
let weight = 1
let bit = 0
while bit < 8
  if v(trim$&bit)[last] > half
    let code = code + weight
  end
  let weight = 2*weight
  let bit = bit + 1
end
echo "cal_done_seen = $&done"
echo "cal_periods = $&periods"
echo "trim_code = $&code"
rusage totalcputime
.endc
.end
