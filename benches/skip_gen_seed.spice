alpen-beam skip generator started from the LFSR lock-up state
* ============================================================================
* skip_gen_seed.spice  LFSR escape from 0000
* ============================================================================

.param period    = 250n
.param first     = 20n
.param edge      = 2n
.param stop_time = {first + 2.5*period}

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vdd       vdd        0    {vdd}

* carrier at 4 MHz, 50 ohm and 2 ns edges, first rising edge at 20 ns
Vcarrier  carrier_source  0  pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Rcarrier  carrier_source  carrier  50

* fire_en and rst_n held high, skip level 4, all through 1 kohm
Vhigh     high_source  0  {vdd}
Rfire     high_source  fire_en  1k
Rreset    high_source  rst_n    1k
Rlevel4   high_source  level4   1k
Rlevel0   0            level0   1k

* ----------------------------------------------------------------------------
* Skip generator, loaded by two level-shifter inputs
* ----------------------------------------------------------------------------

Xlevel4  carrier fire_en rst_n level0 level0 level4 drive_a4 drive_b4 vdd 0  skip_gen

Xload_a4  drive_a4  0  cparasitic  c=5f
Xload_b4  drive_b4  0  cparasitic  c=5f

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

* The LFSR starts at 0000 with the fire enable already through its
* synchroniser, so only the feedback can leave 0000. In the kit flip-flop
* net5 is Q and net2 its complement in the slave latch, which holds while
* the clock pin is low; net4 is the master's stored D and net6 its
* complement, which hold while the clock pin is high. The carrier is low at
* the start, so every flip-flop is set in its slave, and gate_a, clocked by
* the inverted carrier, in its master as well, since its slave then follows
* the master. Bit 0 is stored inverted. Levels are the corner's vdd.
.ic v(xlevel4.xreset_meta.net5)={vdd} v(xlevel4.xreset_meta.net2)=0
+   v(xlevel4.xreset_sync.net5)={vdd} v(xlevel4.xreset_sync.net2)=0
+   v(xlevel4.xfire_meta.net5)={vdd}  v(xlevel4.xfire_meta.net2)=0
+   v(xlevel4.xfire_sync.net5)={vdd}  v(xlevel4.xfire_sync.net2)=0
+   v(xlevel4.xlfsr0.net5)={vdd}      v(xlevel4.xlfsr0.net2)=0
+   v(xlevel4.xlfsr1.net5)=0        v(xlevel4.xlfsr1.net2)={vdd}
+   v(xlevel4.xlfsr2.net5)=0        v(xlevel4.xlfsr2.net2)={vdd}
+   v(xlevel4.xlfsr3.net5)=0        v(xlevel4.xlfsr3.net2)={vdd}
+   v(xlevel4.xgate_a.net5)=0       v(xlevel4.xgate_a.net2)={vdd}
+   v(xlevel4.xgate_a.net4)=0       v(xlevel4.xgate_a.net6)={vdd}
+   v(xlevel4.xgate_b.net5)=0       v(xlevel4.xgate_b.net2)={vdd}

* ----------------------------------------------------------------------------
* Run and figure
* ----------------------------------------------------------------------------

.save v(vdd) v(carrier) v(xlevel4.s0)
* The kit flip-flops keep about 1 fC on their latch nodes, far below the
* default charge tolerance, and a time step can otherwise flip them.
.option chgtol=1e-16
.tran 0.5n {stop_time} 0 1n

* Only bit 0 takes the feedback, so the state leaves 0000 when s0 rises.
* The run ends half a period after rising edge 3, so an exit on edge 1, 2
* or 3 is read, and a later one leaves exit_s0 unmeasured and voids the run.
* The fired counts over a whole LFSR cycle come from the longer deck of
* make skip-gen-cycle, outside CI; the model bench's decode table judges
* the fire decision in every state and level.
.control
set num_threads=1
run

let threshold = v(vdd)[0] / 2
meas tran rise1   when v(carrier)=$&threshold rise=1
meas tran rise2   when v(carrier)=$&threshold rise=2
meas tran exit_s0 when v(xlevel4.s0)=$&threshold rise=1
let carrier_period    = rise2 - rise1
let lfsr_exit_periods = floor((exit_s0 - rise1) / carrier_period) + 1
echo "lfsr_exit_periods = $&lfsr_exit_periods"
.endc

.end
