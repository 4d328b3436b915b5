* ============================================================================
* trim_dac.spice  8-bit cascoded current DAC and delay-line bias
* ============================================================================

* ----------------------------------------------------------------------------
* Steered current cell
* ----------------------------------------------------------------------------
* The bottom and cascode devices share the ibias gate (self-biased cascode),
* so every bottom device sits at the drain voltage of the reference branch.
* A weight of 2^k is one kit device with m=2^k, whose mismatch the kit scales
* as for 2^k parallel units.
.subckt trim_cell ibias on off out vdd vss units=1
xbottom   tail   ibias vss   vss sg13_lv_nmos w=0.3u l=18u   m={units}
xcascode  steer  ibias tail  vss sg13_lv_nmos w=1u   l=1.5u  m={units}
xon       out    on    steer vss sg13_lv_nmos w=1u   l=0.13u m={units}
xoff      vdd    off   steer vss sg13_lv_nmos w=1u   l=0.13u m={units}
.ends trim_cell

* ----------------------------------------------------------------------------
* Bit input inverter
* ----------------------------------------------------------------------------
.subckt trim_inverter in out vdd vss
xp        out    in    vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xn        out    in    vss   vss sg13_lv_nmos w=0.3u l=0.13u
.ends trim_inverter

* ----------------------------------------------------------------------------
* DAC and bias
* ----------------------------------------------------------------------------
.subckt trim_dac ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ pbias nbias vdd vss

* reference, 106 units carry the pin current, which centres the trimmed
* codes between the least-current and most-current crossings
xrefbottom reftail ibias vss     vss sg13_lv_nmos w=0.3u l=18u   m=106
xrefcasc   ibias   ibias reftail vss sg13_lv_nmos w=1u   l=1.5u  m=106

* base current, 240 units, through an always-on switch like the bits
xbase     ibias vdd  vss  pbias vdd vss trim_cell units=240

* binary bits
xinv0     trim0 off0 vdd vss trim_inverter
xinv1     trim1 off1 vdd vss trim_inverter
xinv2     trim2 off2 vdd vss trim_inverter
xinv3     trim3 off3 vdd vss trim_inverter
xinv4     trim4 off4 vdd vss trim_inverter
xinv5     trim5 off5 vdd vss trim_inverter
xinv6     trim6 off6 vdd vss trim_inverter
xinv7     trim7 off7 vdd vss trim_inverter
xbit0     ibias trim0 off0 pbias vdd vss trim_cell units=1
xbit1     ibias trim1 off1 pbias vdd vss trim_cell units=2
xbit2     ibias trim2 off2 pbias vdd vss trim_cell units=4
xbit3     ibias trim3 off3 pbias vdd vss trim_cell units=8
xbit4     ibias trim4 off4 pbias vdd vss trim_cell units=16
xbit5     ibias trim5 off5 pbias vdd vss trim_cell units=32
xbit6     ibias trim6 off6 pbias vdd vss trim_cell units=64
xbit7     ibias trim7 off7 pbias vdd vss trim_cell units=128

* line bias diodes, four times the starving sources of one half
xpdiode   pbias pbias vdd vdd sg13_lv_pmos w=6u l=4u  m=4
xpcopy    nbias pbias vdd vdd sg13_lv_pmos w=6u l=4u  m=4
xndiode   nbias nbias vss vss sg13_lv_nmos w=4u l=10u m=4
.ends trim_dac
