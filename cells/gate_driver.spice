* ============================================================================
* gate_driver.spice  level shifters and break-before-make gate chains
* ============================================================================

.include level_shifter.spice

* ----------------------------------------------------------------------------
* gate_chain  one leg, both gates from one shifter output
* ----------------------------------------------------------------------------
*
* pgate is NAND(s, sd) and ngate is NOR(s, sd), where sd is s behind the
* delay stage. Each device therefore turns off on the first edge of s and on
* only after sd has followed. Both edges of s cross the same kind of device
* in both paths, so a skewed corner (sf, fs) moves the two gates together.

.subckt gate_chain out outb pgate ngate vddh vss

* restoring inverter
Xsp    s    outb  vddh  vddh  sg13_hv_pmos w=2u    l=0.4u
Xsn    s    outb  vss   vss   sg13_hv_nmos w=1u    l=0.45u

* delay stage
*
* The delay starts from s itself, never from the other latch node, because
* the shifter turns its two nodes at different times and that skew would
* come off one edge's dead time.
Xd1p   d1   s     vddh  vddh  sg13_hv_pmos w=0.9u  l=0.4u   $ weaker than the pull-down, longer fall-edge delay
Xd1n   d1   s     vss   vss   sg13_hv_nmos w=0.5u  l=0.45u
Xc1    d1   vss   cap_cmim w=10u l=10u                       $ sets the dead time, 2.4 ns at tt
Xd2p   d2   d1    vddh  vddh  sg13_hv_pmos w=1u    l=0.4u   $ squares up the ramp
Xd2n   d2   d1    vss   vss   sg13_hv_nmos w=0.5u  l=0.45u
Xd3p   d3   d2    vddh  vddh  sg13_hv_pmos w=0.9u  l=0.4u
Xd3n   d3   d2    vss   vss   sg13_hv_nmos w=0.5u  l=0.45u
Xc3    d3   vss   cap_cmim w=10u l=10u
Xd4p   sd   d3    vddh  vddh  sg13_hv_pmos w=2u    l=0.4u
Xd4n   sd   d3    vss   vss   sg13_hv_nmos w=1u    l=0.45u

* pMOS gate, NAND then two inverters
Xgpa   np   s     vddh  vddh  sg13_hv_pmos w=3u    l=0.4u
Xgpb   np   sd    vddh  vddh  sg13_hv_pmos w=3u    l=0.4u
Xgna   np   sd    np1   vss   sg13_hv_nmos w=3u    l=0.45u  $ stacked pair, twice the single width
Xgnb   np1  s     vss   vss   sg13_hv_nmos w=3u    l=0.45u
Xp1p   p1   np    vddh  vddh  sg13_hv_pmos w=16u   l=0.4u   $ fanout about 5 into the last stage
Xp1n   p1   np    vss   vss   sg13_hv_nmos w=5u    l=0.45u
Xp2p   pgate p1   vddh  vddh  sg13_hv_pmos w=80u   l=0.4u   $ turns the bridge pMOS off, 0.5 ns at tt
Xp2n   pgate p1   vss   vss   sg13_hv_nmos w=10u   l=0.45u  $ turns it on, 1.4 ns at tt

* nMOS gate, NOR then two inverters
*
* The last stage turns the bridge nMOS on slowly on purpose. A fast turn-on
* slews outp so hard that the bridge pMOS's gate-drain capacitance pulls pgate
* down by 0.4 V, enough to count as conduction at ff and 0 C.
Xgpc   nn1  s     vddh  vddh  sg13_hv_pmos w=4u    l=0.4u   $ stacked pair, twice the single width
Xgpd   nn   sd    nn1   vddh  sg13_hv_pmos w=4u    l=0.4u
Xgnc   nn   s     vss   vss   sg13_hv_nmos w=1u    l=0.45u
Xgnd   nn   sd    vss   vss   sg13_hv_nmos w=1u    l=0.45u
Xn1p   n1   nn    vddh  vddh  sg13_hv_pmos w=5u    l=0.4u   $ fanout about 5 into the last stage
Xn1n   n1   nn    vss   vss   sg13_hv_nmos w=2u    l=0.45u
Xn2p   ngate n1   vddh  vddh  sg13_hv_pmos w=6u    l=0.4u   $ turns the bridge nMOS on, 2.1 ns at tt
Xn2n   ngate n1   vss   vss   sg13_hv_nmos w=16u   l=0.45u  $ turns it off, 0.3 ns at tt

* wire loads
Xws    s    vss   cparasitic c=3f
Xwd2   d2   vss   cparasitic c=2f
Xwsd   sd   vss   cparasitic c=3f
Xwnp   np   vss   cparasitic c=3f
Xwnn   nn   vss   cparasitic c=3f
Xwp1   p1   vss   cparasitic c=5f
Xwn1   n1   vss   cparasitic c=5f

.ends gate_chain

* ----------------------------------------------------------------------------
* gate_driver
* ----------------------------------------------------------------------------

.subckt gate_driver drive_a drive_b pa na pb nb vdd vddh vss

* vdd presence detector
*
* hold sits at vddh while vdd is absent and pulls both shifters into the
* leg-low state. The MIM capacitor to vddh lifts hold with a fast vddh ramp
* before the weak pull-up can, so no shifter output can rise first.
Xdetp  hold vss   vddh  vddh  sg13_hv_pmos w=0.3u  l=20u    $ about 1 uA of static vddh current
Xdetn  hold vdd   vss   vss   sg13_hv_nmos w=2u    l=0.45u  $ releases hold at vdd 0.5 to 0.7 V
Xdetc  vddh hold  cap_cmim w=7u l=7u                         $ several times the load of hold

* leg A
Xshift_a drive_a hold out_a outb_a vdd vddh vss level_shifter
Xchain_a out_a outb_a pa na vddh vss gate_chain

* leg B
Xshift_b drive_b hold out_b outb_b vdd vddh vss level_shifter
Xchain_b out_b outb_b pb nb vddh vss gate_chain

* wire loads
Xwpa   pa   vss   cparasitic c=40f                            $ route to the bridge gates
Xwna   na   vss   cparasitic c=40f
Xwpb   pb   vss   cparasitic c=40f
Xwnb   nb   vss   cparasitic c=40f
Xwh    hold vss   cparasitic c=3f

.ends gate_driver
