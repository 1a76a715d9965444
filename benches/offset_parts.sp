leaps offset parts at top: switch pedestal, well coupling and comparator kickback

* includes
.include ../ip/leaps_adc.spice

* parameters
.param period={1/1.2e6}
.param edge=0.1n
.param rise0=200n
.param rise2={rise0 + 2*period}
.param rise3={rise0 + 3*period}
.param decide={rise3 + period/2}
.param stop={rise3 + period}

* sources
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vin vin_src 0 {vdd/2}
vpd pd_s 0 0
xtrim4 trim4 vbench vbench 0 sg13g2_buf_1
xtrim3 trim3 0 vbench 0 sg13g2_buf_1
xtrim2 trim2 vbench vbench 0 sg13g2_buf_1
xtrim1 trim1 0 vbench 0 sg13g2_buf_1
xtrim0 trim0 vbench vbench 0 sg13g2_buf_1
xpd pd pd_s vbench 0 sg13g2_buf_1

* source impedance, pad and board
rsource vin_src vin 1k
cpad vin 0 10p

* circuit
* vin at vdd / 2 with trial code 1000_0000 and the trim pins at the sampling
* code 21 moves no charge onto top, so top's distance from vdd is the sum of
* the parts, before the centring charge
.subckt sar_ctrl clk start rst_n dec mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss
vtrack track_s vss pwl(0 0 {rise0} 0 {rise0 + edge} {vdd} {rise3} {vdd} {rise3 + edge} 0)
vsample sample_s vss pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
vckc ckc_s vss pwl(0 0 {decide} 0 {decide + edge} {vdd})
vd7 d7_s vss pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
xtrack track track_s vddl vss sg13g2_buf_2
xsample sample sample_s vddl vss sg13g2_buf_2
xckc ckc ckc_s vddl vss sg13g2_buf_2
xd7 d7 d7_s vddl vss sg13g2_buf_2
xd6 d6 vss vddl vss sg13g2_buf_2
xd5 d5 vss vddl vss sg13g2_buf_2
xd4 d4 vss vddl vss sg13g2_buf_2
xd3 d3 vss vddl vss sg13g2_buf_2
xd2 d2 vss vddl vss sg13g2_buf_2
xd1 d1 vss vddl vss sg13g2_buf_2
xd0 d0 vss vddl vss sg13g2_buf_2
.ends sar_ctrl

xdut vdd 0 vin clk start pd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc

* measures
* the pedestal is read as the well starts to rise, the coupling once the
* drivers hold the plates again before the decision, and the kickback as
* top's mean over the integration. the plates float while the well rises,
* so top moves further in between, but its charge is fixed from the lift
.meas tran top_track find v(xdut.xcore.top) at={rise2 - 5n}
.meas tran t_lift when v(xdut.xcore.xref.well)={1.02*vdd} rise=1 from={rise2}
.meas tran top_released find v(xdut.xcore.top) when v(xdut.xcore.xref.well)={1.02*vdd} rise=1 from={rise2}
.meas tran t_boosted when v(xdut.xcore.boosted)={vdd/2} rise=1 from={rise2}
.meas tran top_search find v(xdut.xcore.top) at={decide - 5n}
.meas tran top_integration avg v(xdut.xcore.top) from={decide} to={decide + 10n}
.meas tran pedestal_mv param='(top_released - top_track)*1e3'
.meas tran well_coupling_mv param='(top_search - top_released)*1e3'
.meas tran kickback_mv param='(top_integration - top_search)*1e3'
.meas tran lift_ns param='(t_lift - rise2)*1e9'
.meas tran boost_ns param='(t_boosted - rise2)*1e9'

* saved nodes
.save v(xdut.xcore.top) v(xdut.xcore.xref.well) v(xdut.xcore.boosted)

* control
.tran 1n {stop} 0 2n
.control
set num_threads=1
.endc
.end
