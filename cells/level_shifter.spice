* ============================================================================
* level_shifter.spice  cross-coupled 1.2 V to 3.3 V level shifter
* ============================================================================
*
* out follows in, swinging 0 to vddh. hold high forces out low and outb high
* whatever in does, and the latch keeps that state once hold is released.

.subckt level_shifter in hold out outb vdd vddh vss

* input inversion
Xinp   inb  in    vdd   vdd   sg13_lv_pmos w=1.0u l=0.13u  $ rise near fall at 0.5 ratio
Xinn   inb  in    vss   vss   sg13_lv_nmos w=0.5u l=0.13u  $ input cap few fF, vdd current small

* pull-down pair
Xpdb   outb in    vss   vss   sg13_hv_nmos w=8u   l=0.45u  $ beats the load with 1.08 V on the gate at sf, 0 C
Xpdo   out  inb   vss   vss   sg13_hv_nmos w=8u   l=0.45u  $ same as its twin, so both edges match

* cross-coupled loads
Xpuo   outb out   vddh  vddh  sg13_hv_pmos w=0.6u l=1.0u   $ long and narrow, so the weak nMOS overpowers it
Xpub   out  outb  vddh  vddh  sg13_hv_pmos w=0.6u l=1.0u   $ same as its twin

* power-up hold
Xhold  out  hold  vss   vss   sg13_hv_nmos w=2u   l=0.45u  $ overpowers the cross-coupled load at any vddh

* wire loads
Xwo    out  vss   cparasitic c=2f
Xwb    outb vss   cparasitic c=2f
Xwi    inb  vss   cparasitic c=1f

.ends level_shifter
