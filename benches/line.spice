delay line of dtc_core at a fixed trim code, tap errors and bias settling
* ============================================================================
* line.spice  fixed-code tap errors and bias settling of dtc_core
* ============================================================================
.param code   = 128
.param bias   = 10u
.param settle = 1
.param finish = {settle > 0.5 ? 4200n : 1000n}
.csparam finish = {finish}
.csparam settle = {settle}
.param maxstep = 0.25n
.csparam maxstep = {maxstep}

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
* The core has its own supply source, so that its current is read alone.
vsupply   vdd       0         {vdd}
vcore     vddcore   0         {vdd}
ibias     0         ibias     {bias}
rbias     ibias     0         1meg
cbias     ibias     0         1p

* 4 MHz, 50 % duty, rising at 11 ns + n 250 ns and falling 125 ns later
vref      refdrive  0         pulse(0 {vdd} 10n 2n 2n 123n 250n)
rref      refdrive  ref       50

* ----------------------------------------------------------------------------
* Trim bits
* ----------------------------------------------------------------------------
* Bit 6 toggles at the fall of ref at 1386 ns (a 64 LSB step) and bit 4 at
* the fall at 2886 ns (16 LSB), as the search steps them.
.param bit0 = {floor(code/1)   - 2*floor(code/2)}
.param bit1 = {floor(code/2)   - 2*floor(code/4)}
.param bit2 = {floor(code/4)   - 2*floor(code/8)}
.param bit3 = {floor(code/8)   - 2*floor(code/16)}
.param bit4 = {floor(code/16)  - 2*floor(code/32)}
.param bit5 = {floor(code/32)  - 2*floor(code/64)}
.param bit6 = {floor(code/64)  - 2*floor(code/128)}
.param bit7 = {floor(code/128) - 2*floor(code/256)}
.param stepsix  = 1386n
.param stepfour = 2886n

vtrim0    trimset0  0         {bit0*vdd}
vtrim1    trimset1  0         {bit1*vdd}
vtrim2    trimset2  0         {bit2*vdd}
vtrim3    trimset3  0         {bit3*vdd}
vtrim4    trimset4  0         pwl(0 {bit4*vdd} {stepfour} {bit4*vdd}
+                                 {stepfour+5n} {(1-bit4)*vdd})
vtrim5    trimset5  0         {bit5*vdd}
vtrim6    trimset6  0         pwl(0 {bit6*vdd} {stepsix} {bit6*vdd}
+                                 {stepsix+5n} {(1-bit6)*vdd})
vtrim7    trimset7  0         {bit7*vdd}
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

* ----------------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------------
xcore     ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vddcore 0 dtc_core

* phase code 0 through the channel's input impedance
rphase0   0         phase0    1k
rphase1   0         phase1    1k
rphase2   0         phase2    1k
xmux      tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+ carrier vdd 0 tap_mux
xcarrier  carrier   0         cparasitic c=20f

xdetector tap0 tap3 tap8 dec late vdd 0 phase_detector
xdecbuf   decout    dec       vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(xcore.pbias) v(xcore.nbias) i(vcore)
+ v(xcore.xline.line0) v(xcore.xline.line1) v(xcore.xline.line2)
+ v(xcore.xline.line3) v(xcore.xline.line4) v(xcore.xline.line5)
+ v(xcore.xline.line6) v(xcore.xline.line7) v(xcore.xline.line8)

* Hold the step to 0.25 ns. The slow ramps otherwise let it grow towards 1
* ns, which moves the tap edges by tenths of a nanosecond. At 0.25 ns the
* tap errors stay within 0.02 ns of a run at 0.05 ns.
tran 1n $&finish 0 $&maxstep

* --------------------------------------------------------------------------
* Tap edges, third launch
* --------------------------------------------------------------------------
let half = v(vdd)[0]/2
let stepideal = 31.25n
let launch = 511n
let launchfall = 636n
let rise0 = -1
let fall0 = -1
meas tran rise0 when v(tap0)=$&half rise=1 td=$&launch
meas tran fall0 when v(tap0)=$&half fall=1 td=$&launchfall
if rise0 < 0
  echo "error: no rising edge on tap 0"
  quit 1
end
if fall0 < 0
  echo "error: no falling edge on tap 0"
  quit 1
end
let rises = vector(9)
let falls = vector(9)
let rises[0] = rise0
let falls[0] = fall0
let tap = 1
while tap <= 8
  let opens = rise0 + tap*stepideal - 15n
  let opensfall = fall0 + tap*stepideal - 15n
  let edge = -1
  let edgefall = -1
  meas tran edge when v(tap$&tap)=$&half rise=1 td=$&opens
  meas tran edgefall when v(tap$&tap)=$&half fall=1 td=$&opensfall
  if edge < 0
    echo "error: no rising edge on tap $&tap"
    quit 1
  end
  if edgefall < 0
    echo "error: no falling edge on tap $&tap"
    quit 1
  end
  let rises[tap] = edge
  let falls[tap] = edgefall
  let tap = tap + 1
end

* --------------------------------------------------------------------------
* Figures, against the line through taps 0 and 8 and against k 31.25 ns
* --------------------------------------------------------------------------
let delay8 = (rises[8] - rises[0])*1e9
let delay8fall = (falls[8] - falls[0])*1e9
echo "delay8_ns = $&delay8"
echo "delay8_fall_ns = $&delay8fall"
let worstline = 0
let worstideal = 0
let tap = 1
while tap <= 8
  let riseline = (rises[tap] - rises[0])*1e9 - tap*delay8/8
  let fallline = (falls[tap] - falls[0])*1e9 - tap*delay8fall/8
  let riseideal = (rises[tap] - rises[0] - tap*stepideal)*1e9
  let fallideal = (falls[tap] - falls[0] - tap*stepideal)*1e9
  echo "tap{$&tap}_rise_line_ns = $&riseline"
  echo "tap{$&tap}_fall_line_ns = $&fallline"
  echo "tap{$&tap}_rise_ideal_ns = $&riseideal"
  echo "tap{$&tap}_fall_ideal_ns = $&fallideal"
  if abs(riseline) > worstline
    let worstline = abs(riseline)
  end
  if abs(riseideal) > worstideal
    let worstideal = abs(riseideal)
  end
  let tap = tap + 1
end
echo "rise_line_error_ns = $&worstline"
echo "rise_ideal_error_ns = $&worstideal"

* --------------------------------------------------------------------------
* Ramps at the buffer inputs, rising taps
* --------------------------------------------------------------------------
* A ramp node crosses mid-supply a buffer delay before its tap. Its error
* against the line through ramps 0 and 8 is the stages' own, and the buffer
* delay of each tap shows the buffers' spread.
let ramps = vector(9)
let tap = 0
while tap <= 8
  let opens = rises[tap] - 10n
  let crossing = -1
  meas tran crossing when v(xcore.xline.line$&tap)=$&half rise=1 td=$&opens
  if crossing < 0
    echo "error: no rising ramp at stage $&tap"
    quit 1
  end
  let ramps[tap] = crossing
  let bufferdelay = (rises[tap] - crossing)*1e9
  echo "tap{$&tap}_buffer_ns = $&bufferdelay"
  let tap = tap + 1
end
let rampdelay8 = (ramps[8] - ramps[0])*1e9
let tap = 1
while tap <= 7
  let rampline = (ramps[tap] - ramps[0])*1e9 - tap*rampdelay8/8
  echo "ramp{$&tap}_line_ns = $&rampline"
  let tap = tap + 1
end

* core supply current over one period
let idd = 0
meas tran idd avg i(vcore) from=511n to=761n
let iddcore = -idd*1e6
echo "idd_core_ua = $&iddcore"

* --------------------------------------------------------------------------
* Bias settling
* --------------------------------------------------------------------------
* Each step is judged by the tap 8 delay of the launch that follows it (375
* ns after the 64 LSB step, 125 ns after the 16 LSB step), against that of a
* launch three periods later, in LSB of the step itself.
if settle > 0.5
  let launches = vector(4)
  let launches[0] = 1761n
  let launches[1] = 2511n
  let launches[2] = 3011n
  let launches[3] = 3761n
  let delays = vector(4)
  let which = 0
  while which < 4
    let launch = launches[which]
    let first = -1
    let last = -1
    meas tran first when v(tap0)=$&half rise=1 td=$&launch
    let opens = first + 200n
    meas tran last when v(tap8)=$&half rise=1 td=$&opens
    if first < 0
      echo "error: no rising edge on tap 0 after a step"
      quit 1
    end
    if last < 0
      echo "error: no rising edge on tap 8 after a step"
      quit 1
    end
    let delays[which] = (last - first)*1e9
    let which = which + 1
  end
  let lsbsix = abs(delays[1] - delay8)/64
  let lsbfour = abs(delays[3] - delays[1])/16
  let residualsix = abs(delays[0] - delays[1])/lsbsix
  let residualfour = abs(delays[2] - delays[3])/lsbfour
  let lsbns = lsbsix
  echo "lsb_ns = $&lsbns"
  echo "settle_64lsb_residual_lsb = $&residualsix"
  echo "settle_16lsb_residual_lsb = $&residualfour"
end
rusage totalcputime
.endc
.end
