refsw leakage from top held at 1.5 vdd

* includes
.include ../ip/refsw.spice

* parameters
.param period={1/1.2e6}
.param rise=1u
.param c_array=1.64p

* sources
vdd vdd 0 {vdd}
vsample sample_s 0 pulse(0 {vdd} {rise} 0.1n 0.1n {9.5*period} {20*period})
vtop top 0 pwl(0 {vdd} {rise + 300n} {vdd} {rise + 320n} {1.5*vdd})
xbuffer sample sample_s vdd 0 sg13g2_buf_2

* circuit
xdut top sample released boosted vdd 0 refsw
* bpswitch's gates on the senses
creleased released 0 5f
cboosted boosted 0 5f

* measures
* i(vtop) is negative for current into top; the window opens once the well is boosted and top has settled
.meas tran itop avg i(vtop) from={rise + 0.6*period} to={rise + 9*period}
.meas tran leak_pa param='-itop*1e12'
.meas tran error_lsb param='abs(itop)*9*period/c_array/(vdd/256)'
.meas tran well_v find v(xdut.well) at={rise + 9*period}

* saved nodes
.save i(vtop) v(xdut.well) v(top) v(sample)

* control
* a tran command inside .control ran twice under ngspice -b, and the param measures failed on the second pass
.tran 1n 9.4u 0 2n
.control
set num_threads=1
.endc
.end
