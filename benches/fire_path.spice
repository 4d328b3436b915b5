alpen-beam fire path reset while firing
* ============================================================================
* fire_path.spice  rst_n asserted mid A half, gate edges after it
* ============================================================================

.param period    = 250n
.param first     = 20n
.param reset_at  = {first + 4.25*period}
.param stop_time = {reset_at + 3*period}
.param ref_edge  = 2n
.param edge      = 5n
* The edges keep their own short steps, so a longer step limit saves time
* between them with no move of a figure.
.param max_step  = 2n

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

* fire_en high throughout
Vfire     fire_source  vss  {vdd}
Rfire     fire_source  fire_in  1k
Xfire     fire_en      fire_in  vdd  vss  sg13g2_buf_1

* A halves fire from the first carrier edge on. rst_n crosses half vdd at
* 1082.5 ns, the middle of the fifth A half, and stays low to the end.
*
* The fall of rst_n is a straight 5 ns ramp written as 20 pieces. Their
* corners hold the time step while every flip-flop clears at once: as a
* single ramp, with the step limited to 0.5 ns, the run stopped there with
* 'timestep too small' at ss_cold and at ff_hot.
Vreset    reset_source  vss  pwl(0 {vdd}
+   {reset_at-edge/2} {vdd}  {reset_at+edge*(1/20-0.5)} {vdd*19/20}  {reset_at+edge*(2/20-0.5)} {vdd*18/20}
+   {reset_at+edge*(3/20-0.5)} {vdd*17/20}  {reset_at+edge*(4/20-0.5)} {vdd*16/20}  {reset_at+edge*(5/20-0.5)} {vdd*15/20}
+   {reset_at+edge*(6/20-0.5)} {vdd*14/20}  {reset_at+edge*(7/20-0.5)} {vdd*13/20}  {reset_at+edge*(8/20-0.5)} {vdd*12/20}
+   {reset_at+edge*(9/20-0.5)} {vdd*11/20}  {reset_at+edge*(10/20-0.5)} {vdd*10/20}  {reset_at+edge*(11/20-0.5)} {vdd*9/20}
+   {reset_at+edge*(12/20-0.5)} {vdd*8/20}  {reset_at+edge*(13/20-0.5)} {vdd*7/20}  {reset_at+edge*(14/20-0.5)} {vdd*6/20}
+   {reset_at+edge*(15/20-0.5)} {vdd*5/20}  {reset_at+edge*(16/20-0.5)} {vdd*4/20}  {reset_at+edge*(17/20-0.5)} {vdd*3/20}
+   {reset_at+edge*(18/20-0.5)} {vdd*2/20}  {reset_at+edge*(19/20-0.5)} {vdd*1/20}  {reset_at+edge/2} 0)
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

* skip_gen starts as it stands between two fired periods at level 0, which
* saves the four idle periods of its synchronised release: reset and fire
* enable through, the LFSR at its seed 0001 (bit 0 stored inverted) and
* gate_a set. Four whole periods fire before rst_n falls, as they did after
* the release. The carrier starts low, so the flip-flops that it clocks hold
* their slave latches (net5, complement net2), and gate_a, clocked by its
* complement, holds its master (net4, complement net6).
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

.save v(vdd) v(vddh) v(carrier) v(rst_n) v(drive_a) v(drive_b)
+     v(pa) v(na) v(pb) v(nb) v(outp) v(outn)
+     v(xskip.reset_c_n) v(xskip.gate_a) v(xskip.gate_b)
.tran 20p {stop_time} 0 {max_step}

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
