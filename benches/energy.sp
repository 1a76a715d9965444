leaps energy per conversion

* includes
.include ../ip/leaps_adc.spice
.include ../build/sar_ctrl.spice

* parameters
.param period={1/1.2e6}
.param clk_delay=400n
.param launch={clk_delay + 2*period}
.param window_start={launch - 10n}
.param window_stop={launch + 12*period - 10n}

* sources
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vin vin_src 0 {0.4*vdd}
rsource vin_src vin 1k
cpad vin 0 1p
vclk clk_s 0 pulse(0 {vdd} {clk_delay} 0.1n 0.1n {period/2 - 0.1n} {period})
vstart start_s 0 {vdd}
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vtrimhigh trim_high 0 {vdd}
xclk clk clk_s vbench 0 sg13g2_buf_1
xstart start start_s vbench 0 sg13g2_buf_1
xpd pd pd_s vbench 0 sg13g2_buf_1
xtrim4 trim4 trim_high vbench 0 sg13g2_buf_1
xtrim3 trim3 0 vbench 0 sg13g2_buf_1
xtrim2 trim2 0 vbench 0 sg13g2_buf_1
xtrim1 trim1 0 vbench 0 sg13g2_buf_1
xtrim0 trim0 0 vbench 0 sg13g2_buf_1

* circuit
xdut vdd 0 vin clk start pd trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc

* measures
.meas tran charge integ i(vdd) from={window_start} to={window_stop}
.meas tran energy_pj param='-charge*vdd*1e12'

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vdd)
tran 1n 12.07u 0 2n
.endc
.end
