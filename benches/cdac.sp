leaps cdac group capacitances

* parameters
.param window=20n ramp=5n step={vdd}
.param stop={16*window}

* sources
* each plate ramps by vdd in a window of its own while top is held at 0 V,
* and the last window lifts top itself to find its parasitic to vss
vb8 b8 0 pwl(0 0 {0.5*window} 0 {0.5*window+ramp} {step} {stop} {step})
vb7 b7 0 pwl(0 0 {1.5*window} 0 {1.5*window+ramp} {step} {stop} {step})
vb6 b6 0 pwl(0 0 {2.5*window} 0 {2.5*window+ramp} {step} {stop} {step})
vb5 b5 0 pwl(0 0 {3.5*window} 0 {3.5*window+ramp} {step} {stop} {step})
vb4 b4 0 pwl(0 0 {4.5*window} 0 {4.5*window+ramp} {step} {stop} {step})
vb3 b3 0 pwl(0 0 {5.5*window} 0 {5.5*window+ramp} {step} {stop} {step})
vb2 b2 0 pwl(0 0 {6.5*window} 0 {6.5*window+ramp} {step} {stop} {step})
vb1 b1 0 pwl(0 0 {7.5*window} 0 {7.5*window+ramp} {step} {stop} {step})
vb0 b0 0 pwl(0 0 {8.5*window} 0 {8.5*window+ramp} {step} {stop} {step})
vt4 t4 0 pwl(0 0 {9.5*window} 0 {9.5*window+ramp} {step} {stop} {step})
vt3 t3 0 pwl(0 0 {10.5*window} 0 {10.5*window+ramp} {step} {stop} {step})
vt2 t2 0 pwl(0 0 {11.5*window} 0 {11.5*window+ramp} {step} {stop} {step})
vt1 t1 0 pwl(0 0 {12.5*window} 0 {12.5*window+ramp} {step} {stop} {step})
vt0 t0 0 pwl(0 0 {13.5*window} 0 {13.5*window+ramp} {step} {stop} {step})
vtop top_src 0 pwl(0 0 {14.5*window} 0 {14.5*window+ramp} {step} {stop} {step})
vtop_sense top_src top 0

* circuit
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 0 cdac

* measures
.meas tran q_b8 integ i(vtop_sense) from={0.5*window-1n} to={0.5*window+ramp+5n}
.meas tran q_b7 integ i(vtop_sense) from={1.5*window-1n} to={1.5*window+ramp+5n}
.meas tran q_b6 integ i(vtop_sense) from={2.5*window-1n} to={2.5*window+ramp+5n}
.meas tran q_b5 integ i(vtop_sense) from={3.5*window-1n} to={3.5*window+ramp+5n}
.meas tran q_b4 integ i(vtop_sense) from={4.5*window-1n} to={4.5*window+ramp+5n}
.meas tran q_b3 integ i(vtop_sense) from={5.5*window-1n} to={5.5*window+ramp+5n}
.meas tran q_b2 integ i(vtop_sense) from={6.5*window-1n} to={6.5*window+ramp+5n}
.meas tran q_b1 integ i(vtop_sense) from={7.5*window-1n} to={7.5*window+ramp+5n}
.meas tran q_b0 integ i(vtop_sense) from={8.5*window-1n} to={8.5*window+ramp+5n}
.meas tran q_t4 integ i(vtop_sense) from={9.5*window-1n} to={9.5*window+ramp+5n}
.meas tran q_t3 integ i(vtop_sense) from={10.5*window-1n} to={10.5*window+ramp+5n}
.meas tran q_t2 integ i(vtop_sense) from={11.5*window-1n} to={11.5*window+ramp+5n}
.meas tran q_t1 integ i(vtop_sense) from={12.5*window-1n} to={12.5*window+ramp+5n}
.meas tran q_t0 integ i(vtop_sense) from={13.5*window-1n} to={13.5*window+ramp+5n}
.meas tran q_top integ i(vtop_sense) from={14.5*window-1n} to={14.5*window+ramp+5n}
.meas tran c_b8_ff param='-q_b8/step*1e15'
.meas tran c_b7_ff param='-q_b7/step*1e15'
.meas tran c_b6_ff param='-q_b6/step*1e15'
.meas tran c_b5_ff param='-q_b5/step*1e15'
.meas tran c_b4_ff param='-q_b4/step*1e15'
.meas tran c_b3_ff param='-q_b3/step*1e15'
.meas tran c_b2_ff param='-q_b2/step*1e15'
.meas tran c_b1_ff param='-q_b1/step*1e15'
.meas tran c_b0_ff param='-q_b0/step*1e15'
.meas tran c_t4_ff param='-q_t4/step*1e15'
.meas tran c_t3_ff param='-q_t3/step*1e15'
.meas tran c_t2_ff param='-q_t2/step*1e15'
.meas tran c_t1_ff param='-q_t1/step*1e15'
.meas tran c_t0_ff param='-q_t0/step*1e15'
.meas tran c_array_ff param='c_b8_ff+c_b7_ff+c_b6_ff+c_b5_ff+c_b4_ff+c_b3_ff+c_b2_ff+c_b1_ff+c_b0_ff+c_t4_ff+c_t3_ff+c_t2_ff+c_t1_ff+c_t0_ff'
.meas tran c_top_parasitic_ff param='q_top/step*1e15-c_array_ff'
* each search group against its share of the 256 units of b8 to b0
.meas tran c_search_ff param='c_b8_ff+c_b7_ff+c_b6_ff+c_b5_ff+c_b4_ff+c_b3_ff+c_b2_ff+c_b1_ff+c_b0_ff'
.meas tran error_b8_lsb param='abs(c_b8_ff/c_search_ff*256-128)'
.meas tran error_b7_lsb param='abs(c_b7_ff/c_search_ff*256-64)'
.meas tran error_b6_lsb param='abs(c_b6_ff/c_search_ff*256-32)'
.meas tran error_b5_lsb param='abs(c_b5_ff/c_search_ff*256-16)'
.meas tran error_b4_lsb param='abs(c_b4_ff/c_search_ff*256-8)'
.meas tran error_b3_lsb param='abs(c_b3_ff/c_search_ff*256-4)'
.meas tran error_b2_lsb param='abs(c_b2_ff/c_search_ff*256-2)'
.meas tran error_b1_lsb param='abs(c_b1_ff/c_search_ff*256-1)'
.meas tran error_b0_lsb param='abs(c_b0_ff/c_search_ff*256-1)'
.meas tran weight_error_lsb param='max(max(max(max(max(max(max(max(error_b8_lsb,error_b7_lsb),error_b6_lsb),error_b5_lsb),error_b4_lsb),error_b3_lsb),error_b2_lsb),error_b1_lsb),error_b0_lsb)'

* saved nodes
.save i(vtop_sense)

* control
.tran 0.1n {stop}
.control
set num_threads=1
.endc
.end
