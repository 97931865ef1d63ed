* Stico comparator switching point

* One decision per run, from reset, with VINT held a step away from VTH.
* A bisection on the step finds where D turns from 1 (VINT below the
* switching point) to 0, to 0.25 mV. Run on a mismatch sample, the step
* found is that sample's input offset.

.param tper = 2.604167u
.param tclk = 1u
.param vth = {vdd/2}
.param vstep = 0
.csparam vddc = {vdd}
.csparam tperc = {tper}
.csparam tclkc = {tclk}

* supplies, comparator alone on vdd, as in comparator_tran
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock through kit buffers: the first rise at tclk is the decision
vclk clk_src 0 pulse(0 {vdd} {tclk} 5n 5n {tper/2-5n} {tper})
rclk clk_src clk_in 1k
xclkbuf1 clk_mid clk_in vdrv 0 sg13g2_buf_1
xclkbuf2 clk clk_mid vdrv 0 sg13g2_buf_2

* breakpoints every 0.5 ns through the clock rise: on some mismatch
* samples the kit's clock buffers stopped ngspice there with a too-small
* timestep when a step spanned their switching
vbrk brk 0 pwl(0 0
+ {tclk-2n} 0 {tclk-1.5n} 0 {tclk-1n} 0 {tclk-0.5n} 0 {tclk+0n} 0 {tclk+0.5n} 0
+ {tclk+1n} 0 {tclk+1.5n} 0 {tclk+2n} 0 {tclk+2.5n} 0 {tclk+3n} 0 {tclk+3.5n} 0
+ {tclk+4n} 0 {tclk+4.5n} 0 {tclk+5n} 0 {tclk+5.5n} 0 {tclk+6n} 0 {tclk+6.5n} 0
+ {tclk+7n} 0 {tclk+7.5n} 0 {tclk+8n} 0 {tclk+8.5n} 0 {tclk+9n} 0 {tclk+9.5n} 0
+ {tclk+10n} 0 {tclk+10.5n} 0 {tclk+11n} 0 {tclk+11.5n} 0 {tclk+12n} 0 {tclk+12.5n} 0
+ {tclk+13n} 0 {tclk+13.5n} 0 {tclk+14n} 0 {tclk+14.5n} 0 {tclk+15n} 0 {tclk+15.5n} 0
+ {tclk+16n} 0 {tclk+16.5n} 0 {tclk+17n} 0 {tclk+17.5n} 0 {tclk+18n} 0)
rbrk brk 0 1meg

* reset pulse at start, which clears the flip-flop before the decision
vrst rst_src 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
xrstinv rst_n rst_src vdrv 0 sg13g2_inv_1

* threshold and input, each through 10 kOhm as from the integrator
vthsrc vth_src 0 {vth}
rth vth_src vth 10k
cth vth 0 100f
vin vin_src 0 {vth+vstep}
rin vin_src vint 10k
cin vint 0 100f

* comparator, outputs loaded like the DAC switch drivers
xdut vdd 0 vint vth clk rst_n d d_b stico_comparator
cd d 0 15f
cdb d_b 0 15f

.control
set num_threads=1
save v(d) v(d_b)

* gear at first order, as in comparator_tran
option maxord=1
* D is read 50 ns before the clock falls, and each run ends before that
* edge: on some mismatch samples the kit's clock buffers stopped ngspice
* on it with a too-small timestep
let vh = vddc/2
let tsample = tclkc + tperc/2 - 50n
* every vector the search keeps is made before the first analysis, so
* that it outlives each run's plot
let step = 0
let dval = -1
let lo = -30e-3
let hi = 30e-3
let trials = 0
let offset_mv = 0

* bisect down to 0.25 mV
while hi - lo gt 0.25e-3
  let step = (lo + hi)/2
  alterparam vstep = $&step
  reset
  tran 20n 2.27u 0 5n
  let dval = -1
  meas tran dval find v(d) at=$&tsample > /dev/null
  if dval lt -0.5
    echo "comparator_offset: D not measured"
    quit 1
  end
  if dval gt vh
    let lo = step
  else
    let hi = step
  end
  let trials = trials + 1
end

* a search that never moved one end found no switching point inside it
if lo le -30e-3 or hi ge 30e-3
  echo "comparator_offset: the switching point lies outside 30 mV of VTH"
  quit 1
end

let offset_mv = 1e3*(lo + hi)/2
echo "comparator_offset: $&trials trials"
echo "offset_mv = $&offset_mv"
.endc

.end
