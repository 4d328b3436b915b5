alpen-beam bridge on-resistance at the motional current
* ============================================================================
* bridge.spice  on-resistance of each bridge switch at 8 mA
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd      vdd      vss  {vdd}
Vddh     vddh     vss  {vddh}
Vss      vss      0    0

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------

* Copy 1 drives outp high and outn low, copy 2 the reverse. A load of 8 mA,
* the motional current, flows from the high output to the low one, so each
* switch that is on carries it.
Rhigh_1  vdd      in_a1  1k
Rlow_1   vss      in_b1  1k
Xbuf_a1  drive_a1 in_a1  vdd  vss  sg13g2_buf_2
Xbuf_b1  drive_b1 in_b1  vdd  vss  sg13g2_buf_2
Xdrv1    drive_a1 drive_b1 pa1 na1 pb1 nb1 vdd vddh vss gate_driver
Xbrg1    pa1 na1 pb1 nb1 outp1 outn1 vddh vss hbridge
Iload1   outp1    outn1  8m

Rlow_2   vss      in_a2  1k
Rhigh_2  vdd      in_b2  1k
Xbuf_a2  drive_a2 in_a2  vdd  vss  sg13g2_buf_2
Xbuf_b2  drive_b2 in_b2  vdd  vss  sg13g2_buf_2
Xdrv2    drive_a2 drive_b2 pa2 na2 pb2 nb2 vdd vddh vss gate_driver
Xbrg2    pa2 na2 pb2 nb2 outp2 outn2 vddh vss hbridge
Iload2   outn2    outp2  8m

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A transient settles the shifter latches, where an operating point alone
* could leave them balanced.
.control
set num_threads=1
save v(outp1) v(outn1) v(outp2) v(outn2) v(vddh)
tran 1n 200n
meas tran vp1 find v(outp1) at=200n
meas tran vn1 find v(outn1) at=200n
meas tran vp2 find v(outp2) at=200n
meas tran vn2 find v(outn2) at=200n
meas tran vh  find v(vddh)  at=200n
let ron_pa_ohm = (vh - vp1) / 8m
let ron_nb_ohm = vn1 / 8m
let ron_pb_ohm = (vh - vn2) / 8m
let ron_na_ohm = vp2 / 8m
let ron_ohm = max(max(ron_pa_ohm, ron_pb_ohm), max(ron_na_ohm, ron_nb_ohm))
echo "ron_pa_ohm = $&ron_pa_ohm"
echo "ron_na_ohm = $&ron_na_ohm"
echo "ron_pb_ohm = $&ron_pb_ohm"
echo "ron_nb_ohm = $&ron_nb_ohm"
echo "ron_ohm = $&ron_ohm"
.endc

.end
