alpen-beam tap multiplexer: code skew, set against reset, falling tap edges
* ============================================================================
* tap_mux.spice  carrier edges of tap_mux over the eight codes
* ============================================================================

* Nine multiplexers, each with its own eight tap drivers: codes 0 to 7, and
* one more at code 0 whose taps 0 and 4 fall 3 ns late. Tap 4 rises when
* tap 0 falls, and tap 0 rises when tap 4 falls, so each late falling edge
* sits beside the rising edge that the other tree times.
* Each latch starts in the state that its first tap edge leaves (reset for
* codes 0 to 3, set for 4 to 7, whose reset tap comes first), so that
* period 1 is clean; the figures come from period 2, and the period from
* periods 1 and 2.

.param period = 250n
.param first  = 30n
.param step   = 31.25n
.param edge   = 1n
.param late   = 3n
.param stop_time = {first + 2*period - 20n}

* ----------------------------------------------------------------------------
* Supplies and tap sources
* ----------------------------------------------------------------------------

Vdd       vdd        0    {vdd}
* code 0's multiplexer has its own supply, for its current
Vddmux    vddmux     0    {vdd}

* 4 MHz square waves, tap j rising at first + j step, 1 ns edges, high for
* half a period

Vsrc0   src0   0   pulse(0 {vdd} {first+0*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc1   src1   0   pulse(0 {vdd} {first+1*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc2   src2   0   pulse(0 {vdd} {first+2*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc3   src3   0   pulse(0 {vdd} {first+3*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc4   src4   0   pulse(0 {vdd} {first+4*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc5   src5   0   pulse(0 {vdd} {first+5*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc6   src6   0   pulse(0 {vdd} {first+6*step-edge/2} {edge} {edge} {period/2-edge} {period})
Vsrc7   src7   0   pulse(0 {vdd} {first+7*step-edge/2} {edge} {edge} {period/2-edge} {period})
* tap 0 and tap 4 with the falling edge 3 ns late
Vsrc0late src0late 0   pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge+late} {period})
Vsrc4late src4late 0   pulse(0 {vdd} {first+4*step-edge/2} {edge} {edge} {period/2-edge+late} {period})

* ----------------------------------------------------------------------------
* Tap driver, as the delay line's tap buffer ends: 1 / 0.5 um, then 2 / 1 um
* ----------------------------------------------------------------------------
.subckt bench_tap_driver src tap vdd vss
Rin       src   in    1k
xpfirst   mid   in    vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xnfirst   mid   in    vss  vss sg13_lv_nmos w=0.5u l=0.13u
xpsecond  tap   mid   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xnsecond  tap   mid   vss  vss sg13_lv_nmos w=1u   l=0.13u
.ends bench_tap_driver

* ----------------------------------------------------------------------------
* Multiplexers, each loaded as skip_gen loads the carrier
* ----------------------------------------------------------------------------

* phase pins through 1 kohm from the rails
Vhigh     high       0    {vdd}

* code 0
xdrv0_0  src0  t0_0  vdd 0 bench_tap_driver
xdrv0_1  src1  t0_1  vdd 0 bench_tap_driver
xdrv0_2  src2  t0_2  vdd 0 bench_tap_driver
xdrv0_3  src3  t0_3  vdd 0 bench_tap_driver
xdrv0_4  src4  t0_4  vdd 0 bench_tap_driver
xdrv0_5  src5  t0_5  vdd 0 bench_tap_driver
xdrv0_6  src6  t0_6  vdd 0 bench_tap_driver
xdrv0_7  src7  t0_7  vdd 0 bench_tap_driver
Rph0_0  0  ph0_0  1k
Rph0_1  0  ph0_1  1k
Rph0_2  0  ph0_2  1k
xmux0  t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_7
+ ph0_0 ph0_1 ph0_2 carrier0 vddmux 0 tap_mux
xload0  clk0  carrier0  vdd 0  sg13g2_buf_2
xwire0  carrier0  0  cparasitic c=10f
.ic v(xmux0.q)=0 v(xmux0.qn)={vdd}

* code 1
xdrv1_0  src0  t1_0  vdd 0 bench_tap_driver
xdrv1_1  src1  t1_1  vdd 0 bench_tap_driver
xdrv1_2  src2  t1_2  vdd 0 bench_tap_driver
xdrv1_3  src3  t1_3  vdd 0 bench_tap_driver
xdrv1_4  src4  t1_4  vdd 0 bench_tap_driver
xdrv1_5  src5  t1_5  vdd 0 bench_tap_driver
xdrv1_6  src6  t1_6  vdd 0 bench_tap_driver
xdrv1_7  src7  t1_7  vdd 0 bench_tap_driver
Rph1_0  high  ph1_0  1k
Rph1_1  0  ph1_1  1k
Rph1_2  0  ph1_2  1k
xmux1  t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7
+ ph1_0 ph1_1 ph1_2 carrier1 vdd 0 tap_mux
xload1  clk1  carrier1  vdd 0  sg13g2_buf_2
xwire1  carrier1  0  cparasitic c=10f
.ic v(xmux1.q)=0 v(xmux1.qn)={vdd}

* code 2
xdrv2_0  src0  t2_0  vdd 0 bench_tap_driver
xdrv2_1  src1  t2_1  vdd 0 bench_tap_driver
xdrv2_2  src2  t2_2  vdd 0 bench_tap_driver
xdrv2_3  src3  t2_3  vdd 0 bench_tap_driver
xdrv2_4  src4  t2_4  vdd 0 bench_tap_driver
xdrv2_5  src5  t2_5  vdd 0 bench_tap_driver
xdrv2_6  src6  t2_6  vdd 0 bench_tap_driver
xdrv2_7  src7  t2_7  vdd 0 bench_tap_driver
Rph2_0  0  ph2_0  1k
Rph2_1  high  ph2_1  1k
Rph2_2  0  ph2_2  1k
xmux2  t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7
+ ph2_0 ph2_1 ph2_2 carrier2 vdd 0 tap_mux
xload2  clk2  carrier2  vdd 0  sg13g2_buf_2
xwire2  carrier2  0  cparasitic c=10f
.ic v(xmux2.q)=0 v(xmux2.qn)={vdd}

* code 3
xdrv3_0  src0  t3_0  vdd 0 bench_tap_driver
xdrv3_1  src1  t3_1  vdd 0 bench_tap_driver
xdrv3_2  src2  t3_2  vdd 0 bench_tap_driver
xdrv3_3  src3  t3_3  vdd 0 bench_tap_driver
xdrv3_4  src4  t3_4  vdd 0 bench_tap_driver
xdrv3_5  src5  t3_5  vdd 0 bench_tap_driver
xdrv3_6  src6  t3_6  vdd 0 bench_tap_driver
xdrv3_7  src7  t3_7  vdd 0 bench_tap_driver
Rph3_0  high  ph3_0  1k
Rph3_1  high  ph3_1  1k
Rph3_2  0  ph3_2  1k
xmux3  t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7
+ ph3_0 ph3_1 ph3_2 carrier3 vdd 0 tap_mux
xload3  clk3  carrier3  vdd 0  sg13g2_buf_2
xwire3  carrier3  0  cparasitic c=10f
.ic v(xmux3.q)=0 v(xmux3.qn)={vdd}

* code 4
xdrv4_0  src0  t4_0  vdd 0 bench_tap_driver
xdrv4_1  src1  t4_1  vdd 0 bench_tap_driver
xdrv4_2  src2  t4_2  vdd 0 bench_tap_driver
xdrv4_3  src3  t4_3  vdd 0 bench_tap_driver
xdrv4_4  src4  t4_4  vdd 0 bench_tap_driver
xdrv4_5  src5  t4_5  vdd 0 bench_tap_driver
xdrv4_6  src6  t4_6  vdd 0 bench_tap_driver
xdrv4_7  src7  t4_7  vdd 0 bench_tap_driver
Rph4_0  0  ph4_0  1k
Rph4_1  0  ph4_1  1k
Rph4_2  high  ph4_2  1k
xmux4  t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7
+ ph4_0 ph4_1 ph4_2 carrier4 vdd 0 tap_mux
xload4  clk4  carrier4  vdd 0  sg13g2_buf_2
xwire4  carrier4  0  cparasitic c=10f
.ic v(xmux4.q)={vdd} v(xmux4.qn)=0

* code 5
xdrv5_0  src0  t5_0  vdd 0 bench_tap_driver
xdrv5_1  src1  t5_1  vdd 0 bench_tap_driver
xdrv5_2  src2  t5_2  vdd 0 bench_tap_driver
xdrv5_3  src3  t5_3  vdd 0 bench_tap_driver
xdrv5_4  src4  t5_4  vdd 0 bench_tap_driver
xdrv5_5  src5  t5_5  vdd 0 bench_tap_driver
xdrv5_6  src6  t5_6  vdd 0 bench_tap_driver
xdrv5_7  src7  t5_7  vdd 0 bench_tap_driver
Rph5_0  high  ph5_0  1k
Rph5_1  0  ph5_1  1k
Rph5_2  high  ph5_2  1k
xmux5  t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t5_7
+ ph5_0 ph5_1 ph5_2 carrier5 vdd 0 tap_mux
xload5  clk5  carrier5  vdd 0  sg13g2_buf_2
xwire5  carrier5  0  cparasitic c=10f
.ic v(xmux5.q)={vdd} v(xmux5.qn)=0

* code 6
xdrv6_0  src0  t6_0  vdd 0 bench_tap_driver
xdrv6_1  src1  t6_1  vdd 0 bench_tap_driver
xdrv6_2  src2  t6_2  vdd 0 bench_tap_driver
xdrv6_3  src3  t6_3  vdd 0 bench_tap_driver
xdrv6_4  src4  t6_4  vdd 0 bench_tap_driver
xdrv6_5  src5  t6_5  vdd 0 bench_tap_driver
xdrv6_6  src6  t6_6  vdd 0 bench_tap_driver
xdrv6_7  src7  t6_7  vdd 0 bench_tap_driver
Rph6_0  0  ph6_0  1k
Rph6_1  high  ph6_1  1k
Rph6_2  high  ph6_2  1k
xmux6  t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 t6_7
+ ph6_0 ph6_1 ph6_2 carrier6 vdd 0 tap_mux
xload6  clk6  carrier6  vdd 0  sg13g2_buf_2
xwire6  carrier6  0  cparasitic c=10f
.ic v(xmux6.q)={vdd} v(xmux6.qn)=0

* code 7
xdrv7_0  src0  t7_0  vdd 0 bench_tap_driver
xdrv7_1  src1  t7_1  vdd 0 bench_tap_driver
xdrv7_2  src2  t7_2  vdd 0 bench_tap_driver
xdrv7_3  src3  t7_3  vdd 0 bench_tap_driver
xdrv7_4  src4  t7_4  vdd 0 bench_tap_driver
xdrv7_5  src5  t7_5  vdd 0 bench_tap_driver
xdrv7_6  src6  t7_6  vdd 0 bench_tap_driver
xdrv7_7  src7  t7_7  vdd 0 bench_tap_driver
Rph7_0  high  ph7_0  1k
Rph7_1  high  ph7_1  1k
Rph7_2  high  ph7_2  1k
xmux7  t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 t7_6 t7_7
+ ph7_0 ph7_1 ph7_2 carrier7 vdd 0 tap_mux
xload7  clk7  carrier7  vdd 0  sg13g2_buf_2
xwire7  carrier7  0  cparasitic c=10f
.ic v(xmux7.q)={vdd} v(xmux7.qn)=0

* code 0, taps 0 and 4 falling 3 ns late
xdrvs_0  src0late  ts_0  vdd 0 bench_tap_driver
xdrvs_1  src1  ts_1  vdd 0 bench_tap_driver
xdrvs_2  src2  ts_2  vdd 0 bench_tap_driver
xdrvs_3  src3  ts_3  vdd 0 bench_tap_driver
xdrvs_4  src4late  ts_4  vdd 0 bench_tap_driver
xdrvs_5  src5  ts_5  vdd 0 bench_tap_driver
xdrvs_6  src6  ts_6  vdd 0 bench_tap_driver
xdrvs_7  src7  ts_7  vdd 0 bench_tap_driver
Rphs_0  0  phs_0  1k
Rphs_1  0  phs_1  1k
Rphs_2  0  phs_2  1k
xmuxs  ts_0 ts_1 ts_2 ts_3 ts_4 ts_5 ts_6 ts_7
+ phs_0 phs_1 phs_2 carriers vdd 0 tap_mux
xloads  clks  carriers  vdd 0  sg13g2_buf_2
xwires  carriers  0  cparasitic c=10f
.ic v(xmuxs.q)=0 v(xmuxs.qn)={vdd}


* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.save v(vdd) v(carrier0) v(carrier1) v(carrier2) v(carrier3) v(carrier4) v(carrier5) v(carrier6)
+ v(carrier7) v(carriers) v(t0_0) v(t0_4) v(t1_1) v(t1_5) v(t2_2) v(t2_6) v(t3_3) v(t3_7) v(t4_4) v(t4_0) v(t5_5) v(t5_1)
+ v(t6_6) v(t6_2) v(t7_7) v(t7_3) v(ts_0) v(ts_4) v(xmux0.set_n) v(xmux0.reset_n) i(vddmux)
.tran 0.1n {stop_time} 0 1n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* each code's tap and carrier edges in periods 1 and 2 (from 5 ns before the tap edge)
meas tran tr0_1 when v(t0_0)=$&half rise=1 td=25.0n
meas tran cr0_1 when v(carrier0)=$&half rise=1 td=25.0n
meas tran tf0_1 when v(t0_4)=$&half rise=1 td=150.0n
meas tran cf0_1 when v(carrier0)=$&half fall=1 td=150.0n
meas tran tr0_2 when v(t0_0)=$&half rise=1 td=275.0n
meas tran cr0_2 when v(carrier0)=$&half rise=1 td=275.0n
meas tran tf0_2 when v(t0_4)=$&half rise=1 td=400.0n
meas tran cf0_2 when v(carrier0)=$&half fall=1 td=400.0n
meas tran tr1_1 when v(t1_1)=$&half rise=1 td=56.25n
meas tran cr1_1 when v(carrier1)=$&half rise=1 td=56.25n
meas tran tf1_1 when v(t1_5)=$&half rise=1 td=181.25n
meas tran cf1_1 when v(carrier1)=$&half fall=1 td=181.25n
meas tran tr1_2 when v(t1_1)=$&half rise=1 td=306.25n
meas tran cr1_2 when v(carrier1)=$&half rise=1 td=306.25n
meas tran tf1_2 when v(t1_5)=$&half rise=1 td=431.25n
meas tran cf1_2 when v(carrier1)=$&half fall=1 td=431.25n
meas tran tr2_1 when v(t2_2)=$&half rise=1 td=87.5n
meas tran cr2_1 when v(carrier2)=$&half rise=1 td=87.5n
meas tran tf2_1 when v(t2_6)=$&half rise=1 td=212.5n
meas tran cf2_1 when v(carrier2)=$&half fall=1 td=212.5n
meas tran tr2_2 when v(t2_2)=$&half rise=1 td=337.5n
meas tran cr2_2 when v(carrier2)=$&half rise=1 td=337.5n
meas tran tf2_2 when v(t2_6)=$&half rise=1 td=462.5n
meas tran cf2_2 when v(carrier2)=$&half fall=1 td=462.5n
meas tran tr3_1 when v(t3_3)=$&half rise=1 td=118.75n
meas tran cr3_1 when v(carrier3)=$&half rise=1 td=118.75n
meas tran tf3_1 when v(t3_7)=$&half rise=1 td=243.75n
meas tran cf3_1 when v(carrier3)=$&half fall=1 td=243.75n
meas tran tr3_2 when v(t3_3)=$&half rise=1 td=368.75n
meas tran cr3_2 when v(carrier3)=$&half rise=1 td=368.75n
meas tran tf3_2 when v(t3_7)=$&half rise=1 td=493.75n
meas tran cf3_2 when v(carrier3)=$&half fall=1 td=493.75n
meas tran tr4_1 when v(t4_4)=$&half rise=1 td=150.0n
meas tran cr4_1 when v(carrier4)=$&half rise=1 td=150.0n
meas tran tf4_1 when v(t4_0)=$&half rise=1 td=25.0n
meas tran cf4_1 when v(carrier4)=$&half fall=1 td=25.0n
meas tran tr4_2 when v(t4_4)=$&half rise=1 td=400.0n
meas tran cr4_2 when v(carrier4)=$&half rise=1 td=400.0n
meas tran tf4_2 when v(t4_0)=$&half rise=1 td=275.0n
meas tran cf4_2 when v(carrier4)=$&half fall=1 td=275.0n
meas tran tr5_1 when v(t5_5)=$&half rise=1 td=181.25n
meas tran cr5_1 when v(carrier5)=$&half rise=1 td=181.25n
meas tran tf5_1 when v(t5_1)=$&half rise=1 td=56.25n
meas tran cf5_1 when v(carrier5)=$&half fall=1 td=56.25n
meas tran tr5_2 when v(t5_5)=$&half rise=1 td=431.25n
meas tran cr5_2 when v(carrier5)=$&half rise=1 td=431.25n
meas tran tf5_2 when v(t5_1)=$&half rise=1 td=306.25n
meas tran cf5_2 when v(carrier5)=$&half fall=1 td=306.25n
meas tran tr6_1 when v(t6_6)=$&half rise=1 td=212.5n
meas tran cr6_1 when v(carrier6)=$&half rise=1 td=212.5n
meas tran tf6_1 when v(t6_2)=$&half rise=1 td=87.5n
meas tran cf6_1 when v(carrier6)=$&half fall=1 td=87.5n
meas tran tr6_2 when v(t6_6)=$&half rise=1 td=462.5n
meas tran cr6_2 when v(carrier6)=$&half rise=1 td=462.5n
meas tran tf6_2 when v(t6_2)=$&half rise=1 td=337.5n
meas tran cf6_2 when v(carrier6)=$&half fall=1 td=337.5n
meas tran tr7_1 when v(t7_7)=$&half rise=1 td=243.75n
meas tran cr7_1 when v(carrier7)=$&half rise=1 td=243.75n
meas tran tf7_1 when v(t7_3)=$&half rise=1 td=118.75n
meas tran cf7_1 when v(carrier7)=$&half fall=1 td=118.75n
meas tran tr7_2 when v(t7_7)=$&half rise=1 td=493.75n
meas tran cr7_2 when v(carrier7)=$&half rise=1 td=493.75n
meas tran tf7_2 when v(t7_3)=$&half rise=1 td=368.75n
meas tran cf7_2 when v(carrier7)=$&half fall=1 td=368.75n
meas tran trs_1 when v(ts_0)=$&half rise=1 td=25.0n
meas tran crs_1 when v(carriers)=$&half rise=1 td=25.0n
meas tran tfs_1 when v(ts_4)=$&half rise=1 td=150.0n
meas tran cfs_1 when v(carriers)=$&half fall=1 td=150.0n
meas tran trs_2 when v(ts_0)=$&half rise=1 td=275.0n
meas tran crs_2 when v(carriers)=$&half rise=1 td=275.0n
meas tran tfs_2 when v(ts_4)=$&half rise=1 td=400.0n
meas tran cfs_2 when v(carriers)=$&half fall=1 td=400.0n

* delays of both carrier edges in period 2, and their spread over the codes
let rise_delay = vector(8)
let fall_delay = vector(8)
let rise_delay[0] = cr0_2 - tr0_2
let fall_delay[0] = cf0_2 - tf0_2
let rise_delay[1] = cr1_2 - tr1_2
let fall_delay[1] = cf1_2 - tf1_2
let rise_delay[2] = cr2_2 - tr2_2
let fall_delay[2] = cf2_2 - tf2_2
let rise_delay[3] = cr3_2 - tr3_2
let fall_delay[3] = cf3_2 - tf3_2
let rise_delay[4] = cr4_2 - tr4_2
let fall_delay[4] = cf4_2 - tf4_2
let rise_delay[5] = cr5_2 - tr5_2
let fall_delay[5] = cf5_2 - tf5_2
let rise_delay[6] = cr6_2 - tr6_2
let fall_delay[6] = cf6_2 - tf6_2
let rise_delay[7] = cr7_2 - tr7_2
let fall_delay[7] = cf7_2 - tf7_2
let rise_skew_ps = (maximum(rise_delay) - minimum(rise_delay)) * 1e12
let fall_skew_ps = (maximum(fall_delay) - minimum(fall_delay)) * 1e12
let code_skew_ps = rise_skew_ps
if fall_skew_ps > rise_skew_ps
  let code_skew_ps = fall_skew_ps
end
let set_reset = abs(rise_delay - fall_delay)
let set_reset_skew_ps = maximum(set_reset) * 1e12
let rise_delay_ps = mean(rise_delay) * 1e12
let fall_delay_ps = mean(fall_delay) * 1e12

* carrier edges moved by the late falling edges, against code 0
let shift = vector(4)
let shift[0] = abs(crs_1 - cr0_1)
let shift[1] = abs(cfs_1 - cf0_1)
let shift[2] = abs(crs_2 - cr0_2)
let shift[3] = abs(cfs_2 - cf0_2)
let falling_shift_ns = maximum(shift) * 1e9

* carrier period from period 1 to 2 against its tap's, taken on each
* latch's second toggle (the first after its .ic start runs up to 10 ps
* slow, as the stack nodes of the latch start from the operating point)
let jitter = vector(9)
let jitter[0] = abs((cf0_2 - cf0_1) - (tf0_2 - tf0_1))
let jitter[1] = abs((cf1_2 - cf1_1) - (tf1_2 - tf1_1))
let jitter[2] = abs((cf2_2 - cf2_1) - (tf2_2 - tf2_1))
let jitter[3] = abs((cf3_2 - cf3_1) - (tf3_2 - tf3_1))
let jitter[4] = abs((cr4_2 - cr4_1) - (tr4_2 - tr4_1))
let jitter[5] = abs((cr5_2 - cr5_1) - (tr5_2 - tr5_1))
let jitter[6] = abs((cr6_2 - cr6_1) - (tr6_2 - tr6_1))
let jitter[7] = abs((cr7_2 - cr7_1) - (tr7_2 - tr7_1))
let jitter[8] = abs((cfs_2 - cfs_1) - (tfs_2 - tfs_1))
let period_jitter_ps = maximum(jitter) * 1e12

* set and reset pulses of code 0, period 2
meas tran set_from   when v(xmux0.set_n)=$&half fall=1 td=275.0n
meas tran set_to     when v(xmux0.set_n)=$&half rise=1 td=275.0n
meas tran reset_from when v(xmux0.reset_n)=$&half fall=1 td=400.0n
meas tran reset_to   when v(xmux0.reset_n)=$&half rise=1 td=400.0n
let set_pulse_ns   = (set_to - set_from) * 1e9
let reset_pulse_ns = (reset_to - reset_from) * 1e9

* supply current of code 0's multiplexer over the 250 ns before the end
meas tran mux_current avg i(vddmux) from=260.0n to=510.0n
let mux_idd_ua = -mux_current * 1e6

echo "code_skew_ps = $&code_skew_ps"
echo "rise_skew_ps = $&rise_skew_ps"
echo "fall_skew_ps = $&fall_skew_ps"
echo "set_reset_skew_ps = $&set_reset_skew_ps"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "falling_shift_ns = $&falling_shift_ns"
echo "set_pulse_ns = $&set_pulse_ns"
echo "reset_pulse_ns = $&reset_pulse_ns"
echo "period_jitter_ps = $&period_jitter_ps"
echo "mux_idd_ua = $&mux_idd_ua"
.endc

.end
