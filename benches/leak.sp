leaps top-plate droop with top held at 1.5 vdd

* includes
.include ../ip/leaps_adc.spice

* parameters
.param period={1/1.2e6}
.param edge=0.1n
.param rise0=200n
.param rise2={rise0 + 2*period}
.param rise3={rise0 + 3*period}
.param rise11={rise0 + 11*period}
.param stop={rise0 + 11.1*period}
.param lsb={vdd/256}

* sources
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vin vin_src 0 0
vtrim4 trim4_s 0 {vdd}
vpd pd_s 0 0
xtrim4 trim4 trim4_s vbench 0 sg13g2_buf_1
xtrim3 trim3 0 vbench 0 sg13g2_buf_1
xtrim2 trim2 0 vbench 0 sg13g2_buf_1
xtrim1 trim1 0 vbench 0 sg13g2_buf_1
xtrim0 trim0 0 vbench 0 sg13g2_buf_1
xpd pd pd_s vbench 0 sg13g2_buf_1

* source impedance, pad and board
rsource vin_src vin 1k
cpad vin 0 10p

* circuit
* vin at 0 with trial code 1000_0000 lifts top to 1.5 vdd at rise 2, and
* without decisions only leakage moves it until sample falls at rise 11
.subckt sar_ctrl clk start rst_n dec track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss
vtrack track_s vss pwl(0 0 {rise0} 0 {rise0 + edge} {vdd} {rise3} {vdd} {rise3 + edge} 0)
vsample sample_s vss pwl(0 0 {rise2} 0 {rise2 + edge} {vdd} {rise11} {vdd} {rise11 + edge} 0)
vd7 d7_s vss pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
xtrack track track_s vddl vss sg13g2_buf_2
xsample sample sample_s vddl vss sg13g2_buf_2
xckc ckc vss vddl vss sg13g2_buf_2
xd7 d7 d7_s vddl vss sg13g2_buf_2
xd6 d6 vss vddl vss sg13g2_buf_2
xd5 d5 vss vddl vss sg13g2_buf_2
xd4 d4 vss vddl vss sg13g2_buf_2
xd3 d3 vss vddl vss sg13g2_buf_2
xd2 d2 vss vddl vss sg13g2_buf_2
xd1 d1 vss vddl vss sg13g2_buf_2
xd0 d0 vss vddl vss sg13g2_buf_2
.ends sar_ctrl

xdut vdd 0 vin clk start pd trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc

* measures
.meas tran top_before find v(xdut.top) at={rise2 - 20n}
.meas tran top_held_v find v(xdut.top) at={rise2 + 0.6*period}
.meas tran top_end find v(xdut.top) at={rise11 - 10n}
.meas tran droop_mv param='(top_end - top_held_v)*1e3'
.meas tran gain param='(top_held_v - top_before)/(vdd/2)'
* top_boosted finds nothing unless top passed 1.25 vdd (a gain of 0.5), and
* error_lsb takes it with a weight of 0, so it fails with it and the run is
* voided when top fell short of 1.5 vdd
.meas tran top_boosted when v(xdut.top)={1.25*vdd} rise=1 from={rise2} to={rise2 + 0.6*period}
.meas tran error_lsb param='abs(droop_mv)*1e-3/gain/lsb + 0*top_boosted'

* saved nodes
.save v(xdut.top)

* control
* reltol=1e-4 resolves top only to some 0.2 mV at 1.9 V (0.04 LSB), so this
* run tightens the tolerances to resolve 2 uV
.option reltol=1e-6 vntol=1e-9
.tran 1n {stop} 0 20n
.control
set num_threads=1
.endc
.end
