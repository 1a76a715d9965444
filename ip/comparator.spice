.subckt comparator inp inn ckc dec vdd vss

* clocked tail
* hv so it leaks almost nothing with ckc low. kept weak (about 11, 20 and 29 uA at ss_cold,
* tt and ff_hot) so the pair stays near weak inversion and the tail node moves little at the
* clock edge, which roughly halves the kickback onto inn during integration
xtail tail ckc vss vss sg13_hv_nmos w=0.3u l=1u ng=1

* input pair
* hv because inn reaches 1.5 vdd + 0.3 v, 8/1 for about 3.5 mv sigma. the layout
* draws it as a cross-quad with a dummy finger at each row end, gate, source and
* drain on the neighbouring drain, so LVS drops the dummies and they stay out of here
xin_p int_p inp tail vss sg13_hv_nmos w=8u l=1u ng=2
xin_n int_n inn tail vss sg13_hv_nmos w=8u l=1u ng=2

* integration node capacitance
* about 48 fF a node with the devices, for kT/C noise. thick oxide because a thin-oxide
* cap of this size tunnels about 2 nA at vdd, which is always on it in sleep
xcap_p vss int_p vss vss sg13_hv_nmos w=4u l=2.5u ng=1
xcap_n vss int_n vss vss sg13_hv_nmos w=4u l=2.5u ng=1

* cross-coupled inverters
* lat_p falls when inp is above inn. nmos longer than minimum for matching
xln_p lat_p lat_n int_p vss sg13_lv_nmos w=1u l=0.25u ng=1
xln_n lat_n lat_p int_n vss sg13_lv_nmos w=1u l=0.25u ng=1
xlp_p lat_p lat_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xlp_n lat_n lat_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* reset to vdd
* minimum size, the nodes are restored within a few ns of the 417 ns reset
xrs_ip int_p ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xrs_in int_n ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xrs_lp lat_p ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xrs_ln lat_n ckc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* nand sr latch
* holds dec through reset. narrow devices because half of them are off in sleep
xna_pu1 dec lat_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xna_pu2 dec decb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xna_pd1 dec lat_p na_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xna_pd2 na_mid decb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb_pu1 decb lat_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnb_pu2 decb dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnb_pd1 decb lat_n nb_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb_pd2 nb_mid dec vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends comparator
