* ============================================================================
* dtc_core.spice  delay-locked DTC core, trim DAC and delay line
* ============================================================================
.include trim_dac.spice
.include delay_line.spice

.subckt dtc_core ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss
xdac      ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pbias nbias
+ leadpbias leadnbias vdd vss trim_dac
xline     ref pbias nbias leadpbias leadnbias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ vdd vss delay_line
.ends dtc_core
