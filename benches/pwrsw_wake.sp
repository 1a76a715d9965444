pwrsw wake-up from a decayed vddl

* includes
.include ../ip/pwrsw.spice
.include ../build/sar_ctrl.spice

* sources
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xpd pd pd_s vbench 0 sg13g2_buf_1

* circuit
xdut pd vddl rst_n track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vdd 0 pwrsw
* the mapped logic on vddl with its clock stopped, so its gates, wells and
* leakage are the load; the comparator's decision held low
xlogic 0 0 rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl 0 sar_ctrl

.control
set num_threads=1
save v(vdd) v(pd) v(vddl) v(rst_n)
* the run opens on the operating point with pd high, which is vddl after an
* unbounded sleep, and pd falls at 50 ns. the 0.25 ns step limit keeps a
* step from spanning the flip-flops' reset release (doc/failures/wake-bench-stall.rst)
tran 0.25n 300n 0 0.25n

* measures
meas tran supply find v(vdd) at=25n
meas tran supply_low min v(vdd)
meas tran supply_high max v(vdd)
let half = 0.5 * supply
let settled = 0.99 * supply
meas tran pd_early min v(pd) from=0 to=45n
meas tran pd_fall when v(pd)=$&half fall=1
meas tran pd_late max v(pd) from=70n to=300n
meas tran asleep find v(vddl) at=50n
meas tran vddl_up when v(vddl)=$&settled rise=last
meas tran reset_up when v(rst_n)=$&half rise=1
meas tran vddl_end min v(vddl) from=250n to=300n
meas tran reset_end min v(rst_n) from=250n to=300n

* figures
let vddl_ns = (vddl_up - pd_fall) * 1e9
let reset_ns = (reset_up - pd_fall) * 1e9
let settle_ns = max(vddl_ns, reset_ns)
let fault = 0
if (supply < 1.09) | (supply > 1.31) | (supply_high - supply_low > 1m)
  echo "pwrsw_wake: vdd at $&supply_low to $&supply_high V, not the corner's level"
  let fault = 1
end
if (pd_early < 0.95 * supply) | (abs(pd_fall - 50n) > 5n) | (pd_late > 0.05 * supply)
  echo "pwrsw_wake: pd did not fall once at 50 ns (crossing at $&pd_fall s)"
  let fault = 1
end
if asleep > 0.05 * supply
  echo "pwrsw_wake: vddl at $&asleep V when pd fell, not decayed"
  let fault = 1
end
if (vddl_end < settled) | (reset_end < 0.95 * supply)
  echo "pwrsw_wake: vddl or rst_n not up at the end of the run"
  let fault = 1
end
if fault = 0
  echo "settle_ns = $&settle_ns"
  echo "vddl_ns = $&vddl_ns"
  echo "reset_ns = $&reset_ns"
end
.endc
.end
