alpen-beam gate driver and bridge through supply power-up
* ============================================================================
* driver_powerup.spice  gate drive held low through both supply orders
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Three copies of the driver run side by side: vddh ramped before vdd (1),
* vdd before vddh (2), and vddh before vdd with a fast ramp (3). The drive
* inputs are released at 10 us and fire two periods.
Vss      vss      0    0
Vddh1    vddh1    vss  pwl(0 0  0.5u 0       2.5u {vddh}  1 {vddh})
Vdd1     vdd1     vss  pwl(0 0  5.0u 0       7.0u {vdd}   1 {vdd})
Vddh2    vddh2    vss  pwl(0 0  5.0u 0       7.0u {vddh}  1 {vddh})
Vdd2     vdd2     vss  pwl(0 0  0.5u 0       2.5u {vdd}   1 {vdd})
Vddh3    vddh3    vss  pwl(0 0  0.5u 0       0.7u {vddh}  1 {vddh})
Vdd3     vdd3     vss  pwl(0 0  5.0u 0       7.0u {vdd}   1 {vdd})

* ----------------------------------------------------------------------------
* Drive pattern
* ----------------------------------------------------------------------------

* Every copy's logic supply is up well before the inputs are released.
Vsrc_a   src_a    vss  pwl(0 0  10.000u 0  10.005u {vdd}  10.125u {vdd}  10.130u 0
+                          10.250u 0  10.255u {vdd}  10.375u {vdd}  10.380u 0)
Vsrc_b   src_b    vss  pwl(0 0  10.125u 0  10.130u {vdd}  10.250u {vdd}  10.255u 0
+                          10.375u 0  10.380u {vdd}  10.500u {vdd}  10.505u 0)

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------

Rsrc_a1  src_a    in_a1  1k
Rsrc_b1  src_b    in_b1  1k
Xbuf_a1  drive_a1 in_a1  vdd1  vss  sg13g2_buf_2
Xbuf_b1  drive_b1 in_b1  vdd1  vss  sg13g2_buf_2
Xdrv1    drive_a1 drive_b1 pa1 na1 pb1 nb1 vdd1 vddh1 vss gate_driver
Xbrg1    pa1 na1 pb1 nb1 outp1 outn1 vddh1 vss hbridge
Cclamp1  outp1    outn1  10p
Rmotion1 outp1    mot1a  500
Lmotion1 mot1a    mot1b  99.5u
Cmotion1 mot1b    outn1  15.9p

Rsrc_a2  src_a    in_a2  1k
Rsrc_b2  src_b    in_b2  1k
Xbuf_a2  drive_a2 in_a2  vdd2  vss  sg13g2_buf_2
Xbuf_b2  drive_b2 in_b2  vdd2  vss  sg13g2_buf_2
Xdrv2    drive_a2 drive_b2 pa2 na2 pb2 nb2 vdd2 vddh2 vss gate_driver
Xbrg2    pa2 na2 pb2 nb2 outp2 outn2 vddh2 vss hbridge
Cclamp2  outp2    outn2  10p
Rmotion2 outp2    mot2a  500
Lmotion2 mot2a    mot2b  99.5u
Cmotion2 mot2b    outn2  15.9p

Rsrc_a3  src_a    in_a3  1k
Rsrc_b3  src_b    in_b3  1k
Xbuf_a3  drive_a3 in_a3  vdd3  vss  sg13g2_buf_2
Xbuf_b3  drive_b3 in_b3  vdd3  vss  sg13g2_buf_2
Xdrv3    drive_a3 drive_b3 pa3 na3 pb3 nb3 vdd3 vddh3 vss gate_driver
Xbrg3    pa3 na3 pb3 nb3 outp3 outn3 vddh3 vss hbridge
Cclamp3  outp3    outn3  10p
Rmotion3 outp3    mot3a  500
Lmotion3 mot3a    mot3b  99.5u
Cmotion3 mot3b    outn3  15.9p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(pa1) v(na1) v(pb1) v(nb1) v(vddh1) v(pa2) v(na2) v(pb2) v(nb2) v(vddh2) v(pa3) v(na3) v(pb3) v(nb3) v(vddh3)
* The supplies ramp over 0.2 to 2 us and the gates follow them slowly, while
* every drive edge sets its own short steps, so a step limit of 5 ns holds.
* It halves the CPU time, and the pMOS gates dip toward turn-on by the same
* 0.10 to 0.23 V, within 1.2 mV of the run at 1 ns, at tt, ss_cold and ff_hot.
tran 1n 10.6u 0 5n

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata powerup_gates.txt v(pa1) v(na1) v(pb1) v(nb1) v(vddh1) v(pa2) v(na2) v(pb2) v(nb2) v(vddh2) v(pa3) v(na3) v(pb3) v(nb3) v(vddh3)
.endc

.end
