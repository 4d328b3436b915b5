* ============================================================================
* tap_mux.spice  balanced 8 to 1 transmission-gate tap multiplexer
* ============================================================================

* ----------------------------------------------------------------------------
* Two to one transmission-gate selector
* ----------------------------------------------------------------------------
.subckt tap_mux_pair in0 in1 select selectn out vdd vss
xn0       out    selectn in0 vss sg13_lv_nmos w=0.5u l=0.13u
xp0       out    select  in0 vdd sg13_lv_pmos w=1u   l=0.13u
xn1       out    select  in1 vss sg13_lv_nmos w=0.5u l=0.13u
xp1       out    selectn in1 vdd sg13_lv_pmos w=1u   l=0.13u
.ends tap_mux_pair

* ----------------------------------------------------------------------------
* Multiplexer
* ----------------------------------------------------------------------------
* Every tap passes exactly three gates of the tree, one per phase bit, and
* the same output buffer, so the selected path is the same for all codes.
.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+ carrier vdd vss

* phase bit complements
xpinv0    phase0n phase0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv0    phase0n phase0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv1    phase1n phase1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv1    phase1n phase1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv2    phase2n phase2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv2    phase2n phase2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* tree
xpair01   tap0 tap1 phase0 phase0n pair01 vdd vss tap_mux_pair
xpair23   tap2 tap3 phase0 phase0n pair23 vdd vss tap_mux_pair
xpair45   tap4 tap5 phase0 phase0n pair45 vdd vss tap_mux_pair
xpair67   tap6 tap7 phase0 phase0n pair67 vdd vss tap_mux_pair
xquad0    pair01 pair23 phase1 phase1n quad0 vdd vss tap_mux_pair
xquad1    pair45 pair67 phase1 phase1n quad1 vdd vss tap_mux_pair
xoctet    quad0 quad1 phase2 phase2n octet vdd vss tap_mux_pair

* output buffer for the carrier clock tree of skip_gen
xpbuf1    middle octet  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xnbuf1    middle octet  vss vss sg13_lv_nmos w=0.5u l=0.13u
xpbuf2    carrier middle vdd vdd sg13_lv_pmos w=2u  l=0.13u
xnbuf2    carrier middle vss vss sg13_lv_nmos w=1u  l=0.13u
.ends tap_mux
