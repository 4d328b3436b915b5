* ============================================================================
* trim_dac.spice  8-bit cascoded current DAC and delay-line bias
* ============================================================================

* ----------------------------------------------------------------------------
* Steered current cell
* ----------------------------------------------------------------------------
* The bottom and cascode devices share the ibias gate (self-biased cascode),
* so every bottom device sits at the drain voltage of the reference branch.
* A weight of 2^k is one device of 2^k fingers of the unit width. The kit
* varies W by 4 nm once for each instance, which is then negligible, and
* scales the threshold mismatch by the whole area, as for 2^k units.
.subckt trim_cell ibias on off out dump vss units=1
xbottom   tail   ibias vss   vss sg13_lv_nmos w={units*0.3u} l=18u   ng={units}  $ 0.3 um units, long for 1.3 % threshold matching each
xcascode  steer  ibias tail  vss sg13_lv_nmos w={units*1u}   l=1.5u  ng={units}  $ same current density as the reference cascode
xon       out    on    steer vss sg13_lv_nmos w={units*1u}   l=0.13u ng={units}  $ small drop at ss_cold, where pbias is lowest
xoff      dump   off   steer vss sg13_lv_nmos w={units*1u}   l=0.13u ng={units}  $ twin of the on switch, keeps the cell flowing
.ends trim_cell

* ----------------------------------------------------------------------------
* Bit input inverter
* ----------------------------------------------------------------------------
.subckt trim_inverter in out vdd vss
xp        out    in    vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ minimum, drives one off switch
xn        out    in    vss   vss sg13_lv_nmos w=0.3u l=0.13u
.ends trim_inverter

* ----------------------------------------------------------------------------
* DAC and bias
* ----------------------------------------------------------------------------
.subckt trim_dac ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ pbias nbias leadpbias leadnbias vdd vss

* reference, 95 units carry the pin current
* The ratio of base to reference sets the trim range. Base 227 and reference
* 95 put the least-current and most-current crossings, with ibias 5 % either
* way, near codes 20 and 233.
xrefbottom reftail ibias vss     vss sg13_lv_nmos w=28.5u l=18u  ng=95  $ 95 units of the bottom device
xrefcasc   ibias   ibias reftail vss sg13_lv_nmos w=95u   l=1.5u ng=95  $ 95 units of the cascode

* base current through an always-on switch like the bits
xbase     ibias vdd  vss  pbias dump vss trim_cell units=227

* binary bits
xinv0     trim0 off0 vdd vss trim_inverter
xinv1     trim1 off1 vdd vss trim_inverter
xinv2     trim2 off2 vdd vss trim_inverter
xinv3     trim3 off3 vdd vss trim_inverter
xinv4     trim4 off4 vdd vss trim_inverter
xinv5     trim5 off5 vdd vss trim_inverter
xinv6     trim6 off6 vdd vss trim_inverter
xinv7     trim7 off7 vdd vss trim_inverter
xbit0     ibias trim0 off0 pbias dump vss trim_cell units=1
xbit1     ibias trim1 off1 pbias dump vss trim_cell units=2
xbit2     ibias trim2 off2 pbias dump vss trim_cell units=4
xbit3     ibias trim3 off3 pbias dump vss trim_cell units=8
xbit4     ibias trim4 off4 pbias dump vss trim_cell units=16
xbit5     ibias trim5 off5 pbias dump vss trim_cell units=32
xbit6     ibias trim6 off6 pbias dump vss trim_cell units=64
xbit7     ibias trim7 off7 pbias dump vss trim_cell units=128

* Off current goes to a diode near pbias, not to vdd. A switching bit's
* steer node then hardly moves, which keeps its cascode from kicking the
* ibias node. That node holds every DAC gate and settles in several hundred
* nanoseconds.
xdump     dump  dump  vdd vdd sg13_lv_pmos w=12u l=4u  ng=2  $ near pbias with the off current at mid-range codes

* line bias diodes, four times the starving sources of one half
xpdiode   pbias pbias vdd vdd sg13_lv_pmos w=24u l=4u  ng=4  $ four starving pMOS sources
xpcopy    nbias pbias vdd vdd sg13_lv_pmos w=24u l=4u  ng=4  $ twin of the diode
xndiode   nbias nbias vss vss sg13_lv_nmos w=16u l=10u ng=4  $ four starving nMOS sources

* lead stage bias
xpleadcopy leadnbias pbias     vdd vdd sg13_lv_pmos w=6u l=4u   $ one starving pMOS source
xnleaddiode leadnbias leadnbias vss vss sg13_lv_nmos w=4u l=10u $ one starving nMOS source
xnleadcopy leadpbias nbias     vss vss sg13_lv_nmos w=4u l=10u  $ one starving nMOS source
xpleaddiode leadpbias leadpbias vdd vdd sg13_lv_pmos w=6u l=4u  $ one starving pMOS source

* The lead stage's first half switches on the sharp ref edge, and the dummy
* stage moves at the instant that tap 0 ramps. Decoupling keeps both from
* slowing the ramp of tap 0.
xleadpdecap leadpbias vdd     cap_cmim w=30u l=30u              $ 1.4 pF, cuts the tap 0 offset at ff_hot by a third
xleadndecap leadnbias vss     cap_cmim w=30u l=30u              $ 1.4 pF, cuts the tap 0 offset at ff_hot by a third
.ends trim_dac
