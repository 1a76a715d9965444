bpswitch track settling into the array

* includes
.include ../ip/bpswitch.spice
.include ../ip/cdac.spice

* parameters
.param period={1/1.2e6}
.param rise0=200n
.param released_delay=10n
.param boosted_delay=100n
.param stop={rise0 + 14*period + 200n}

* sources
* two conversions of twelve cycles: the plates hold code 0 and the input steps
* to vdd at the first rise 0, then hold code 255 and the input steps to 0.
* refsw's senses are delayed copies of sample, and top is held at vdd
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtop top 0 {vdd}
vhalf half 0 {vdd/2}
vedge edge 0 {0.95*vdd}
vsource vin_s 0 pwl(0 0 {rise0} 0 {rise0 + 1n} {vdd} {rise0 + 12*period} {vdd} {rise0 + 12*period + 1n} 0)
rsource vin_s vin 1k
cpad vin 0 10p
vtrack track_s 0 pulse(0 {vdd} {rise0} 1n 1n {3*period} {12*period})
vsample sample_s 0 pulse(0 {vdd} {rise0 + 2*period} 1n 1n {9*period} {12*period})
vreleased released_s 0 pulse(0 {vdd} {rise0 + 2*period + released_delay} 1n 1n {9*period} {12*period})
vboosted boosted_s 0 pulse(0 {vdd} {rise0 + 2*period + boosted_delay} 1n 1n {9*period - boosted_delay} {12*period})
vcode code_s 0 pwl(0 0 {rise0 + 3*period} 0 {rise0 + 3*period + 1n} {vdd})
xtrack track track_s vbench 0 sg13g2_buf_2
xsample sample sample_s vbench 0 sg13g2_buf_2
xreleased released released_s vbench 0 sg13g2_buf_2
xboosted boosted boosted_s vbench 0 sg13g2_buf_2
xcode code code_s vbench 0 sg13g2_buf_2
xtrimhigh trim_high vbench vbench 0 sg13g2_buf_2

* circuit
xdut vin track sample released boosted code code code code code code code code trim_high 0 0 0 0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 vdd 0 bpswitch
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 0 cdac

.control
set num_threads=1
save v(xdut.tgon) v(half) v(edge) v(vdd) v(vin) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 1n 11.9u 0 2n

* measures
* the edge starts where tgon has fallen to 95% of the supply: the plates are
* read there, before the edge's own coupling moves them, since m1 has frozen
* the charge on top by then. the half-supply crossing checks the sequence
meas tran supply find v(vdd) at=100n
meas tran edge_up when v(xdut.tgon)=v(edge) fall=1
meas tran edge_down when v(xdut.tgon)=v(edge) fall=2
meas tran off_up when v(xdut.tgon)=v(half) fall=1
meas tran off_down when v(xdut.tgon)=v(half) fall=2
meas tran tgon_up max v(xdut.tgon) from=200n to=1.8u
meas tran start_up find v(b8) at=199n
meas tran start_down find v(b8) at=10.19u
meas tran vin_up find v(vin) at=edge_up
meas tran vin_down find v(vin) at=edge_down
meas tran b8_up find v(b8) at=edge_up
meas tran b7_up find v(b7) at=edge_up
meas tran b6_up find v(b6) at=edge_up
meas tran b5_up find v(b5) at=edge_up
meas tran b4_up find v(b4) at=edge_up
meas tran b3_up find v(b3) at=edge_up
meas tran b2_up find v(b2) at=edge_up
meas tran b1_up find v(b1) at=edge_up
meas tran b0_up find v(b0) at=edge_up
meas tran b8_down find v(b8) at=edge_down
meas tran b7_down find v(b7) at=edge_down
meas tran b6_down find v(b6) at=edge_down
meas tran b5_down find v(b5) at=edge_down
meas tran b4_down find v(b4) at=edge_down
meas tran b3_down find v(b3) at=edge_down
meas tran b2_down find v(b2) at=edge_down
meas tran b1_down find v(b1) at=edge_down
meas tran b0_down find v(b0) at=edge_down

* figures
* the charge that each group's plate still owes top, in units of the lsb's charge
* (one unit times vdd), summed with the groups' weights
let sum_up = 128*(supply - b8_up) + 64*(supply - b7_up) + 32*(supply - b6_up) + 16*(supply - b5_up) + 8*(supply - b4_up) + 4*(supply - b3_up) + 2*(supply - b2_up) + (supply - b1_up) + (supply - b0_up)
let sum_down = 128*b8_down + 64*b7_down + 32*b6_down + 16*b5_down + 8*b4_down + 4*b3_down + 2*b2_down + b1_down + b0_down
let error_up_lsb = abs(sum_up) / supply
let error_down_lsb = abs(sum_down) / supply
let error_lsb = max(error_up_lsb, error_down_lsb)
let sample_edge_up = 200n + 2/1.2e6
let sample_edge_down = 200n + 14/1.2e6

* set-up: plates at the far rail before each step, the tgs fully on, turned
* off by the sequence after the sampling edge, and the pin settled
let ready = 1
if start_up > 0.02*supply
  echo "bpswitch_track: b8 at $&start_up V before the step up"
  let ready = 0
end
if start_down < 0.98*supply
  echo "bpswitch_track: b8 at $&start_down V before the step down"
  let ready = 0
end
if tgon_up < 0.95*supply
  echo "bpswitch_track: tgon reached only $&tgon_up V"
  let ready = 0
end
if edge_up < sample_edge_up or off_up > sample_edge_up + 50n or edge_down < sample_edge_down or off_down > sample_edge_down + 50n
  echo "bpswitch_track: the tgs turned off at $&off_up s and $&off_down s, away from the sampling edges"
  let ready = 0
end
if abs(vin_up - supply) > 1m or abs(vin_down) > 1m
  echo "bpswitch_track: the pin stood at $&vin_up V and $&vin_down V"
  let ready = 0
end
if ready = 1
  echo "error_up_lsb = $&error_up_lsb"
  echo "error_down_lsb = $&error_down_lsb"
  echo "error_lsb = $&error_lsb"
end
.endc
.end
