.subckt cell a g vss
X0 a g vss vss sg13_lv_nmos w=0.3u l=eighteen
.ends cell
