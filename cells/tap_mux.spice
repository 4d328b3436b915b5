* ============================================================================
* tap_mux.spice  carrier latch set and reset by the rising edges of two taps
* ============================================================================

* The carrier rises with tap k and falls with tap (k + 4) mod 8, both on
* rising tap edges (the trim aligns rising edges only). Two balanced 8 to 1
* trees pick the two taps. Each tree's rising edge makes a short low pulse,
* and the pulses set and reset a NAND latch, so falling tap edges time
* nothing and every period sets and resets the latch anew.

* ----------------------------------------------------------------------------
* Two to one transmission-gate selector: in0 passes while select is low
* ----------------------------------------------------------------------------
.subckt tap_mux_pair in0 in1 select selectn out vdd vss
* 0.5 um nMOS and 1 um pMOS: about equal on-resistance for both edges, and a
* small load on the tap (the same gate on every tap)
xn0       out    selectn in0 vss sg13_lv_nmos w=0.5u l=0.13u
xp0       out    select  in0 vdd sg13_lv_pmos w=1u   l=0.13u
xn1       out    select  in1 vss sg13_lv_nmos w=0.5u l=0.13u
xp1       out    selectn in1 vdd sg13_lv_pmos w=1u   l=0.13u
.ends tap_mux_pair

* ----------------------------------------------------------------------------
* Rising-edge pulse: out is low from a rising edge of in until the edge has
* passed three slow inverters; a falling edge of in leaves out high
* ----------------------------------------------------------------------------
.subckt tap_mux_pulse in out vdd vss
* delay chain of three inverters, 0.15 / 0.3 um wide and 0.5 um long: the
* pulse is about 0.45 ns at tt (0.39 at ff_hot, 0.61 at ss_cold) for under
* 1 fF a stage, and the first stage is a light load on the tree
xpd1      d1     in     vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xnd1      d1     in     vss vss sg13_lv_nmos w=0.15u l=0.5u
xpd2      d2     d1     vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xnd2      d2     d1     vss vss sg13_lv_nmos w=0.15u l=0.5u
xpd3      d3     d2     vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xnd3      d3     d2     vss vss sg13_lv_nmos w=0.15u l=0.5u
* NAND of in and its delayed complement. Series nMOS 1 um: the falling
* edge of out times the carrier, so it pulls the latch input down fast.
* pMOS 0.5 um: they only restore out after the pulse, when nothing is timed.
xpn_in    out    in     vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpn_d     out    d3     vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnn_in    out    in     mid vss sg13_lv_nmos w=1u   l=0.13u
xnn_d     mid    d3     vss vss sg13_lv_nmos w=1u   l=0.13u
.ends tap_mux_pulse

* ----------------------------------------------------------------------------
* Multiplexer
* ----------------------------------------------------------------------------
* Tree set selects tap k, tree reset tap (k + 4) mod 8. Taps k and k + 4
* differ only in phase2, so the two trees share their first two levels
* (pairs by phase0, quads by phase1) and differ in the last gate, where the
* reset tree takes phase2 inverted. Every tap therefore sees one pair gate,
* as before, and every selected path is tap, pair, quad, octet, pulse,
* latch, buffer, the same in kind and size for both trees and all codes.
.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2
+ carrier vdd vss

* phase bit complements: 0.6 / 0.3 um, static loads only
xpinv0    phase0n phase0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv0    phase0n phase0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv1    phase1n phase1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv1    phase1n phase1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv2    phase2n phase2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv2    phase2n phase2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* shared levels of both trees
xpair01   tap0 tap1 phase0 phase0n pair01 vdd vss tap_mux_pair
xpair23   tap2 tap3 phase0 phase0n pair23 vdd vss tap_mux_pair
xpair45   tap4 tap5 phase0 phase0n pair45 vdd vss tap_mux_pair
xpair67   tap6 tap7 phase0 phase0n pair67 vdd vss tap_mux_pair
xquad0    pair01 pair23 phase1 phase1n quad0 vdd vss tap_mux_pair
xquad1    pair45 pair67 phase1 phase1n quad1 vdd vss tap_mux_pair

* last level: set tree picks quad0 at phase2 low, reset tree quad1
xoctset   quad0 quad1 phase2  phase2n sel_set   vdd vss tap_mux_pair
xoctreset quad0 quad1 phase2n phase2  sel_reset vdd vss tap_mux_pair

* low pulses from the rising edges of the two selected taps
xpulset   sel_set   set_n   vdd vss tap_mux_pulse
xpulreset sel_reset reset_n vdd vss tap_mux_pulse

* NAND latch: q rises one gate after set_n falls, but falls two gates after
* reset_n (qn rises, then q falls). The carrier buffer below takes that
* gate back, so that the corners move both carrier edges together.
* pull-ups 1 um: the latch flips on a set pulse of about 0.12 ns at ss_cold,
* a fifth of the 0.61 ns that the pulse generator gives there
xplq_s    q      set_n   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xplq_f    q      qn      vdd vdd sg13_lv_pmos w=1u   l=0.13u
xplqn_r   qn     reset_n vdd vdd sg13_lv_pmos w=1u   l=0.13u
xplqn_f   qn     q       vdd vdd sg13_lv_pmos w=1u   l=0.13u
* series pull-downs 2 um: the second gate of the reset path (q falling) is
* short, and holding against a set or reset needs only these
xnlq_s    q      set_n   lq  vss sg13_lv_nmos w=2u   l=0.13u
xnlq_f    lq     qn      vss vss sg13_lv_nmos w=2u   l=0.13u
xnlqn_r   qn     reset_n lqn vss sg13_lv_nmos w=2u   l=0.13u
xnlqn_f   lqn    q       vss vss sg13_lv_nmos w=2u   l=0.13u

* dummy inverter, the same as the buffer's first: qn carries q's load, so
* the latch is symmetric
xpdummy   qdummy qn      vdd vdd sg13_lv_pmos w=1u   l=0.13u
xndummy   qdummy qn      vss vss sg13_lv_nmos w=0.3u l=0.13u

* carrier buffer for skip_gen's buf_2 input and 10 fF of wire. Its rising
* path (nMOS, then pMOS) is made slower than its falling path by about the
* latch's extra gate: 0.3 um nMOS against a 1 um pMOS in the first stage,
* 1.5 um pMOS against a 1 um nMOS in the second. Set against reset is then
* within 6 ps at tt, ss_cold and ff_hot (tap_mux bench).
xpbuf1    middle q       vdd vdd sg13_lv_pmos w=1u   l=0.13u
xnbuf1    middle q       vss vss sg13_lv_nmos w=0.3u l=0.13u
xpbuf2    carrier middle vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnbuf2    carrier middle vss vss sg13_lv_nmos w=1u   l=0.13u
.ends tap_mux
