* ============================================================================
* tap_mux.spice  balanced 8 to 1 tap multiplexer
* ============================================================================
.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+ carrier vdd vss

* phase decode
xinvp0    phase0n phase0 vdd vss sg13g2_inv_1
xinvp1    phase1n phase1 vdd vss sg13g2_inv_1
xinvp2    phase2n phase2 vdd vss sg13g2_inv_1
xsel0     select0 phase0n phase1n phase2n vdd vss sg13g2_and3_1
xsel1     select1 phase0  phase1n phase2n vdd vss sg13g2_and3_1
xsel2     select2 phase0n phase1  phase2n vdd vss sg13g2_and3_1
xsel3     select3 phase0  phase1  phase2n vdd vss sg13g2_and3_1
xsel4     select4 phase0n phase1n phase2  vdd vss sg13g2_and3_1
xsel5     select5 phase0  phase1n phase2  vdd vss sg13g2_and3_1
xsel6     select6 phase0n phase1  phase2  vdd vss sg13g2_and3_1
xsel7     select7 phase0  phase1  phase2  vdd vss sg13g2_and3_1

* tap gating, every tap drives exactly one NAND input
xgate0    gated0 tap0 select0 vdd vss sg13g2_nand2_1
xgate1    gated1 tap1 select1 vdd vss sg13g2_nand2_1
xgate2    gated2 tap2 select2 vdd vss sg13g2_nand2_1
xgate3    gated3 tap3 select3 vdd vss sg13g2_nand2_1
xgate4    gated4 tap4 select4 vdd vss sg13g2_nand2_1
xgate5    gated5 tap5 select5 vdd vss sg13g2_nand2_1
xgate6    gated6 tap6 select6 vdd vss sg13g2_nand2_1
xgate7    gated7 tap7 select7 vdd vss sg13g2_nand2_1

* two-input tree, the same gate count on every path
xpair01   pair01 gated0 gated1 vdd vss sg13g2_nand2_1
xpair23   pair23 gated2 gated3 vdd vss sg13g2_nand2_1
xpair45   pair45 gated4 gated5 vdd vss sg13g2_nand2_1
xpair67   pair67 gated6 gated7 vdd vss sg13g2_nand2_1
xquad0    quad0  pair01 pair23 vdd vss sg13g2_nor2_1
xquad1    quad1  pair45 pair67 vdd vss sg13g2_nor2_1
xout      carrier quad0 quad1  vdd vss sg13g2_nand2_1
.ends tap_mux
