leaps energy per conversion, logic as kit cells

* includes
.include ../ip/leaps_adc.spice
.include ../build/sar_ctrl.spice

* parameters
.param period={1/1.2e6}
.param clk_delay=400n

* sources
* a 0 v source into each of the core's supply ports, so every block's share
* comes from the same run as the total
vdd vdd 0 {vdd}
vreference vdd vdd_reference 0
vswitch vdd vdd_switch 0
vcomparator vdd vdd_comparator 0
vpower vdd vdd_power 0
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
* mode and register file pins low: the full search with the reset registers
xconfig_low config_low 0 vbench 0 sg13g2_buf_1

* circuit
xdut vdd_reference vdd_switch vdd_comparator vdd_power 0 vin clk start pd
+ config_low config_low config_low config_low config_low config_low config_low
+ config_low config_low config_low config_low config_low config_low config_low config_low
+ trim4 trim3 trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_core

.control
set num_threads=1
save i(vdd) v(vdd) i(vreference) i(vswitch) i(vcomparator) i(vpower)
* a 1 ns step limit: with 2 ns, Newton failed once as the comparator regenerated
tran 1n 12.07u 0 1n

* measures
* the window is rise 0 to rise 12 less 10 ns (launch at 400 ns plus two periods)
meas tran charge integ i(vdd) from=2.056667u to=12.056667u
meas tran charge_reference integ i(vreference) from=2.056667u to=12.056667u
meas tran charge_switch integ i(vswitch) from=2.056667u to=12.056667u
meas tran charge_comparator integ i(vcomparator) from=2.056667u to=12.056667u
meas tran charge_power integ i(vpower) from=2.056667u to=12.056667u
meas tran supply find v(vdd) at=1u

* figures
* the block sources run from the pin, so their currents are positive
let energy_pj = -charge * supply * 1e12
let energy_reference_pj = charge_reference * supply * 1e12
let energy_switch_pj = charge_switch * supply * 1e12
let energy_comparator_pj = charge_comparator * supply * 1e12
let energy_power_pj = charge_power * supply * 1e12
let parts_pj = energy_reference_pj + energy_switch_pj + energy_comparator_pj + energy_power_pj
let split_error = abs(parts_pj - energy_pj) / energy_pj

* the blocks' shares must add up to the pin's, or none is printed
if split_error <= 0.02
  echo "energy_pj = $&energy_pj"
  echo "energy_reference_pj = $&energy_reference_pj"
  echo "energy_switch_pj = $&energy_switch_pj"
  echo "energy_comparator_pj = $&energy_comparator_pj"
  echo "energy_power_pj = $&energy_power_pj"
else
  echo "energy: the blocks sum to $&parts_pj pJ against $&energy_pj pJ at the pin"
end
.endc
.end
