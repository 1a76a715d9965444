* made-up top level for the flattener tests

.subckt chip vdd vss a z
xlogic a z vdd vss sar_ctrl
xone a
+ z vdd vss block wn=2u
xtie z vdd vss sg13g2_tielo
xguard vss vss vss vss sg13_hv_pmos w=1u l=0.5u ng=1
.ends chip
