* two units of one bit, one of them drawn the other way round, a dummy and a lone device
.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=18u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.4p pd=4u as=0.3p ps=3u w=0.3u l=18u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0 ps=0 w=0.3u l=18u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=18u pre_layout=0
X4 a vss cap_cmim l=6.7u w=6.7u
Cw0 a b 1e-16
.ends cell
