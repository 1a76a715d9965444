* bottom-plate switches: input tgs, balanced tri-state drivers, trim drivers

.subckt bpswitch vin track sample released boosted d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 vdd vss

* sequence from refsw's senses
* the tgs open once refsw senses m1 off, so the bottom plates float with the
* sample. the drivers and trim plates wait for the sensed boost, and hold the
* plates again from refsw's sensed turn-on at the end of a search, and in sleep
xtrb track trackb vdd vss bps_inv
xreq released trackb tgreq vdd vss bps_nor2
xreqb tgreq tgreqb vdd vss bps_inv
xrelb released releasedb vdd vss bps_inv
xdreq boosted releasedb drvreqb vdd vss bps_nor2

* tgs before drivers at the start of track, drivers after tgs at its end
* the drivers hold the plates until the tgs conduct, because a plate left
* floating at a rail was kicked past it by its driver's turn-off and by the
* larger plates that the tgs moved first (b1 0.36 v over vdd, code 127 then
* vin at vdd). the tgs turn on over some 10 ns, so the bottom plates move
* slowly enough for m1 to hold top at vdd after a full-scale input change,
* and off fast. the soft gate keeps its second input low for the same edge
xtg tgreqb vss tgon vdd vss bps_nor2_soft
xdrv drvreqb tglate drvon vdd vss bps_nor2
xtgd1 tgon tgd1 vdd vss bps_slowinv
xtgd2 tgd1 tglate vdd vss bps_slowinv
xtgb tgon tgonb vdd vss bps_inv_soft
xdrb drvon drvonb vdd vss bps_inv

* input tgs, widths follow the group weight
xtn8 vin tgon b8 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp8 vin tgonb b8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn7 vin tgon b7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp7 vin tgonb b7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtn6 vin tgon b6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp6 vin tgonb b6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn5 vin tgon b5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp5 vin tgonb b5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn4 vin tgon b4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp4 vin tgonb b4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn3 vin tgon b3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp3 vin tgonb b3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn2 vin tgon b2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp2 vin tgonb b2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn1 vin tgon b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp1 vin tgonb b1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtn0 vin tgon b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp0 vin tgonb b0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* search drivers, pmos 3.2 times the nmos for equal pull-up and pull-down
* b8 at half the scaled width: its edge sets the slew of top, which
* kicked the held plates under ground at full width
xdr8 d7 drvon drvonb b8 vdd vss bps_driver wn=0.5u wp=1.6u
xdr7 d6 drvon drvonb b7 vdd vss bps_driver wn=0.5u wp=1.6u
xdr6 d5 drvon drvonb b6 vdd vss bps_driver wn=0.3u wp=1u
xdr5 d4 drvon drvonb b5 vdd vss bps_driver wn=0.15u wp=0.48u
xdr4 d3 drvon drvonb b4 vdd vss bps_driver wn=0.15u wp=0.48u
xdr3 d2 drvon drvonb b3 vdd vss bps_driver wn=0.15u wp=0.48u
xdr2 d1 drvon drvonb b2 vdd vss bps_driver wn=0.15u wp=0.48u
xdr1 d0 drvon drvonb b1 vdd vss bps_driver wn=0.15u wp=0.48u

* terminating unit only ever goes low
xdr0 b0 drvon vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* trim drivers: code 21 from the tgs' turn-on, trim pins from the drivers'
* t2 and t0 sample high, so 2.5 units leave vdd at the boost whatever the
* code. that fixed charge cancels the 2.1 to 2.8 lsb that m1's turn-off and
* the well's coupling leave on top, and code 16 is then the centre.
* trim_sample is tgon or (sample and not drvon), so the trim plates hold in the
* gaps where neither the tgs nor the drivers hold the bottom plates, because
* a trim edge there kicked the floating b1 0.39 v above vdd
xsel drvon sample trim_gap vdd vss bps_nandb
xselt tgon trim_gap trim_sample vdd vss bps_nandb
xtm4 trim4 trim_sample t4n vdd vss bps_nor2
xtm4o t4n t4 vdd vss bps_inv
xtm3 trim_sample trim3 t3n vdd vss bps_nandb
xtm3o t3n t3 vdd vss bps_inv
xtm2 trim2 trim_sample t2n vdd vss bps_nor2
xtm2o t2n t2 vdd vss bps_inv
xtm1 trim_sample trim1 t1n vdd vss bps_nandb
xtm1o t1n t1 vdd vss bps_inv
xtm0 trim0 trim_sample t0n vdd vss bps_nor2
xtm0o t0n t0 vdd vss bps_inv

.ends bpswitch

* pmos at 0.2 um length: a quarter of the 0.13 um leakage at ff, 85 c
.subckt bps_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
.ends bps_inv

* weak pull-down, so tgonb follows the slow rise of tgon
.subckt bps_inv_soft a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
.ends bps_inv_soft

* long channels set a few ns of delay
.subckt bps_slowinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xp y a vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
.ends bps_slowinv

.subckt bps_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
xpb y b mid vdd sg13_lv_pmos w=1u l=0.2u ng=1
.ends bps_nor2

* y = not(b and not a), so the output inverter gives b while a is low
* the always-on long pmos limits the pull-up current for a slow rising edge
.subckt bps_nor2_soft a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpl limit vss vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
xpa mid a limit vdd sg13_lv_pmos w=1u l=0.2u ng=1
xpb y b mid vdd sg13_lv_pmos w=1u l=0.2u ng=1
.ends bps_nor2_soft

.subckt bps_nandb a b y vdd vss
xia ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa ab a vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xnab mid ab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb y b mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xpab y ab vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
.ends bps_nandb

* pull-up on for d and en, pull-down on for not d and en
.subckt bps_driver d en enb y vdd vss wn=0.15u wp=0.48u
xupn pub d mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xupe mid en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xupd pub d vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xupp pub en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xdnd pd d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdne pd enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* enb on the supply side keeps the stack node near ground while disabled, so
* a rising d can't kick it above vdd
xdnp1 pdm enb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
xdnp2 pd d pdm vdd sg13_lv_pmos w=1u l=0.2u ng=1
xoutp y pub vdd vdd sg13_lv_pmos w={wp} l=0.2u ng=1
xoutn y pd vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends bps_driver
