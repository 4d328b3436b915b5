* ============================================================================
* phase_detector.spice  bang-bang detector and period sampler
* ============================================================================

* ----------------------------------------------------------------------------
* Sampler, StrongARM latch and SR latch
* ----------------------------------------------------------------------------
* out is high when sample is already high at the rising edge of clock. The
* SR latch holds it through the precharge half.
*
* The pair compares sample with clock itself, not with a complement of
* sample. Both gates then carry a rising tap edge, and their difference
* keeps the sign of the lag while both move, so the late evaluation of a
* latch clocked by a slow edge matters little. A complement also fell during
* the evaluation and could stall the latch with one side half discharged.
.subckt phase_sampler clock sample out vdd vss

* StrongARM latch, evaluates while clock is high
xtail     tail   clock  vss   vss sg13_lv_nmos w=1u    l=0.13u  $ with the pair, resolves within 1 ns at ss_cold
xinp      sidep  sample tail  vss sg13_lv_nmos w=1u    l=0.13u  $ as xinn, so taps 8 and 0 meet the same gate
xinn      siden  clock  tail  vss sg13_lv_nmos w=1u    l=0.13u  $ small, tap 0 carries it in both samplers
xnlatchp  outn   outp   sidep vss sg13_lv_nmos w=0.5u  l=0.13u  $ half the inputs, regeneration set by the tail
xnlatchn  outp   outn   siden vss sg13_lv_nmos w=0.5u  l=0.13u  $ mirror of xnlatchp
xplatchp  outn   outp   vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u  $ restores the high side within 1 ns at ss_cold
xplatchn  outp   outn   vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u  $ mirror of xplatchp

* precharge while clock is low
xpreoutn  outn   clock  vdd   vdd sg13_lv_pmos w=0.25u l=0.13u  $ precharge has a half period
xpreoutp  outp   clock  vdd   vdd sg13_lv_pmos w=0.25u l=0.13u  $ mirror of xpreoutn
xpresidep sidep  clock  vdd   vdd sg13_lv_pmos w=0.25u l=0.13u  $ clears the side node's memory
xpresiden siden  clock  vdd   vdd sg13_lv_pmos w=0.25u l=0.13u  $ mirror of xpresidep

* The inverters keep the SR latch's state off the latch nodes. Driven
* directly, its NAND gates loaded the two sides unequally and moved the
* decision by up to 13 ps towards the last one.
xpsetinv  set    outn   vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u  $ small load on the latch node
xnsetinv  set    outn   vss   vss sg13_lv_nmos w=0.25u l=0.13u  $ half the pMOS for equal edges
xpresinv  reset  outp   vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u  $ mirror of xpsetinv
xnresinv  reset  outp   vss   vss sg13_lv_nmos w=0.25u l=0.13u  $ mirror of xnsetinv

* SR latch of two NOR gates
xnorq     out    reset  outb  vdd vss sg13g2_nor2_1
xnorqb    outb   set    out   vdd vss sg13g2_nor2_1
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
