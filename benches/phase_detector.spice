alpen-beam phase detector: decision point against the half-vdd crossings
* ============================================================================
* phase_detector.spice  decision points of both phase detector samplers
* ============================================================================

.include ../cells/delay_line.spice

* A stage output crosses mid swing at about 41 mV/ns at lock (44 mV/ns in
* the line at tt and code 128, whose tap 8 lags by 236 ns), so the ramps
* take 29 ns from rail to rail.
.param ramp      = 29n
.param start     = 12n
.param stop      = 20n
.csparam stop    = {stop}

* ramp delays of taps 3 and 8 against tap 0, and the outputs' first states,
* set by the search below
.param shift3    = 100n
.param shift8    = 100n
.param decfirst  = 0
.param latefirst = 0

* ----------------------------------------------------------------------------
* Supply and ramps
* ----------------------------------------------------------------------------
* Each ramp crosses half vdd at start plus its shift. It sets out from a
* fifth of vdd, below the buffer's threshold, which saves simulating the
* bottom of the swing.
vsupply   vdd       0         {vdd}
vramp0    ramp0     0         pwl(0 {0.2*vdd} {start-0.3*ramp} {0.2*vdd} {start+0.5*ramp} {vdd})
vramp3    ramp3     0         pwl(0 {0.2*vdd} {start+shift3-0.3*ramp} {0.2*vdd}
+                                 {start+shift3+0.5*ramp} {vdd})
vramp8    ramp8     0         pwl(0 {0.2*vdd} {start+shift8-0.3*ramp} {0.2*vdd}
+                                 {start+shift8+0.5*ramp} {vdd})

* ----------------------------------------------------------------------------
* Tap buffers of the line and the channel's tap loads
* ----------------------------------------------------------------------------
xbuffer0  ramp0     tap0      vdd 0 delay_tap_buffer
xbuffer3  ramp3     tap3      vdd 0 delay_tap_buffer
xbuffer8  ramp8     tap8      vdd 0 delay_tap_buffer

* Phase code 0 selects tap 0 through the set tree, its heaviest load. The
* taps that the detector does not take are held low.
rphase0   0         phase0    1k
rphase1   0         phase1    1k
rphase2   0         phase2    1k
xmux      tap0 0 0 tap3 0 0 0 0 phase0 phase1 phase2 carrier vdd 0 tap_mux
xcarrier  carrier   0         cparasitic c=20f

* The detector has a supply of its own, for its static current.
vdetector vdddet    0         {vdd}
xdut      tap0 tap3 tap8 dec late vdddet 0 phase_detector
xdecbuf   decout    dec       vdd 0 sg13g2_buf_1
xlatebuf  lateout   late      vdd 0 sg13g2_buf_1

* The SR latches start in a chosen state, because a sampler that fails to
* decide keeps the state it had.
.ic v(dec)={decfirst*vdd} v(late)={latefirst*vdd}

.control
set num_threads=1
save v(vdd) v(tap0) v(tap3) v(tap8) v(dec) v(late) i(vdetector)
+ v(xdut.xphase.outp) v(xdut.xphase.outn) v(xdut.xperiod.outp) v(xdut.xperiod.outn)

* --------------------------------------------------------------------------
* Search settings
* --------------------------------------------------------------------------
* Nine halvings of the 2 ns bracket leave 4 ps. A step limit of 50 ps moves
* the flip point by 1 ps against one of 5 ps, at a seventh of the time.
let halvings   = 9
let bracket    = 1n
let margin     = 10p
let maxstep    = 50p
let away       = 100n
let flips      = vector(4)*0
let resolution = vector(2)*0
let static     = 0

* Vectors kept from run to run must exist before the first run.
let fastshift     = 0
let slowshift     = 0
let fastlag       = 0
let slowlag       = 0
let flipshiftslow = 0
let flipshiftfast = 0

* --------------------------------------------------------------------------
* Flip points, by bisection
* --------------------------------------------------------------------------
* Sampler 0 takes tap 8 (dec), sampler 1 tap 3 (late); the other sampled
* tap stays low, as at lock and at a lag of 1.33 periods. Each sampler is
* searched twice, its SR latch starting slow and then fast, because a
* sampler that fails to decide keeps the last decision. Two more runs give
* the resolution, a margin before the flip point of the search started slow
* and after that of the search started fast, each starting in the state
* that its decision must leave.
let search = 0
while search < 4
  let sampler = floor(search/2)
  let first = search - 2*sampler
  if sampler = 0
    let tap = 8
    let other = 3
    set output = dec
    set firstparam = decfirst
    set sidep = xdut.xphase.outp
    set siden = xdut.xphase.outn
  else
    let tap = 3
    let other = 8
    set output = late
    set firstparam = latefirst
    set sidep = xdut.xperiod.outp
    set siden = xdut.xperiod.outn
  end
  alterparam shift$&other = $&away

  let fastshift = -bracket
  let slowshift = bracket
  let runs = halvings + 2
  if first = 1
    let runs = halvings + 4
  end
  let run = 0
  while run < runs
    let start = first
    if run = 0
      let shift = fastshift
    end
    if run = 1
      let shift = slowshift
    end
    if run > 1 & run < halvings + 2
      let shift = (fastshift + slowshift)/2
    end
    if run = halvings + 2
      let shift = flipshiftslow - margin
      let start = 0
    end
    if run = halvings + 3
      let shift = flipshiftfast + margin
      let start = 1
    end
    alterparam shift$&tap = $&shift
    alterparam $firstparam = $&start
    reset
    tran 1p $&stop 0 $&maxstep

    * edges at half vdd, and the decision at the end
    let supply = v(vdd)[0]
    let half = supply/2
    let last = length(time) - 1
    meas tran topzero max v(tap0)
    meas tran topsampled max v(tap$&tap)
    if topzero < half | topsampled < half
      echo "error: no rising edge on tap 0 or tap $&tap at shift $&shift"
      quit 1
    end
    meas tran edgezero when v(tap0)=$&half rise=1
    meas tran edgesampled when v(tap$&tap)=$&half rise=1
    let lag = edgesampled - edgezero
    let decision = v($output)[last]
    if decision > 0.2*supply & decision < 0.8*supply
      echo "error: $output undecided at shift $&shift"
      quit 1
    end
    let fast = 0
    if decision > half
      let fast = 1
    end

    * time from the tap 0 crossing until the latch sides part by half vdd
    let split = abs(v($sidep) - v($siden))
    let resolve = time[last] - edgezero
    let parts = 0
    if split[last] > half
      let parts = 1
      meas tran parted when split=$&half rise=1 td=$&edgezero
      let resolve = parted - edgezero
    end

    * static current of the detector, before the edges and after a decision
    meas tran idle find i(vdetector) at=1n
    let current = abs(idle)
    if parts = 1 & abs(i(vdetector)[last]) > current
      let current = abs(i(vdetector)[last])
    end
    if current > static
      let static = current
    end

    let lagps = lag*1e12
    let resolveps = resolve*1e12
    echo "$output from $&start, run $&run: tap $&tap lag $&lagps ps, fast $&fast, latch parted $&parts after $&resolveps ps"
    if run = 0 & fast = 0
      echo "error: $output reads tap $&tap leading by $&bracket s as slow"
      quit 1
    end
    if run = 1 & fast = 1
      echo "error: $output reads tap $&tap lagging by $&bracket s as fast"
      quit 1
    end
    if run < halvings + 2
      if fast = 1
        let fastshift = shift
        let fastlag = lag
      else
        let slowshift = shift
        let slowlag = lag
      end
    end
    if run = halvings + 1
      if fastlag >= slowlag
        echo "error: $output flips the wrong way round"
        quit 1
      end
      let flips[search] = (fastlag + slowlag)/2
      if first = 0
        let flipshiftslow = (fastshift + slowshift)/2
      else
        let flipshiftfast = (fastshift + slowshift)/2
      end
    end
    if run = halvings + 2 & fast = 0
      echo "error: $output started slow reads tap $&tap $&margin s before its flip point as slow"
      quit 1
    end
    if run = halvings + 3 & fast = 1
      echo "error: $output started fast reads tap $&tap $&margin s after its flip point as fast"
      quit 1
    end
    if run >= halvings + 2 & resolve > resolution[sampler]
      let resolution[sampler] = resolve
    end
    destroy all
    let run = run + 1
  end
  alterparam shift$&tap = $&away
  alterparam $firstparam = 0
  let search = search + 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* The offset is the flip point farther from zero, whichever state the SR
* latch started in.
let offset = flips[0]
if abs(flips[1]) > abs(offset)
  let offset = flips[1]
end
let lateoffset = flips[2]
if abs(flips[3]) > abs(lateoffset)
  let lateoffset = flips[3]
end
let offsetps = offset*1e12
let hysteresisps = abs(flips[1] - flips[0])*1e12
let lateoffsetps = lateoffset*1e12
let latehysteresisps = abs(flips[3] - flips[2])*1e12
let resolvens = resolution[0]*1e9
let lateresolvens = resolution[1]*1e9
let staticua = static*1e6
echo "detector_offset_ps = $&offsetps"
echo "detector_hysteresis_ps = $&hysteresisps"
echo "late_offset_ps = $&lateoffsetps"
echo "late_hysteresis_ps = $&latehysteresisps"
echo "resolve_ns = $&resolvens"
echo "late_resolve_ns = $&lateresolvens"
echo "static_ua = $&staticua"
.endc
.end
