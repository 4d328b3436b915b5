* ============================================================================
* hbridge.spice  full bridge of thick-oxide MOS
* ============================================================================

.subckt hbridge pa na pb nb outp outn vddh vss

* leg A
Xpa    outp pa    vddh  vddh  sg13_hv_pmos w=1080u l=0.4u  ng=60  $ 6.6 ohm at ss, 70 C, 3.0 V against 8
Xna    outp na    vss   vss   sg13_hv_nmos w=300u  l=0.45u ng=20  $ 6.2 ohm there

* leg B
Xpb    outn pb    vddh  vddh  sg13_hv_pmos w=1080u l=0.4u  ng=60
Xnb    outn nb    vss   vss   sg13_hv_nmos w=300u  l=0.45u ng=20

* wire loads
Xwop   outp vss   cparasitic c=50f
Xwon   outn vss   cparasitic c=50f

.ends hbridge
