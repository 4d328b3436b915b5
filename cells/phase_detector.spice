* ============================================================================
* phase_detector.spice  StrongARM bang-bang detector with SR latch
* ============================================================================
.subckt phase_detector tap0 tap8 dec vdd vss

* complement of the sampled tap
xpinv     tap8n  tap8  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xninv     tap8n  tap8  vss   vss sg13_lv_nmos w=0.5u l=0.13u

* StrongARM latch, evaluates while tap0 is high
xtail     tail   tap0  vss   vss sg13_lv_nmos w=2u   l=0.13u
xinp      sidep  tap8  tail  vss sg13_lv_nmos w=2u   l=0.13u
xinn      siden  tap8n tail  vss sg13_lv_nmos w=2u   l=0.13u
xnlatchp  outn   outp  sidep vss sg13_lv_nmos w=1u   l=0.13u
xnlatchn  outp   outn  siden vss sg13_lv_nmos w=1u   l=0.13u
xplatchp  outn   outp  vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xplatchn  outp   outn  vdd   vdd sg13_lv_pmos w=1u   l=0.13u

* precharge while tap0 is low
xpreoutn  outn   tap0  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
xpreoutp  outp   tap0  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
xpresidep sidep  tap0  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
xpresiden siden  tap0  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch of two NAND gates, holds dec through the precharge
xnandd    dec    outn  decn  vdd vss sg13g2_nand2_1
xnanddn   decn   outp  dec   vdd vss sg13g2_nand2_1
.ends phase_detector
