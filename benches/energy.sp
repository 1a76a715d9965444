leaps energy per conversion

* includes
.include ../ip/leaps_adc.spice
.include ../build/sar_ctrl.spice

* parameters
.param period={1/1.2e6}
.param clk_delay=400n

* sources
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vin vin_src 0 {0.4*vdd}
rsource vin_src vin 1k
cpad vin 0 10p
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

.control
set num_threads=1
save i(vdd) v(vdd) i(v.xdut.vrefsw) i(v.xdut.vbpswitch) i(v.xdut.vcomparator) i(v.xdut.vlogic)
* a 1 ns step limit: with 2 ns, Newton failed once as the comparator regenerated
tran 1n 12.07u 0 1n

* measures
* the window is rise 0 to rise 12 less 10 ns (launch at 400 ns plus two periods)
meas tran charge integ i(vdd) from=2.056667u to=12.056667u
meas tran charge_refsw integ i(v.xdut.vrefsw) from=2.056667u to=12.056667u
meas tran charge_bpswitch integ i(v.xdut.vbpswitch) from=2.056667u to=12.056667u
meas tran charge_comparator integ i(v.xdut.vcomparator) from=2.056667u to=12.056667u
meas tran charge_logic integ i(v.xdut.vlogic) from=2.056667u to=12.056667u
meas tran supply find v(vdd) at=1u

* figures
* the block sources run from the pin, so their currents are positive
let energy_pj = -charge * supply * 1e12
let energy_refsw_pj = charge_refsw * supply * 1e12
let energy_bpswitch_pj = charge_bpswitch * supply * 1e12
let energy_comparator_pj = charge_comparator * supply * 1e12
let energy_logic_pj = charge_logic * supply * 1e12
let parts_pj = energy_refsw_pj + energy_bpswitch_pj + energy_comparator_pj + energy_logic_pj
let split_error = abs(parts_pj - energy_pj) / energy_pj

* the blocks' shares must add up to the pin's, or none is printed
if split_error <= 0.02
  echo "energy_pj = $&energy_pj"
  echo "energy_refsw_pj = $&energy_refsw_pj"
  echo "energy_bpswitch_pj = $&energy_bpswitch_pj"
  echo "energy_comparator_pj = $&energy_comparator_pj"
  echo "energy_logic_pj = $&energy_logic_pj"
else
  echo "energy: the blocks sum to $&parts_pj pJ against $&energy_pj pJ at the pin"
end
.endc
.end
