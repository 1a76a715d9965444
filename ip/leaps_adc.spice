* leaps_adc top level, blocks only

* core with one supply port a block, so a bench can read each block's share
* of the supply current. vdd_reference is the conversion reference: m1's
* source with refsw's pump, and the comparator's reference input
.subckt leaps_core vdd_reference vdd_switch vdd_comparator vdd_power vss vin clk start pd
+ mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ trim4 trim3 trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready

xlogic clk start rst_n dec mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss sar_ctrl

xpower pd vddl rst_n track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vdd_power vss pwrsw

xswitch vin track sample released boosted d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 vdd_switch vss bpswitch

xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 vss cdac

* refsw's senses time the input switches and the drivers
xref top sample released boosted vdd_reference vss refsw

* dec is 1 while top is below vdd, so the trial bit stays
xcomp vdd_reference top ckc dec vdd_comparator vss comparator

* estimated wires between the blocks, about 0.2 fF/um, kept until the macro is
* assembled and its own wiring extracted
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
.ends leaps_core

.subckt leaps_adc vdd vss vin clk start pd
+ mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready
xcore vdd vdd vdd vdd vss vin clk start pd
+ mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_core
.ends leaps_adc
