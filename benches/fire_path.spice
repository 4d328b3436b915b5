alpen-beam fire path reset while firing
* ============================================================================
* fire_path.spice  rst_n asserted mid A half, gate edges after it
* ============================================================================

.param period    = 250n
.param first     = 20n
.param release   = 100n
.param reset_at  = {first + 9.25*period}
.param stop_time = {reset_at + 3*period}
.param ref_edge  = 2n
.param edge      = 5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd      vdd      vss  {vdd}
Vddh     vddh     vss  {vddh}
Vss      vss      0    0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* carrier at 4 MHz, 50 ohm and 2 ns edges, first rising edge at 20 ns
Vcarrier  carrier_source  vss  pulse(0 {vdd} {first-ref_edge/2} {ref_edge} {ref_edge}
+                                    {period/2-ref_edge} {period})
Rcarrier  carrier_source  carrier_in  50
Xcarrier  carrier         carrier_in  vdd  vss  sg13g2_buf_2

* fire_en high throughout, held off by the reset synchroniser until release
Vfire     fire_source  vss  {vdd}
Rfire     fire_source  fire_in  1k
Xfire     fire_en      fire_in  vdd  vss  sg13g2_buf_1

* The reset is released before carrier edge 1, so A halves fire from period 5
* on. rst_n crosses half vdd at 2332.5 ns, the middle of the A half of
* period 9, and stays low to the end.
Vreset    reset_source  vss  pwl(0 0  {release} 0  {release+edge} {vdd}
+                                {reset_at-edge/2} {vdd}  {reset_at+edge/2} 0)
Rreset    reset_source  rst_n  1k

* skip level 0, every period fires
Rskip0    vss  skip0  1k
Rskip1    vss  skip1  1k
Rskip2    vss  skip2  1k

* ----------------------------------------------------------------------------
* Fire path and transducer
* ----------------------------------------------------------------------------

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
* Run
* ----------------------------------------------------------------------------

.save v(vdd) v(vddh) v(carrier) v(rst_n) v(drive_a) v(drive_b)
+     v(pa) v(na) v(pb) v(nb) v(outp) v(outn)
+     v(xskip.reset_c_n) v(xskip.gate_a) v(xskip.gate_b)
.tran 20p {stop_time} 0 100p

.control
set num_threads=1
run

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata fire_path_gates.txt v(vdd) v(vddh) v(carrier) v(rst_n) v(drive_a) v(drive_b)
+ v(pa) v(na) v(pb) v(nb) v(outp) v(outn)
+ v(xskip.reset_c_n) v(xskip.gate_a) v(xskip.gate_b)
.endc

.end
