* logic supply header, reset hold and power-down clamps

.subckt pwrsw pd vddl rst_n track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vdd vss

* header: vddl within 1% of vdd 42 ns after pd falls at ss_cold, extracted,
* with the logic as its load (bench pwrsw_wake). hv for its 0.02 nA/um off current
xhead vddl pd vdd vdd sg13_hv_pmos w=60u l=0.5u ng=12

* vddl decoupling: a thin-oxide nmos with its source, drain and bulk on vss,
* 800 um2 of gate. the kit's model gives 10.1 pF at tt and 9.8 to 10.4 pF over
* the four corners (bench pwrsw_decoupling).
* its gate tunnelling draws 0.32 ua at tt and 2.8 ua at ff_hot while vddl is up
xdec vss vddl vss vss sg13_lv_nmos w=80u l=10u ng=8

* pd inverter on vdd, long pmos for leakage
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1

* reset hold: rc of about 80 ns, then two inverters on vddl, so rst_n can only
* rise once vddl is up
xrhold pdb hold vss rhigh w=0.5u l=120u
xchold vss hold vss vss sg13_hv_nmos w=10u l=10u ng=1
xh1n holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xh1p holdb hold vddl vddl sg13_lv_pmos w=0.6u l=0.3u ng=1
xh2n rst_n holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh2p rst_n holdb vddl vddl sg13_lv_pmos w=1u l=0.2u ng=1

* clamps: every control and output held low while pd is high
xclrst rst_n pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
* and rst_n until hold is up: holdb lags vddl as it rises, so xh2p alone
* would lift rst_n to 0.27 v at ss, -20 c. holdv is on vdd, which is up
xhvn holdv hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhvp holdv hold vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xclhold rst_n holdv vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcltrack track pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xclsample sample pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xclckc ckc pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld7 d7 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld6 d6 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld5 d5 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld4 d4 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld3 d3 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld2 d2 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld1 d1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcld0 d0 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout7 dout7 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout6 dout6 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout5 dout5 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout4 dout4 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout3 dout3 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout2 dout2 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout1 dout1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldout0 dout0 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xcldone done pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xclready ready pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
.ends pwrsw
