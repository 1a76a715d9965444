* leaps_adc top level, blocks only

.subckt leaps_adc vdd vss vin clk start pd trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready

* block supplies
* a 0 v source from the pin to each block's supply, so the energy and
* powerdown benches read every block's share of the same run as i(v.xdut.vname)
vrefsw vdd vdd_refsw 0
vbpswitch vdd vdd_bpswitch 0
vcomparator vdd vdd_comparator 0
vlogic vdd vdd_logic 0

xlogic clk start rst_n dec track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss sar_ctrl

xpower pd vddl rst_n track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vdd_logic vss pwrsw

xswitch vin track sample released boosted d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 vdd_bpswitch vss bpswitch

xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 vss cdac

* refsw's senses time the input switches and the drivers
xref top sample released boosted vdd_refsw vss refsw

* dec is 1 while top is below vdd, so the trial bit stays. the reference
* input is booked on the comparator's supply, because its kickback is the
* comparator's, while m1's source shares refsw's one vdd port with the pump
xcomp vdd_comparator top ckc dec vdd_comparator vss comparator

* routed control wires across the macro, about 0.2 fF/um
xcwtrack track vss cparasitic c=30f
xcwsample sample vss cparasitic c=30f
xcwckc ckc vss cparasitic c=30f
xcwreleased released vss cparasitic c=20f
xcwboosted boosted vss cparasitic c=20f
xcwdec dec vss cparasitic c=20f
xcwd7 d7 vss cparasitic c=20f
xcwd6 d6 vss cparasitic c=20f
xcwd5 d5 vss cparasitic c=20f
xcwd4 d4 vss cparasitic c=20f
xcwd3 d3 vss cparasitic c=20f
xcwd2 d2 vss cparasitic c=20f
xcwd1 d1 vss cparasitic c=20f
xcwd0 d0 vss cparasitic c=20f
xcwrst rst_n vss cparasitic c=20f
.ends leaps_adc
