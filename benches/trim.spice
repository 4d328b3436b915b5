trim search of dtc_core with its phase detector and tap multiplexer
* ============================================================================
* trim.spice  start-up trim search and tap errors of dtc_core
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vsupply   vdd       0         {vdd}
ibias     0         ibias     10u
rbias     ibias     0         1meg
cbias     ibias     0         1p

* 4 MHz, 50 % duty, rising at 11 ns + n 250 ns and falling 125 ns later
vref      refdrive  0         pulse(0 {vdd} 10n 2n 2n 123n 250n)
rref      refdrive  ref       50

* ----------------------------------------------------------------------------
* Trim bits, changed by the search below, through kit buffers
* ----------------------------------------------------------------------------
vtrim0    trimset0  0         0
vtrim1    trimset1  0         0
vtrim2    trimset2  0         0
vtrim3    trimset3  0         0
vtrim4    trimset4  0         0
vtrim5    trimset5  0         0
vtrim6    trimset6  0         0
vtrim7    trimset7  0         {vdd}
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
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 dtc_core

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
save v(vdd) v(ref) v(dec) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5)
+ v(tap6) v(tap7) v(tap8) v(xcore.pbias) v(xcore.nbias)

* --------------------------------------------------------------------------
* Search schedule
* --------------------------------------------------------------------------
* Code 128 is held from the start. The third launch (511 ns) is both the
* untrimmed measurement and the bit 7 decision, read at the fall at 886 ns,
* because the first launches run ahead of the falling edge that every later
* launch meets in the line.
* Each later bit is set at a fall of ref and read two periods on (bits 6
* and 5 three periods), so the launch that it decides comes 125 ns after
* the change, with the bias settling that this leaves.
let period   = 250n
let firstfall = 136n
let code     = 128
let weight   = 128
let decided  = 0
let launchuntrimmed = 11n + 2*period
let launchtrimmed   = 11n + 20*period
let finish   = 5480n
* Hold the step to 0.25 ns, which keeps the tap errors within 0.04 ns of
* those at 0.05 ns. The slow ramps otherwise let it grow to 1 ns; that puts
* them up to 0.5 ns off, and a long step into a tap 0 edge can fail in a
* way that no smaller retry recovers from, which ends the transient.
stop when time > 886n
tran 1n $&finish 0 0.25n
foreach readfall 3 6 9 11 13 15 17 19
  let timenow = time[length(time)-1]
  let readtime = firstfall + $readfall*period
  if timenow < readtime
    echo "error: transient stopped at $&timenow, before the read at $&readtime"
    quit 1
  end
  let decision = v(dec)[length(time)-1]
  let supply = v(vdd)[length(time)-1]
  if decision > 0.8*supply
    let code = code - weight
  else
    if decision > 0.2*supply
      echo "error: phase detector output undecided at $&timenow"
      quit 1
    end
  end
  echo "decision at fall $readfall: dec $&decision code $&code"
  let weight = weight/2
  if weight >= 1
    let code = code + weight
  end
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply*(floor(code/16) - 2*floor(code/32))
  let bit5 = supply*(floor(code/32) - 2*floor(code/64))
  let bit6 = supply*(floor(code/64) - 2*floor(code/128))
  let bit7 = supply*(floor(code/128) - 2*floor(code/256))
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  alter vtrim5 dc = $&bit5
  alter vtrim6 dc = $&bit6
  alter vtrim7 dc = $&bit7
  delete all
  if weight >= 32
    if weight <= 64
      let nextread = firstfall + ($readfall + 3)*period
    else
      let nextread = firstfall + ($readfall + 2)*period
    end
  else
    let nextread = firstfall + ($readfall + 2)*period
  end
  if weight >= 1
    stop when time > $&nextread
  end
  resume
end
let timenow = time[length(time)-1]
if timenow < finish - 1n
  echo "error: transient stopped at $&timenow, before its end at $&finish"
  quit 1
end

* --------------------------------------------------------------------------
* Tap edges, each against the same edge of tap 0
* --------------------------------------------------------------------------
let half = v(vdd)[0]/2
let stepideal = 31.25n
let errors = 0*vector(36)
let launches = vector(2)
let launches[0] = launchuntrimmed
let launches[1] = launchtrimmed
let worst = vector(2)
let stepmean = vector(2)
let stepmeanfall = vector(2)
let which = 0
while which < 2
  let launch = launches[which]
  let launchfall = launch + 125n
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
  let tap = 1
  while tap <= 8
    let opens = rise0 + tap*stepideal - 100n
    let opensfall = fall0 + tap*stepideal - 100n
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
    let errors[18*which + tap] = (edge - rise0 - tap*stepideal)*1e9
    let errors[18*which + 9 + tap] = (edgefall - fall0 - tap*stepideal)*1e9
    if tap = 8
      let stepmean[which] = (edge - rise0)/8*1e9
      let stepmeanfall[which] = (edgefall - fall0)/8*1e9
    end
    let tap = tap + 1
  end
  let worst[which] = vecmax(abs(errors[18*which,18*which+17]))
  let which = which + 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let trimcode = code
let stepmeantrimmed = stepmean[1]
let stepmeanfalltrimmed = stepmeanfall[1]
let errortrimmed = worst[1]
let erroruntrimmed = worst[0]
let stepmeanuntrimmed = stepmean[0]
echo "trim_code = $&trimcode"
echo "step_mean_ns = $&stepmeantrimmed"
echo "step_mean_fall_ns = $&stepmeanfalltrimmed"
echo "step_mean_untrimmed_ns = $&stepmeanuntrimmed"
echo "tap_error_ns = $&errortrimmed"
echo "tap_error_untrimmed_ns = $&erroruntrimmed"
let tap = 1
while tap <= 8
  let riseerror = errors[18 + tap]
  let fallerror = errors[27 + tap]
  echo "tap{$&tap}_rise_error_ns = $&riseerror"
  echo "tap{$&tap}_fall_error_ns = $&fallerror"
  let tap = tap + 1
end
.endc
.end
