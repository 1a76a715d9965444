* made-up blocks for the flattener tests

.SUBCKT Leaf a y vdd vss
XN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP1 y a vdd vdd sg13_lv_pmos
* a comment between a line and its continuation
+ w=0.6u l=0.2u ng=1
.ENDS Leaf

.subckt block in out vdd vss wn=1u
xsw in gate mid vss sg13_hv_nmos w = {wn} l=0.6u ng=1
xbuf mid out vdd vss leaf
xcap mid vss cap_cmim w=2u l=2u
xres gate vdd vss rhigh w=0.5u l=10u
cload out vss 5f
.ends block
