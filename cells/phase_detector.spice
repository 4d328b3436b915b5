* ============================================================================
* phase_detector.spice  bang-bang detector and period sampler
* ============================================================================

* ----------------------------------------------------------------------------
* Sampler, StrongARM latch and SR latch
* ----------------------------------------------------------------------------
* out is high when sample is already high at the rising edge of clock. The
* SR latch holds it through the precharge half.
.subckt phase_sampler clock sample out vdd vss

* complement of the sampled tap
xpinv     samplen sample vdd   vdd sg13_lv_pmos w=1u   l=0.13u  $ same edge rate as a tap buffer
xninv     samplen sample vss   vss sg13_lv_nmos w=0.5u l=0.13u  $ half the pMOS for equal edges

* StrongARM latch, evaluates while clock is high
xtail     tail   clock  vss   vss sg13_lv_nmos w=2u   l=0.13u  $ resolves within 1 ns at ss_cold
xinp      sidep  sample tail  vss sg13_lv_nmos w=2u   l=0.13u  $ inputs are rail to rail, offset immaterial
xinn      siden  samplen tail vss sg13_lv_nmos w=2u   l=0.13u  $ mirror of xinp
xnlatchp  outn   outp   sidep vss sg13_lv_nmos w=1u   l=0.13u  $ half the inputs, regeneration set by the tail
xnlatchn  outp   outn   siden vss sg13_lv_nmos w=1u   l=0.13u  $ mirror of xnlatchp
xplatchp  outn   outp   vdd   vdd sg13_lv_pmos w=1u   l=0.13u  $ restores the high side within 1 ns at ss_cold
xplatchn  outp   outn   vdd   vdd sg13_lv_pmos w=1u   l=0.13u  $ mirror of xplatchp

* precharge while clock is low
xpreoutn  outn   clock  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ precharge has a half period
xpreoutp  outp   clock  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ mirror of xpreoutn
xpresidep sidep  clock  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ clears the side node's memory
xpresiden siden  clock  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ mirror of xpresidep

* SR latch of two NAND gates
xnandd    out    outn   outb  vdd vss sg13g2_nand2_1
xnanddn   outb   outp   out   vdd vss sg13g2_nand2_1
.ends phase_sampler

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* dec is high when tap 8 is already high at the rising edge of tap 0, so the
* line is fast. late is high when tap 3 is high there, which happens only
* when the line lags by more than 1.33 periods, and cal_ctrl then reads the
* line as slow whatever dec says.
.subckt phase_detector tap0 tap3 tap8 dec late vdd vss
xphase    tap0   tap8   dec   vdd vss phase_sampler
xperiod   tap0   tap3   late  vdd vss phase_sampler
.ends phase_detector
