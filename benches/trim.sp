leaps offset step of every trim code, referred to the input by the 1-unit group

* includes
.include ../ip/leaps_adc.spice

* parameters
.param period={1/1.2e6}
.param edge=0.1n
.param rise0=200n
.param rise2={rise0 + 2*period}
.param rise3={rise0 + 3*period}
.param dwell=100n
.param unit_step={rise3 + 32*dwell}
.param stop={unit_step + 2*dwell}
.csparam vdd={vdd}
.csparam rise3={rise3}
.csparam dwell={dwell}
.csparam unit_step={unit_step}
.csparam stop={stop}

* sources
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vin vin_src 0 {vdd/2}
vpd pd_s 0 0
xpd pd pd_s vbench 0 sg13g2_buf_1

* source impedance, pad and board
rsource vin_src vin 1k
cpad vin 0 10p

* trim code 16, then 0 to 31 from rise 3
* each pulse train wraps to code 0 at the unit step, where a step in series
* with the same edge holds code 31
vhold4 hold4 0 pwl(0 {vdd} {rise3} {vdd} {rise3 + edge} 0 {unit_step} 0 {unit_step + edge} {vdd})
vhold3 hold3 0 pwl(0 0 {unit_step} 0 {unit_step + edge} {vdd})
vhold2 hold2 0 pwl(0 0 {unit_step} 0 {unit_step + edge} {vdd})
vhold1 hold1 0 pwl(0 0 {unit_step} 0 {unit_step + edge} {vdd})
vhold0 hold0 0 pwl(0 0 {unit_step} 0 {unit_step + edge} {vdd})
vtrim4 trim4_s hold4 pulse(0 {vdd} {rise3 + 16*dwell} {edge} {edge} {16*dwell - edge} {32*dwell})
vtrim3 trim3_s hold3 pulse(0 {vdd} {rise3 + 8*dwell} {edge} {edge} {8*dwell - edge} {16*dwell})
vtrim2 trim2_s hold2 pulse(0 {vdd} {rise3 + 4*dwell} {edge} {edge} {4*dwell - edge} {8*dwell})
vtrim1 trim1_s hold1 pulse(0 {vdd} {rise3 + 2*dwell} {edge} {edge} {2*dwell - edge} {4*dwell})
vtrim0 trim0_s hold0 pulse(0 {vdd} {rise3 + dwell} {edge} {edge} {dwell - edge} {2*dwell})
xtrim4 trim4 trim4_s vbench 0 sg13g2_buf_1
xtrim3 trim3 trim3_s vbench 0 sg13g2_buf_1
xtrim2 trim2 trim2_s vbench 0 sg13g2_buf_1
xtrim1 trim1 trim1_s vbench 0 sg13g2_buf_1
xtrim0 trim0 trim0_s vbench 0 sg13g2_buf_1

* circuit
* vin at vdd / 2 with trial code 1000_0000 holds top near vdd from rise 2,
* and at the unit step the code becomes 1000_0001
.subckt sar_ctrl clk start rst_n dec mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss
vtrack track_s vss pwl(0 0 {rise0} 0 {rise0 + edge} {vdd} {rise3} {vdd} {rise3 + edge} 0)
vsample sample_s vss pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
vd7 d7_s vss pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
vd0 d0_s vss pwl(0 0 {unit_step} 0 {unit_step + edge} {vdd})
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
xd0 d0 d0_s vddl vss sg13g2_buf_2
.ends sar_ctrl

xdut vdd 0 vin clk start pd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc

* saved nodes
.save v(xdut.xcore.top)

* control
.control
set num_threads=1
tran 1n $&stop 0 20n

* measures
* top is read late in each dwell, and once more after the unit step. meas
* keeps seven digits, so top is read to 1 uV
let top = vector(32)
let code = 0
while code < 32
  let read = rise3 + (code + 0.9)*dwell
  meas tran top_code find v(xdut.xcore.top) at=$&read
  let top[code] = top_code
  let code = code + 1
end
let read = unit_step + 0.9*dwell
meas tran top_unit find v(xdut.xcore.top) at=$&read

* figures
let unit = top_unit - top[31]
let lsb_mv = vdd/256*1e3
let referred = top/unit*lsb_mv
let steps = referred[1,31] - referred[0,30]
let unit_top_mv = unit*1e3
let step_min_mv = vecmin(steps)
let range_lsb = (referred[31] - referred[0])/lsb_mv
let step_max_mv = vecmax(abs(steps))

* with the unit step of the wrong sign the steps keep their size, so no
* figure is printed then
if unit > 0
  echo "unit_top_mv = $&unit_top_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "range_lsb = $&range_lsb"
  echo "step_max_mv = $&step_max_mv"
else
  echo "trim: the 1-unit group moved top by $&unit_top_mv mV"
end
.endc
.end
