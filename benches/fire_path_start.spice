alpen-beam fire path started with every flip-flop at 1 under reset
* ============================================================================
* fire_path_start.spice  skip_gen flip-flops at 1 while rst_n is low
* ============================================================================

.param period       = 250n
.param first        = 60n
.param stop_time    = {first + 2.5*period}
.param ref_edge     = 2n
.param carrier_high = 1
* Under reset only the carrier and the first return to rest switch, so a
* longer step limit saves time; the edges keep their own short steps.
.param max_step     = 2n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd      vdd      vss  {vdd}
Vddh     vddh     vss  {vddh}
Vss      vss      0    0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* carrier at 4 MHz, 50 ohm and 2 ns edges, first edge at 60 ns. It starts
* high (an A half, leg A driven) with carrier_high = 1, low (a B half, leg B
* driven) with carrier_high = 0.
Vcarrier  carrier_source  vss  pulse({vdd*carrier_high} {vdd*(1-carrier_high)}
+                                    {first-ref_edge/2} {ref_edge} {ref_edge}
+                                    {period/2-ref_edge} {period})
Rcarrier  carrier_source  carrier_in  50
Xcarrier  carrier         carrier_in  vdd  vss  sg13g2_buf_2

* fire_en high throughout
Vfire     fire_source  vss  {vdd}
Rfire     fire_source  fire_in  1k
Xfire     fire_en      fire_in  vdd  vss  sg13g2_buf_1

* rst_n low throughout
Vreset    reset_source  vss  0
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
* Start state
* ----------------------------------------------------------------------------

* Every flip-flop of skip_gen starts at 1 in both latches, against the reset
* that holds them. The operating point keeps these nodes, so the drive of the
* carrier's half starts high. net4 and net5 are the master and slave outputs,
* net6 and net2 their complements.
.ic v(xskip.xreset_meta.net4)={vdd}  v(xskip.xreset_meta.net6)=0
+   v(xskip.xreset_meta.net5)={vdd}  v(xskip.xreset_meta.net2)=0
.ic v(xskip.xreset_sync.net4)={vdd}  v(xskip.xreset_sync.net6)=0
+   v(xskip.xreset_sync.net5)={vdd}  v(xskip.xreset_sync.net2)=0
.ic v(xskip.xfire_meta.net4)={vdd}   v(xskip.xfire_meta.net6)=0
+   v(xskip.xfire_meta.net5)={vdd}   v(xskip.xfire_meta.net2)=0
.ic v(xskip.xfire_sync.net4)={vdd}   v(xskip.xfire_sync.net6)=0
+   v(xskip.xfire_sync.net5)={vdd}   v(xskip.xfire_sync.net2)=0
.ic v(xskip.xlfsr0.net4)={vdd}       v(xskip.xlfsr0.net6)=0
+   v(xskip.xlfsr0.net5)={vdd}       v(xskip.xlfsr0.net2)=0
.ic v(xskip.xlfsr1.net4)={vdd}       v(xskip.xlfsr1.net6)=0
+   v(xskip.xlfsr1.net5)={vdd}       v(xskip.xlfsr1.net2)=0
.ic v(xskip.xlfsr2.net4)={vdd}       v(xskip.xlfsr2.net6)=0
+   v(xskip.xlfsr2.net5)={vdd}       v(xskip.xlfsr2.net2)=0
.ic v(xskip.xlfsr3.net4)={vdd}       v(xskip.xlfsr3.net6)=0
+   v(xskip.xlfsr3.net5)={vdd}       v(xskip.xlfsr3.net2)=0
.ic v(xskip.xgate_a.net4)={vdd}      v(xskip.xgate_a.net6)=0
+   v(xskip.xgate_a.net5)={vdd}      v(xskip.xgate_a.net2)=0
.ic v(xskip.xgate_b.net4)={vdd}      v(xskip.xgate_b.net6)=0
+   v(xskip.xgate_b.net5)={vdd}      v(xskip.xgate_b.net2)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vdd) v(vddh) v(carrier) v(rst_n) v(drive_a) v(drive_b)
+     v(pa) v(na) v(pb) v(nb)
+     v(xskip.reset_meta) v(xskip.reset_c_n) v(xskip.fire_meta) v(xskip.fire_c)
+     v(xskip.s0_n) v(xskip.s1) v(xskip.s2) v(xskip.s3)
+     v(xskip.gate_a) v(xskip.gate_b)
.tran 20p {stop_time} 0 {max_step}

.control
set num_threads=1
run

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata fire_path_gates.txt v(vdd) v(vddh) v(carrier) v(rst_n) v(drive_a) v(drive_b)
+ v(pa) v(na) v(pb) v(nb)
+ v(xskip.reset_meta) v(xskip.reset_c_n) v(xskip.fire_meta) v(xskip.fire_c)
+ v(xskip.s0_n) v(xskip.s1) v(xskip.s2) v(xskip.s3)
+ v(xskip.gate_a) v(xskip.gate_b)
.endc

.end
