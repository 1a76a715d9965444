comparator offset on dec, bisected at vdd common mode

* includes
.include ../ip/comparator.spice

* parameters
.param period={1/1.2e6}
.param edge=0.1n
.param decide=100n
.param sample={decide + period/2}
.param dv=0
.param last=0

* sources
* both inputs see the same source: 1 kOhm and a top-plate sized capacitor
vdd vdd 0 {vdd}
vreference reference_s 0 {vdd}
vtop top_s 0 {vdd + dv}
rreference reference_s inp 1k
rtop top_s inn 1k
creference inp 0 1.6p
ctop inn 0 1.6p
vckc ckc_s 0 pwl(0 0 {decide} 0 {decide + edge} {vdd})
vclk clk_s 0 pwl(0 0 {sample} 0 {sample + edge} {vdd})
xckc ckc ckc_s vdd 0 sg13g2_buf_2
xclk clk clk_s vdd 0 sg13g2_buf_1

* circuit
xdut inp inn ckc dec vdd 0 comparator
xregister q q_n clk dec vdd vdd 0 sg13g2_dfrbp_1
* the sr latch holds the last decision through reset, as in a search
.ic v(dec)={last*vdd}

* saved nodes
.save v(q) v(vdd)

* control
* dec is high when inp is above inn, so q is high below the offset. each
* pass is a fresh operating point with the comparator in reset and dec at
* the last decision. a q still between the rails at the end is metastable,
* so the threshold is there. the offset is the middle of the thresholds after
* a low and a high decision, and their distance the hysteresis
.control
set num_threads=1
let span = 4m
let steps = 9
let stop = 540n
let limits = vector(2)
let decisions = vector(2)
let thresholds = vector(2)
let rail = vector(1)

let last = 0
while last < 2
  alterparam last = $&last
  let limits[0] = -span
  let limits[1] = span

  * bracket
  let side = 0
  while side < 2
    let level = limits[side]
    alterparam dv = $&level
    reset
    tran 0.5n $&stop
    meas tran supply find v(vdd) at=1n
    let rail[0] = supply
    meas tran q_end find v(q) at=$&stop
    set settled = 0
    if q_end gt 0.9*rail
      set settled = 1
    end
    if q_end lt 0.1*rail
      set settled = 2
    end
    destroy all
    let decisions[side] = $settled
    let side = side + 1
  end
  if decisions[0] ne 1 or decisions[1] ne 2
    echo the bracket failed: q was not high at -span and low at +span
    quit 1
  end

  * bisection
  let step = 0
  while step < steps
    let middle = (limits[0] + limits[1])/2
    alterparam dv = $&middle
    reset
    tran 0.5n $&stop
    meas tran q_end find v(q) at=$&stop
    set settled = 0
    if q_end gt 0.9*rail
      set settled = 1
    end
    if q_end lt 0.1*rail
      set settled = 2
    end
    destroy all
    if $settled = 0
      let limits[0] = middle
      let limits[1] = middle
      let step = steps
    else
      let limits[$settled - 1] = middle
    end
    let step = step + 1
  end
  let thresholds[last] = (limits[0] + limits[1])/2
  let last = last + 1
end

let offset = (thresholds[0] + thresholds[1])/2
let offset_mv = offset*1e3
let hysteresis_mv = (thresholds[1] - thresholds[0])*1e3
let offset_lsb = abs(offset)/(rail/256)
echo hysteresis_mv = $&hysteresis_mv
echo offset_mv = $&offset_mv
echo offset_lsb = $&offset_lsb
.endc
.end
