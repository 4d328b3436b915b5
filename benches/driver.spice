alpen-beam gate driver and bridge into the transducer
* ============================================================================
* driver.spice  gate-drive dead time and bridge output swing
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The gate driver has its own vdd source, so that its current is read alone.
Vdd      vdd      vss  {vdd}
Vdd_drv  vdd_drv  vss  {vdd}
Vddh     vddh     vss  {vddh}
Vss      vss      0    0

* ----------------------------------------------------------------------------
* Drive pattern
* ----------------------------------------------------------------------------

* Ten fired periods bring the transducer to steady state, then skipped
* periods (10 and 12) alternate with fired ones (11 and 13). Period k starts
* at 20 ns + k * 250 ns, A high in its first half and B in its second.
Vsrc_a  src_a  vss  pwl(
+ 0n 0  20n 0  25n {vdd}  145n {vdd}  150n 0  270n 0
+ 275n {vdd}  395n {vdd}  400n 0  520n 0  525n {vdd}  645n {vdd}
+ 650n 0  770n 0  775n {vdd}  895n {vdd}  900n 0  1020n 0
+ 1025n {vdd}  1145n {vdd}  1150n 0  1270n 0  1275n {vdd}  1395n {vdd}
+ 1400n 0  1520n 0  1525n {vdd}  1645n {vdd}  1650n 0  1770n 0
+ 1775n {vdd}  1895n {vdd}  1900n 0  2020n 0  2025n {vdd}  2145n {vdd}
+ 2150n 0  2270n 0  2275n {vdd}  2395n {vdd}  2400n 0  2770n 0
+ 2775n {vdd}  2895n {vdd}  2900n 0  3270n 0  3275n {vdd}  3395n {vdd}
+ 3400n 0
+ )
Vsrc_b  src_b  vss  pwl(
+ 0n 0  145n 0  150n {vdd}  270n {vdd}  275n 0  395n 0
+ 400n {vdd}  520n {vdd}  525n 0  645n 0  650n {vdd}  770n {vdd}
+ 775n 0  895n 0  900n {vdd}  1020n {vdd}  1025n 0  1145n 0
+ 1150n {vdd}  1270n {vdd}  1275n 0  1395n 0  1400n {vdd}  1520n {vdd}
+ 1525n 0  1645n 0  1650n {vdd}  1770n {vdd}  1775n 0  1895n 0
+ 1900n {vdd}  2020n {vdd}  2025n 0  2145n 0  2150n {vdd}  2270n {vdd}
+ 2275n 0  2395n 0  2400n {vdd}  2520n {vdd}  2525n 0  2895n 0
+ 2900n {vdd}  3020n {vdd}  3025n 0  3395n 0  3400n {vdd}  3520n {vdd}
+ 3525n 0
+ )

Rsrc_a   src_a    in_a  1k
Rsrc_b   src_b    in_b  1k
Xbuf_a   drive_a  in_a  vdd  vss  sg13g2_buf_2
Xbuf_b   drive_b  in_b  vdd  vss  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Gate driver, bridge and transducer
* ----------------------------------------------------------------------------

Xdriver  drive_a drive_b pa na pb nb vdd_drv vddh vss gate_driver
Xbridge  pa na pb nb outp outn vddh vss hbridge

* Butterworth-Van Dyke model, series resonance 4.0 MHz, Q 5
Cclamp   outp     outn  10p
Rmotion  outp     mot1  500
Lmotion  mot1     mot2  99.5u
Cmotion  mot2     outn  15.9p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(pa) v(na) v(pb) v(nb) v(outp) v(outn) v(vddh) i(vdd_drv) i(vdd)
* The edges set their own short steps, so the step limit holds only the
* stretches between them. 250 ps in place of 100 ps halves the time points
* and moves no dead time by more than 4 ps at any corner, where 50 ps moved
* one by 7 ps at tt.
tran 20p 3550n 0 250p

* mean 1.2 V currents over the ten fired periods
meas tran idd_driver_avg avg i(vdd_drv) from=20n to=2520n
meas tran idd_logic_avg  avg i(vdd)     from=20n to=2520n
let idd_driver_ua = -idd_driver_avg * 1e6
let idd_logic_ua  = -idd_logic_avg * 1e6
echo "idd_driver_ua = $&idd_driver_ua"
echo "idd_logic_ua = $&idd_logic_ua"

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata driver_gates.txt v(pa) v(na) v(pb) v(nb) v(outp) v(outn) v(vddh)
.endc

.end
