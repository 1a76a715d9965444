# times in ns, capacitances in pF, as in the kit's Liberty. the flow reads this
# file again once the tree is built (flow/post_cts.tcl), and so does the
# readout, so the port budgets then count from the registers' mean clock arrival
source /opt/signoff/sdc.tcl

current_design sar_ctrl

# CLK, 1.2 MHz
set clk_period 833.3
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load: the inputs come across the macro from kit cells; each
# output is a control wire of 20 to 30 fF (ip/leaps_adc.spice) with the gates
# that it drives
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set outside [at_mean_arrival clk]

# start: a level from the host's register on the same CLK; the host's
# clock-to-output and the wire take at most a fifth of the period, and no
# less than nothing
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports start]
set_input_delay {*}$outside -min 0 [get_ports start]

# mode and the register file's write port come from the same host registers
set host_inputs [get_ports {mode[*] cfg_we cfg_addr[*] cfg_data[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0 $host_inputs

# dec: the comparator's SR latch, set after ckc rises at the falling CLK edge
# and read at the next rising edge. Its budget is 200 ns after the falling
# edge for ckc's path and the decision, plus a tenth of the period for a
# falling edge that comes late (CLK may have a 60% high half). The latch holds
# DEC until the next decision, which begins at the next falling edge, so DEC
# changes no earlier than that edge
set_input_delay {*}$outside -clock_fall -max [expr {200 + 0.1 * $clk_period}] [get_ports dec]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports dec]

# rst_n: asynchronous, from the power switch, released 40 to 60 ns after PD
# falls at any time against CLK. The synchroniser sync[1:0] keeps every other
# register idle until READY rises, so no release is timed against CLK. The
# reset keeps a bound of 20 ns from the pin to every register, and no hold
# check (removal included)
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# track, sample and d[7:0] drive bpswitch, refsw and the array's drivers,
# and these settle before the comparator samples at the next falling CLK edge,
# when ckc rises: 250 ns before that edge are theirs, plus a tenth of the
# period for a falling edge that comes early (CLK may have a 40% high half)
set_output_delay {*}$outside -clock_fall -max [expr {250 + 0.1 * $clk_period}] [get_ports {track sample d[*]}]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports {track sample d[*]}]

# dout[7:0], done and ready: read by the host at a rising CLK edge; the wire
# and the host's setup take at most a fifth of the period
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {dout[*] done ready}]
set_output_delay {*}$outside -min 0 [get_ports {dout[*] done ready}]

# ckc gets no output delay: it is the comparator's clock, the falling CLK
# edge through the inverter, the clock gate and the ready mask, and no data.
# The gate's own enable check (GATE against CLK of sg13g2_lgcp_1) is timed
# from the Liberty, and the outputs above are timed to the falling CLK edge,
# which ckc only follows. The gate's check has some 400 ns to spare, which
# covers any duty cycle of 40 to 60%
