.subckt refsw top sample released boosted vdd vss

* reference switch
* 44 um gives 0.98 ns for Ron times 1.6 pF at ss_cold; the turn-off pedestal grows about 0.25 mV per um
xm1 top gate vdd well sg13_hv_pmos w=44u l=0.5u ng=8

* gate level shifter, supplied from the boosted well
* p1a turns m1 off within 6 ns (ff_hot) to 14 ns (ss_cold, 1.1 v), so the
* input tgs can open soon after. it fights n1a at sample fall until gate_b
* is up, and that charge comes out of cb: at 2 um the well then landed 0.23 v
* under vdd when it was let down, at 1 um 0.15 v
xn1a gate sample_b vss vss sg13_hv_nmos w=4u l=0.6u ng=2
xn1b gate_b sample vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1
xp1a gate gate_b well well sg13_hv_pmos w=1u l=0.5u ng=1
xp1b gate_b gate well well sg13_hv_pmos w=0.6u l=0.5u ng=1
* holds gate_b within 0.15 v of ground when the gate edge couples into it at sample fall
xcgb gate_b vss cap_cmim w=4u l=4u

* well precharge and its level shifter
xm2 vdd pgate well well sg13_hv_pmos w=1u l=0.5u ng=1
xn2a pgate precharge vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xn2b pgate_b precharge_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xp2a pgate pgate_b well well sg13_hv_pmos w=0.5u l=0.5u ng=1
xp2b pgate_b pgate well well sg13_hv_pmos w=0.3u l=1u ng=1
xcpb pgate_b vss cap_cmim w=2.6u l=2.6u
xcpg pgate well cap_cmim w=1.6u l=1.6u

* bootstrap capacitor, 3 pF, about 30 times the boosted node. the gate
* shifter's fight at sample fall takes a fixed charge from the well, and at
* 1.5 pF the well then landed 0.22 to 0.24 v under vdd when it was let down
xcb well bottom cap_cmim w=44.7u l=44.7u

* input inverter
xin sample_b sample vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xip sample_b sample vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* switch and precharge senses
* each event of the pump waits for a level sense of the state before it, so no
* corner can reorder them. the sense inputs are high-threshold hv inverters that
* flip only once m1's or m2's gate is within a threshold of vdd, and they carry
* 2 vdd on their gates once the well is boosted
xsgn switch_on gate vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xsgp switch_on gate vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1
xren released switch_on vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xrep released switch_on vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xspn precharging pgate vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xspp precharging pgate vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1

* lift request: m1 off and m2 off
* it falls as soon as m1's gate is sensed low again, so the well is let down
* only after m1 is back on and the shifter's fight is over. a transmission
* gate passes isolated while m1 is off, and a pull-down holds the request low
* while it is on. a nor's pmos stack node floated between two off devices in
* sleep, and the operating points failed with it
xisn isolated precharging vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xisp isolated precharging vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
xhtn isolated released hold vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xhtp isolated switch_on hold vdd sg13_hv_pmos w=1u l=0.4u ng=1
xhdn hold switch_on vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* bottom-plate driver
xbbn bottom_b hold vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xbbp bottom_b hold vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
* the pull-up must stay stiff while the falling gate couples into the well through M1.
* the weak pull-down lets the well down over some 10 ns, so gate_b, which
* xcgb holds back, can follow it through p1b
xbn bottom bottom_b vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1
xbp bottom bottom_b vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4

* precharge enable
* off once m1 is sensed off, on again once the bottom plate is nearly at
* ground, because the well would otherwise land below vdd
xln bottom_low bottom vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xlp bottom_low bottom vdd vdd sg13_hv_pmos w=0.15u l=1u ng=1
* 1 um pull-downs on bottom_high and precharge_b: at 0.3 um the stress bench
* saw both nodes 0.23 to 0.29 v under ground at the well's edges
xkn bottom_high bottom_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xkp bottom_high bottom_low vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
* the precharge edges still kicked both nodes 0.23 v under ground, extracted at ss_cold
xchb bottom_high vss cap_cmim w=2.6u l=2.6u
xran precharge released vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xrbn precharge bottom_high vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xrap precharge_m released vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
xrbp precharge bottom_high precharge_m vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
* bottom_high's edge kicked the floating stack node from 0.78 to 1.51 v,
* a forward bias of 0.21 v on its junction, at ss_cold
xcpm precharge_m vss cap_cmim w=2.6u l=2.6u
xpn precharge_b precharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpp precharge_b precharge vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
xcpr precharge_b vss cap_cmim w=2.6u l=2.6u

* boost sense
* the well is vdd plus 0.97 of the bottom plate once m2 is off, so a bottom plate
* past about 0.75 vdd puts the well past 1.7 vdd, above top's 1.5 vdd peak
xbsn bottom_up_b bottom vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xbsp bottom_up_b bottom vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1
xbon boosted bottom_up_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xbop boosted bottom_up_b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

.ends refsw
