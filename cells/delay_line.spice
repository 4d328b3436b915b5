* ============================================================================
* delay_line.spice  current-starved delay line, lead stage and eight stages
* ============================================================================

* ----------------------------------------------------------------------------
* Starved inverting half
* ----------------------------------------------------------------------------
.subckt delay_half in out pbias nbias vdd vss

* starving sources
xpsource  psrc  pbias vdd  vdd sg13_lv_pmos w=6u l=4u  $ long, 0.2 % of current each, stage mismatch within 0.4 %
xnsource  nsrc  nbias vss  vss sg13_lv_nmos w=4u l=10u $ long, 0.2 % of current each, stage mismatch within 0.4 %

* switches
xpswitch  out   in    psrc vdd sg13_lv_pmos w=4u l=1u  $ area set by threshold mismatch against the ramp
xnswitch  out   in    nsrc vss sg13_lv_nmos w=4u l=1u  $ area set by threshold mismatch against the ramp

* ramp capacitor
xramp     out   vss   cap_cmim w=6.7u l=6.7u            $ with the tap buffer gate, 31.25 ns a stage at mid-range codes
.ends delay_half

* ----------------------------------------------------------------------------
* Tap buffer
* ----------------------------------------------------------------------------
.subckt delay_tap_buffer in tap vdd vss
xpfirst   mid   in    vdd  vdd sg13_lv_pmos w=2u   l=1.5u  $ 3 um2, threshold spread within 0.07 ns of the ramp
xnfirst   mid   in    vss  vss sg13_lv_nmos w=1u   l=1.5u  $ 1.5 um2, long to limit crowbar current on the ramp
xpsecond  tap   mid   vdd  vdd sg13_lv_pmos w=4u   l=0.13u $ tap delay nearly independent of the detector and mux loads
xnsecond  tap   mid   vss  vss sg13_lv_nmos w=2u   l=0.13u $ tap delay nearly independent of the detector and mux loads
.ends delay_tap_buffer

* ----------------------------------------------------------------------------
* Stage, two halves and its tap buffer
* ----------------------------------------------------------------------------
.subckt delay_stage in out tap pbias nbias vdd vss
xfirst    in    inner pbias nbias vdd vss delay_half
xsecond   inner out   pbias nbias vdd vss delay_half
xbuffer   out   tap   vdd   vss delay_tap_buffer

* The inner node gets a buffer too. Its input load then equals that of the
* stage output, so the rising and falling edges see the same two ramps.
xbalance  inner spare vdd   vss delay_tap_buffer
.ends delay_stage

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
.subckt delay_line in pbias nbias leadpbias leadnbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss

* The lead and dummy stages run from bias lines of their own. At lock they
* switch together with stages 8 and 1, and on the shared lines their kicks
* gave stages 1, 4, 5 and 8 a period-four delay pattern.
xlead     in    line0 tap0 leadpbias leadnbias vdd vss delay_stage
xstage1   line0 line1 tap1 pbias nbias vdd vss delay_stage
xstage2   line1 line2 tap2 pbias nbias vdd vss delay_stage
xstage3   line2 line3 tap3 pbias nbias vdd vss delay_stage
xstage4   line3 line4 tap4 pbias nbias vdd vss delay_stage
xstage5   line4 line5 tap5 pbias nbias vdd vss delay_stage
xstage6   line5 line6 tap6 pbias nbias vdd vss delay_stage
xstage7   line6 line7 tap7 pbias nbias vdd vss delay_stage
xstage8   line7 line8 tap8 pbias nbias vdd vss delay_stage

* dummy stage gives the last stage the same load as the others
xdummy    line8 dummy dummytap leadpbias leadnbias vdd vss delay_stage
.ends delay_line
