trim search of dtc_core with its phase detector and tap multiplexer
* ============================================================================
* trim.spice  start-up trim search and tap errors of dtc_core
* ============================================================================

.param ibias_ua = 10

* dac_base_lsb is the base current of trim_dac over its LSB (227 units
* against 1). The search aims its first code by it, so a DAC with another
* base changes only this number.
.param dac_base_lsb = 227
.csparam base       = {dac_base_lsb}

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
xlatebuf  lateout   late      vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(dec) v(late) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5)
+ v(tap6) v(tap7) v(tap8) v(xcore.pbias) v(xcore.nbias)

* --------------------------------------------------------------------------
* Search settings
* --------------------------------------------------------------------------
let period     = 250n
let firstrise  = 11n
let stepideal  = 31.25n
let maxlaunch  = 16
let maxretry   = 4
let launchtime = vector(16)*0
let launchcode = vector(16)*0
let launchline = vector(16)*0 - 1
let launchlead = vector(16)*0 - 1
let launchstep = vector(16)*0
let count      = 0
let code       = 128
let center     = 0
let finalcode  = 0
let searchstep = 0
let fitted     = 0
let retries    = 0
let waited     = 0
let locked     = 0
let lastindex  = -1
let aboveindex = -1
let codestep   = 0
let edges      = vector(27)*0

* Code 128 is held from the start, and the third launch (511 ns) is the
* first to meet the line as every later launch does.
let launch   = firstrise + 2*period
let readtime = launch + 1.5*period

* Hold the step to 0.2 ns. The slow ramps otherwise let it grow to 1 ns;
* that puts the tap errors up to 0.5 ns off, and a long step into a tap 0
* edge can fail in a way that no smaller retry recovers from, which ends
* the transient. At 0.25 ns the tap errors were within 0.04 ns of those at
* 0.05 ns, but runs at ss and 0 C still stopped so. Each run seen to stop
* at 0.25 ns ran through at 0.2 ns, where one trim crossing (fs_typ, 12 uA)
* stops instead (failure notes, sections 19, 29 and 31).
stop when time > $&readtime
tran 1n 12u 0 0.2n

* --------------------------------------------------------------------------
* Search, one launch a pass
* --------------------------------------------------------------------------
* Each pass reads the detector at the fall of ref that follows the sampling
* edge of tap 0 and sets the next code there. The next launch is the rise
* 125 ns later, or 375 ns later after a step of more than 16 LSB and for
* the launch that measures the final code, or 625 ns later after a step of
* more than 32 LSB, whose delay aims the end check.
while searchstep < 5
  let timenow = time[length(time)-1]
  if timenow < readtime
    echo "error: transient stopped at $&timenow, before the read at $&readtime"
    quit 1
  end
  let supply = v(vdd)[length(time)-1]
  let half = supply/2

  * rising edges of the launch, each tap's first after the tap before
  let edgestart = launch
  let found = 0
  while found < 9
    meas tran edgetop max v(tap$&found) from=$&edgestart to=$&timenow
    if edgetop < half
      break
    end
    meas tran edge when v(tap$&found)=$&half rise=1 td=$&edgestart
    let edges[found] = edge
    let edgestart = edge
    let found = found + 1
  end
  let line = -1
  let lead = -1
  if found = 9
    let line = edges[8] - edges[0]
    let lead = edges[0] - launch
  end

  * The code estimate needs tap 8's delay. A line that lags by more than
  * about 1.4 periods has not delivered it by the read, so the code is held
  * for another period and the same launch is measured then.
  let needed = 0
  if searchstep = 0 | (searchstep = 1 & fitted = 0)
    let needed = 1
  end
  if needed = 1 & line < 0
    let waited = waited + 1
    if waited > 2
      echo "error: no rising edge on tap $&found within three periods of the launch at $&launch"
      quit 1
    end
    let readtime = readtime + period
    delete all
    stop when time > $&readtime
    resume
    continue
  end
  let waited = 0

  * detector, slow when dec is low or late is high
  let decision = v(dec)[length(time)-1]
  let lateness = v(late)[length(time)-1]
  if decision > 0.2*supply & decision < 0.8*supply
    echo "error: dec undecided at $&timenow"
    quit 1
  end
  if lateness > 0.2*supply & lateness < 0.8*supply
    echo "error: late undecided at $&timenow"
    quit 1
  end
  let slow = 0
  if decision < 0.2*supply | lateness > 0.8*supply
    let slow = 1
  end

  if count >= maxlaunch
    echo "error: more than $&maxlaunch launches"
    quit 1
  end
  let launchtime[count] = launch
  let launchcode[count] = code
  let launchline[count] = line
  let launchlead[count] = lead
  let launchstep[count] = codestep
  let thisindex = count
  let count = count + 1
  let linens = line*1e9
  let decisionbit = 0
  if decision > half
    let decisionbit = 1
  end
  let latenessbit = 0
  if lateness > half
    let latenessbit = 1
  end
  echo "launch $&thisindex at $&launch: code $&code, dec $&decisionbit, late $&latenessbit, tap 8 delay $&linens ns"

  let nextcode = code
  let checkread = 1
  let follow = 0

  * first aim, from the DAC's straight line and a delay in 1/current
  if searchstep = 0
    let checkread = 0
    let line128 = line
    let estimate = (base + code)*line/period - base
    let center = floor(estimate) - 1
    let nextcode = center - 1
    let searchstep = 1
  end

  * The aim puts c one below the estimated last slow code, so that c + 1
  * usually reads slow and the final code needs no further step. An aim
  * beyond the DAC is held at its end, so that the detector and not the
  * estimate decides that no code locks.

  * second aim, from a fixed delay and one in 1/current through both launches
  if searchstep = 1 & fitted = 0 & checkread = 1
    let fitted = 1
    let estimate = (base + code)*line/period - base
    if abs(code - 128) >= 2
      let slope = (line128 - line)/(1/(base + 128) - 1/(base + code))
      let fixed = line - slope/(base + code)
      if slope > 0 & fixed < period
        let estimate = slope/(period - fixed) - base
      end
    end
    if floor(estimate) - 1 <> center
      let checkread = 0
      let center = floor(estimate) - 1
    end
  end
  if checkread = 0
    if center < 1
      let center = 1
    end
    if center > 253
      let center = 253
    end
    let nextcode = center - 1
    if nextcode = code & searchstep = 1 & fitted = 1
      let checkread = 1
    end
  end

  * end check of cal_ctrl: c - 1 slow, c + 2 fast, then c + 1 read again
  let handled = 1 - checkread
  if handled = 0 & searchstep = 1
    let handled = 1
    if slow = 1
      let nextcode = center + 2
      let searchstep = 2
    else
      let retries = retries + 1
      let center = center - 1
      let nextcode = center - 1
    end
  end
  if handled = 0 & searchstep = 2
    let handled = 1
    if slow = 1
      let retries = retries + 1
      let center = center + 1
      let nextcode = center - 1
      let searchstep = 1
    else
      let aboveindex = thisindex
      let nextcode = center + 1
      let searchstep = 3
    end
  end
  if handled = 0 & searchstep = 3
    let handled = 1
    let searchstep = 4
    if slow = 1
      let finalcode = code
      let follow = 1
    else
      let finalcode = center
      let aboveindex = thisindex
      let nextcode = finalcode
    end
  end

  * The final code is read once more, settled. Should it read fast, the
  * last slow code lies below it.
  if handled = 0 & searchstep = 4
    if slow = 1
      let lastindex = thisindex
      let locked = 1
      let searchstep = 5
    else
      let retries = retries + 1
      let aboveindex = thisindex
      let finalcode = finalcode - 1
      let nextcode = finalcode
    end
  end
  if retries > maxretry
    echo "error: end check still failing after $&maxretry steps, at code $&code"
    quit 1
  end

  * A check that would read a code beyond the DAC ends with no lock, as
  * cal_ctrl restarts its search from a rail code with cal_done low.
  if searchstep < 5
    if center < 1 | center > 253
      echo "no lock: the end check would need code $&center"
      let lastindex = thisindex
      let searchstep = 5
    end
  end
  if searchstep = 5
    break
  end

  * The final code kept from c + 1 is measured on the launch that went out
  * a period after the read one, 375 ns after its code was set.
  if follow = 1
    let launch = readtime - period/2
    let readtime = readtime + period
    let codestep = 0
  else
    let settle = 2
    if abs(nextcode - code) > 16 | searchstep = 4
      let settle = 3
    end
    if abs(nextcode - code) > 32
      let settle = 4
    end
    let codestep = nextcode - code
    let code = nextcode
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
    let launch = readtime + period/2 + (settle - 2)*period
    let readtime = launch + 1.5*period
  end
  delete all
  stop when time > $&readtime
  resume
end

* --------------------------------------------------------------------------
* Run on past the last launch's falling edges and one period
* --------------------------------------------------------------------------
let lastlaunch = launchtime[lastindex]
let finish = lastlaunch + 3*period
if launchline[lastindex] > 0
  let finish = lastlaunch + period/2 + launchlead[lastindex] + launchline[lastindex] + 20n
end
if finish < lastlaunch + period + 5n
  let finish = lastlaunch + period + 5n
end
let timenow = time[length(time)-1]
if timenow < finish
  delete all
  stop when time > $&finish
  resume
end
let timenow = time[length(time)-1]
if timenow < finish
  echo "error: transient stopped at $&timenow, before its end at $&finish"
  quit 1
end

* --------------------------------------------------------------------------
* Tap edges: code 128 rising, final code rising and falling
* --------------------------------------------------------------------------
* Every edge is the tap's first after the same edge of the tap before.
let chains = 1
let chainstart = vector(3)
let chainstart[0] = launchtime[0]
if locked = 1
  let chains = 3
  let chainstart[1] = launchtime[lastindex]
  let chainstart[2] = launchtime[lastindex] + period/2
end
let chain = 0
while chain < chains
  let edgestart = chainstart[chain]
  let tap = 0
  while tap <= 8
    if chain < 2
      meas tran edgetop max v(tap$&tap) from=$&edgestart to=$&timenow
      if edgetop < half
        echo "error: no rising edge on tap $&tap after $&edgestart"
        quit 1
      end
      meas tran edge when v(tap$&tap)=$&half rise=1 td=$&edgestart
    else
      meas tran edgebottom min v(tap$&tap) from=$&edgestart to=$&timenow
      if edgebottom > half
        echo "error: no falling edge on tap $&tap after $&edgestart"
        quit 1
      end
      meas tran edge when v(tap$&tap)=$&half fall=1 td=$&edgestart
    end
    let edges[9*chain + tap] = edge
    let edgestart = edge
    let tap = tap + 1
  end
  let chain = chain + 1
end

* --------------------------------------------------------------------------
* Figures of the edges
* --------------------------------------------------------------------------
let untrimmederror = 0*vector(9)
let riseerror = 0*vector(9)
let fallerror = 0*vector(9)
let pattern = 0*vector(9)
let tap = 1
while tap <= 8
  let untrimmederror[tap] = (edges[tap] - edges[0] - tap*stepideal)*1e9
  if locked = 1
    let riseerror[tap] = (edges[9 + tap] - edges[9] - tap*stepideal)*1e9
    let fallerror[tap] = (edges[18 + tap] - edges[18] - tap*stepideal)*1e9
    let pattern[tap] = (edges[9 + tap] - edges[9] - tap*(edges[17] - edges[9])/8)*1e9
  end
  let tap = tap + 1
end
let erroruntrimmed = vecmax(abs(untrimmederror))
let stepmeanuntrimmed = (edges[8] - edges[0])/8*1e9
let trimcode = code
let lockok = 0
let falselock = 0
if locked = 1
  let trimcode = finalcode
  let linefinal = edges[17] - edges[9]
  let stepmean = linefinal/8*1e9
  let stepmeanfall = (edges[26] - edges[18])/8*1e9
  let errortrimmed = vecmax(abs(riseerror))
  let patternworst = vecmax(abs(pattern))
  if linefinal > 1.5*period
    let falselock = 1
  end
  if aboveindex >= 0
    let lineabove = launchline[aboveindex]
    if lineabove > 0 & abs(linefinal - period) <= abs(linefinal - lineabove)
      let lockok = 1
    end
  end
end

* --------------------------------------------------------------------------
* Bias at each launch and at the end
* --------------------------------------------------------------------------
let launchp = vector(16)*0
let launchn = vector(16)*0
let index = 0
while index < count
  let at = launchtime[index]
  meas tran biasp find v(xcore.pbias) at=$&at
  meas tran biasn find v(xcore.nbias) at=$&at
  let launchp[index] = biasp
  let launchn[index] = biasn
  let index = index + 1
end
let at = launchtime[lastindex] + period
meas tran biasp find v(xcore.pbias) at=$&at
meas tran biasn find v(xcore.nbias) at=$&at
let anchorp = biasp
let anchorn = biasn

* --------------------------------------------------------------------------
* Settled bias of each code, from operating points after the transient
* --------------------------------------------------------------------------
* A code's settled bias is the one at the end of the run, a period after
* the last launch and at the same phase of ref, moved by the difference of
* the two codes' operating points. The line's edges offset the bias from
* its operating point by several LSB, and that offset cancels.
let opcodes = vector(17)
let index = 0
while index < 16
  let opcodes[index] = launchcode[index]
  let index = index + 1
end
let opcodes[16] = launchcode[lastindex] + 1
if opcodes[16] > 255
  let opcodes[16] = launchcode[lastindex] - 1
end
let opp = vector(17)*0
let opn = vector(17)*0
set tranplot = $curplot
delete all
let index = 0
while index < 17
  if index < count | index = 16
    let opcode = opcodes[index]
    let bit0 = supply*(opcode - 2*floor(opcode/2))
    let bit1 = supply*(floor(opcode/2) - 2*floor(opcode/4))
    let bit2 = supply*(floor(opcode/4) - 2*floor(opcode/8))
    let bit3 = supply*(floor(opcode/8) - 2*floor(opcode/16))
    let bit4 = supply*(floor(opcode/16) - 2*floor(opcode/32))
    let bit5 = supply*(floor(opcode/32) - 2*floor(opcode/64))
    let bit6 = supply*(floor(opcode/64) - 2*floor(opcode/128))
    let bit7 = supply*(floor(opcode/128) - 2*floor(opcode/256))
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    alter vtrim3 dc = $&bit3
    alter vtrim4 dc = $&bit4
    alter vtrim5 dc = $&bit5
    alter vtrim6 dc = $&bit6
    alter vtrim7 dc = $&bit7
    op
    let oppbias = v(xcore.pbias)
    let opnbias = v(xcore.nbias)
    set oppvalue = "$&oppbias"
    set opnvalue = "$&opnbias"
    setplot $tranplot
    let opp[index] = $oppvalue
    let opn[index] = $opnvalue
  end
  let index = index + 1
end

* one code's step of each line, at the last code
let lsbp = abs(opp[16] - opp[lastindex])
let lsbn = abs(opn[16] - opn[lastindex])
if lsbp < 1e-6 | lsbn < 1e-6
  echo "error: one code moves the bias by less than 1 uV"
  quit 1
end

* The first launch follows the start of the line, not a step of the code.
let residual = 0*vector(16)
let index = 0
while index < count
  let settledp = anchorp + opp[index] - opp[lastindex]
  let settledn = anchorn + opn[index] - opn[lastindex]
  let residualp = abs(launchp[index] - settledp)/lsbp
  let residualn = abs(launchn[index] - settledn)/lsbn
  let residual[index] = residualp
  if residualn > residualp
    let residual[index] = residualn
  end
  let codenow = launchcode[index]
  let stepnow = launchstep[index]
  echo "launch $&index: code $&codenow after a step of $&stepnow, bias residual p $&residualp n $&residualn LSB"
  let index = index + 1
end
let residualworst = 0
if count > 1
  let residualworst = vecmax(residual[1,count-1])
end
let residualfinal = residual[lastindex]
let lsbpmv = lsbp*1e3
let lsbnmv = lsbn*1e3

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
echo "trim_code = $&trimcode"
echo "lock_ok = $&lockok"
echo "false_lock = $&falselock"
echo "launches = $&count"
echo "tap_error_untrimmed_ns = $&erroruntrimmed"
echo "step_mean_untrimmed_ns = $&stepmeanuntrimmed"
echo "bias_residual_lsb = $&residualworst"
echo "bias_residual_final_lsb = $&residualfinal"
echo "bias_lsb_p_mv = $&lsbpmv"
echo "bias_lsb_n_mv = $&lsbnmv"
if locked = 1
  echo "step_mean_ns = $&stepmean"
  echo "step_mean_fall_ns = $&stepmeanfall"
  echo "tap_error_ns = $&errortrimmed"
  echo "tap_pattern_ns = $&patternworst"
  let tap = 1
  while tap <= 8
    let rise = riseerror[tap]
    let fall = fallerror[tap]
    echo "tap{$&tap}_rise_error_ns = $&rise"
    echo "tap{$&tap}_fall_error_ns = $&fall"
    let tap = tap + 1
  end
end
.endc
.end
