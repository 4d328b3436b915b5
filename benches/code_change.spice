alpen-beam phase code changed while firing has ended
* ============================================================================
* code_change.spice  code changes after en falls, tap_mux to bridge
* ============================================================================

.param period       = 250n
.param first        = 30n
.param step         = 31.25n
.param tap_edge     = 1n
.param edge         = 5n
.param delay_0_to_4 = 0.6375n
.param delay_4_to_7 = 1n
.param delay_7_to_0 = 1n
.param max_step     = 0.5n

* fire_en falls on a ref falling edge, as cal_ctrl moves it, and ref falls
* 93.75 ns after tap 0 rises (tap 0 is one stage behind ref). cal_ctrl passes
* en through two flip-flops, so en fell one period before at the latest.
.param fire_off     = {first + 93.75n}

* The code changes after en has been low for 6 periods, so first just after
* the tap 0 rising edge of period 6, and once a period after that. Each pin
* ramp has its middle the change's delay after the tap 0 edge.
*
* The pulse that a change cuts short is shortest when the change comes just
* late enough for the tap 0 edge to act first. At tt that delay lies between
* 0.625 and 0.6375 ns for 0 to 4 and between 0.9875 and 1 ns for 4 to 7, and
* 12.5 ps earlier the change adds no pulse at all. Both delays sit at the
* late end of these spans, and the rows of the other corners set the delays
* found there. 7 to 0 gives about 32 ns from 0.3 to 1 ns.
.param period6      = {first + 6*period}
.param period7      = {first + 7*period}
.param period8      = {first + 8*period}
.param stop_time    = {first + 9*period + 10n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd      vdd      vss  {vdd}
Vddh     vddh     vss  {vddh}
Vss      vss      0    0

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------

* 4 MHz square waves, tap j rising at first + j step, 1 ns edges, each
* through the end of the delay line's tap buffer
.subckt bench_tap_driver src tap vdd vss
Rin       src   in    1k
xpfirst   mid   in    vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xnfirst   mid   in    vss  vss sg13_lv_nmos w=0.5u l=0.13u
xpsecond  tap   mid   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xnsecond  tap   mid   vss  vss sg13_lv_nmos w=1u   l=0.13u
.ends bench_tap_driver

Vsrc0   src0   vss  pulse(0 {vdd} {first+0*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc1   src1   vss  pulse(0 {vdd} {first+1*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc2   src2   vss  pulse(0 {vdd} {first+2*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc3   src3   vss  pulse(0 {vdd} {first+3*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc4   src4   vss  pulse(0 {vdd} {first+4*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc5   src5   vss  pulse(0 {vdd} {first+5*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc6   src6   vss  pulse(0 {vdd} {first+6*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsrc7   src7   vss  pulse(0 {vdd} {first+7*step-tap_edge/2} {tap_edge} {tap_edge} {period/2-tap_edge} {period})

Xdrive0  src0  tap0  vdd vss  bench_tap_driver
Xdrive1  src1  tap1  vdd vss  bench_tap_driver
Xdrive2  src2  tap2  vdd vss  bench_tap_driver
Xdrive3  src3  tap3  vdd vss  bench_tap_driver
Xdrive4  src4  tap4  vdd vss  bench_tap_driver
Xdrive5  src5  tap5  vdd vss  bench_tap_driver
Xdrive6  src6  tap6  vdd vss  bench_tap_driver
Xdrive7  src7  tap7  vdd vss  bench_tap_driver

* ----------------------------------------------------------------------------
* Logic pins
* ----------------------------------------------------------------------------

* codes 0, 4, 7 and 0: the only change on the last tree level, one on the
* first two levels, and one on all three; phase0 and phase1 change together
Vphase01  phase01_source  vss  pwl(0 0
+   {period7+delay_4_to_7-edge/2} 0      {period7+delay_4_to_7+edge/2} {vdd}
+   {period8+delay_7_to_0-edge/2} {vdd}  {period8+delay_7_to_0+edge/2} 0)
Vphase2   phase2_source   vss  pwl(0 0
+   {period6+delay_0_to_4-edge/2} 0      {period6+delay_0_to_4+edge/2} {vdd}
+   {period8+delay_7_to_0-edge/2} {vdd}  {period8+delay_7_to_0+edge/2} 0)
Rphase0   phase01_source  phase0  1k
Rphase1   phase01_source  phase1  1k
Rphase2   phase2_source   phase2  1k

* fire_en high, then low to the end
Vfire     fire_source  vss  pwl(0 {vdd}  {fire_off-edge/2} {vdd}  {fire_off+edge/2} 0)
Rfire     fire_source  fire_in  1k
Xfire     fire_en      fire_in  vdd  vss  sg13g2_buf_1

* rst_n high throughout, skip level 0
Vreset    reset_source  vss  {vdd}
Rreset    reset_source  rst_n  1k
Rskip0    vss  skip0  1k
Rskip1    vss  skip1  1k
Rskip2    vss  skip2  1k

* ----------------------------------------------------------------------------
* Fire path and transducer
* ----------------------------------------------------------------------------

Xmux      tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+         carrier vdd vss tap_mux
Xskip     carrier fire_en rst_n skip0 skip1 skip2 drive_a drive_b vdd vss skip_gen
Xdriver   drive_a drive_b pa na pb nb vdd vddh vss gate_driver
Xbridge   pa na pb nb outp outn vddh vss hbridge

* wire loads between blocks, as in the channel
Xw_carrier  carrier  vss  cparasitic c=10f
Xw_fire     fire_en  vss  cparasitic c=10f
Xw_drive_a  drive_a  vss  cparasitic c=10f
Xw_drive_b  drive_b  vss  cparasitic c=10f
Xw_outp     outp     vss  cparasitic c=50f
Xw_outn     outn     vss  cparasitic c=50f

* Butterworth-Van Dyke model, series resonance 4.0 MHz, Q 5
Cclamp    outp  outn  10p
Rmotion   outp  mot1  500
Lmotion   mot1  mot2  99.5u
Cmotion   mot2  outn  15.9p

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

* The carrier latch starts reset, as tap 0's first edge sets it at code 0.
* skip_gen starts as it stands between two fired periods at level 0: reset
* and fire enable through, the LFSR at its seed 0001 (bit 0 stored inverted)
* and gate_a set. The carrier starts low, so the flip-flops that it clocks
* hold their slave latches (net5, complement net2), and gate_a, clocked by
* its complement, holds its master (net4, complement net6).
.ic v(xmux.q)=0 v(xmux.qn)={vdd}
.ic v(xskip.xreset_meta.net5)={vdd}  v(xskip.xreset_meta.net2)=0
.ic v(xskip.xreset_sync.net5)={vdd}  v(xskip.xreset_sync.net2)=0
.ic v(xskip.xfire_meta.net5)={vdd}   v(xskip.xfire_meta.net2)=0
.ic v(xskip.xfire_sync.net5)={vdd}   v(xskip.xfire_sync.net2)=0
.ic v(xskip.xlfsr0.net5)=0           v(xskip.xlfsr0.net2)={vdd}
.ic v(xskip.xlfsr1.net5)=0           v(xskip.xlfsr1.net2)={vdd}
.ic v(xskip.xlfsr2.net5)=0           v(xskip.xlfsr2.net2)={vdd}
.ic v(xskip.xlfsr3.net5)=0           v(xskip.xlfsr3.net2)={vdd}
.ic v(xskip.xgate_a.net4)={vdd}      v(xskip.xgate_a.net6)=0
.ic v(xskip.xgate_b.net5)=0          v(xskip.xgate_b.net2)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vdd) v(vddh) v(tap0) v(fire_en) v(phase0) v(phase1) v(phase2)
+     v(carrier) v(drive_a) v(drive_b) v(pa) v(na) v(pb) v(nb)
.tran 20p {stop_time} 0 {max_step}

.control
set num_threads=1
run

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata code_change.txt v(vdd) v(vddh) v(tap0) v(fire_en) v(phase0) v(phase1) v(phase2)
+ v(carrier) v(drive_a) v(drive_b) v(pa) v(na) v(pb) v(nb)
.endc

.end
