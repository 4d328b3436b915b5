trim range of dtc_core, tap 8 delay at codes 0, 16, 239 and 255
* ============================================================================
* trim_range.spice  tap 8 delay of dtc_core at four codes
* ============================================================================
* The step is held to 0.5 ns, at the CPU time of 2 ns. At tt it puts the
* delays within 0.15 ns of those at 0.25 ns, where 2 ns put them 0.6 ns off.
.param maxstep = 0.5n
.csparam maxstep = {maxstep}
.csparam supply  = {vdd}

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
* Trim code, set by the runs below
* ----------------------------------------------------------------------------
vtrim0    trimset0  0         0
vtrim1    trimset1  0         0
vtrim2    trimset2  0         0
vtrim3    trimset3  0         0
vtrim4    trimset4  0         0
vtrim5    trimset5  0         0
vtrim6    trimset6  0         0
vtrim7    trimset7  0         0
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
* Core and its tap loads
* ----------------------------------------------------------------------------
xcore     ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 dtc_core

* one kit gate and a short wire on every tap, as the multiplexer input
xload0    load0     tap0      vdd 0 sg13g2_buf_1
xload1    load1     tap1      vdd 0 sg13g2_buf_1
xload2    load2     tap2      vdd 0 sg13g2_buf_1
xload3    load3     tap3      vdd 0 sg13g2_buf_1
xload4    load4     tap4      vdd 0 sg13g2_buf_1
xload5    load5     tap5      vdd 0 sg13g2_buf_1
xload6    load6     tap6      vdd 0 sg13g2_buf_1
xload7    load7     tap7      vdd 0 sg13g2_buf_1
xload8    load8     tap8      vdd 0 sg13g2_buf_1
xwire0    tap0      0         cparasitic c=10f
xwire1    tap1      0         cparasitic c=10f
xwire2    tap2      0         cparasitic c=10f
xwire3    tap3      0         cparasitic c=10f
xwire4    tap4      0         cparasitic c=10f
xwire5    tap5      0         cparasitic c=10f
xwire6    tap6      0         cparasitic c=10f
xwire7    tap7      0         cparasitic c=10f
xwire8    tap8      0         cparasitic c=10f

.control
set num_threads=1
save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

compose codes values 0 16 239 255

* --------------------------------------------------------------------------
* One run a code, each from the operating point at its code
* --------------------------------------------------------------------------
* The first launch (11 ns) is read. Below code 128 the line can lag by
* nearly two periods at the slowest crossing, so those runs go to 700 ns.
let index = 0
while index < length(codes)
  let code = codes[index]
  let finish = 400n
  if code < 128
    let finish = 700n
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

  tran 2n $&finish 0 $&maxstep
  let half = v(vdd)[0]/2

  * tap 8 after tap 0, tap by tap; each tap's next rise after the tap
  * before it is the same edge, as a stage takes far less than 125 ns
  let rise0 = -1
  meas tran rise0 when v(tap0)=$&half rise=1 td=11n
  if rise0 < 0
    echo "error: no rising edge on tap 0 at code $&code"
    quit 1
  end
  let previous = rise0
  let tap = 1
  while tap <= 8
    let edge = -1
    meas tran edge when v(tap$&tap)=$&half rise=1 td=$&previous
    if edge < 0
      echo "error: no rising edge on tap $&tap at code $&code"
      quit 1
    end
    let previous = edge
    let tap = tap + 1
  end

  let delay = (previous - rise0)*1e9
  echo "delay_code{$&code}_ns = $&delay"
  let index = index + 1
end
.endc

.end
