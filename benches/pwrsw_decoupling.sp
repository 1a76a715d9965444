pwrsw decoupling capacitance on vddl

* includes
.include ../ip/pwrsw.spice

* sources
vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vvddl vddl 0 dc {vdd} ac 1
vgate gate 0 dc {vdd} ac 1

* circuit
* the block asleep with vddl held at vdd, so the header is off and the probe
* sees the block's own capacitance on vddl
xdut pd vddl rst_n track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vdd 0 pwrsw
* a lone device at xdec's size, for the kit model's own figure
xdecoupling 0 gate 0 0 sg13_lv_nmos w=80u l=10u ng=8

.control
set num_threads=1
save i(vvddl) i(vgate)
op
let vddl_leak_na = -i(vvddl) * 1e9
let decoupling_leak_na = -i(vgate) * 1e9
* at ff_hot the gate's tunnelling conductance is a fifth of the capacitive
* current at 1 MHz, so the probe runs at 10 MHz
ac lin 1 10meg 10meg

* measures
let omega = 2 * pi * 10meg
let vddl_pf = -imag(i(vvddl)) / omega * 1e12
let decoupling_pf = -imag(i(vgate)) / omega * 1e12
let vddl_loss = abs(real(i(vvddl)) / imag(i(vvddl)))
let decoupling_loss = abs(real(i(vgate)) / imag(i(vgate)))

* figures
* a probe that sees more than a tenth of its current in phase is not
* looking at a capacitance
if (vddl_loss < 0.1) & (decoupling_loss < 0.1) & (decoupling_pf > 0)
  echo "vddl_pf = $&vddl_pf"
  echo "decoupling_pf = $&decoupling_pf"
  echo "vddl_leak_na = $&op1.vddl_leak_na"
  echo "decoupling_leak_na = $&op1.decoupling_leak_na"
else
  echo "pwrsw_decoupling: loss $&vddl_loss on vddl and $&decoupling_loss on the lone device"
end
.endc
.end
