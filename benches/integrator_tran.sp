* Stico integrator summing-node excursion under DAC-like steps

.param tper = 2.604167u
.param tclk = 1u
* VSUM, VTH and the OTA's bias as planned; the model's block decks put
* in the values that bias_op measures on stico_bias at the same corner
.param vsum = 0.4
.param vth = {vdd/2}
.param ibias = 80n
.param trel = {tclk+0.5*tper}
.param ta = {tclk+tper+50n}
.param tb = {ta+1.25*tper}
.param te = {tb+6*tper}
.csparam vsumc = {vsum}
.csparam tac = {ta}
.csparam tec = {te}
.csparam tperc = {tper}

* supplies: core, comparator, drivers
vddb vddb 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vdrv vdrv 0 {vdd}

* the DAC is idle: its units are off and both halves steered to VDUMP, so
* it only loads SUM
vdumpsrc vdump_idle 0 {vsum}

* bias voltages from stico_bias, with some source impedance
vsumsrc vsum_src 0 {vsum}
rsum vsum_src vsumb 10k
csumdec vsumb 0 1p
vthsrc vth_src 0 {vth}
rth vth_src vth 10k
cth vth 0 100f

* integrator released from reset, DAC-like current steps into SUM through its 0.3 pF
vrstb rstb_src 0 pwl(0 {vdd} {trel} {vdd} {trel+5n} 0)
xrstb rst_n rstb_src vdrv 0 sg13g2_inv_1
ibiasb iintb 0 {ibias}
xdut vddb 0 sum vsumb vint vint rst_n iintb 0 0 vdump_idle vddb 0 stico_core
csum sum 0 0.3p
cwire vint 0 30f
isum 0 sum pwl(0 0 {ta} 0 {ta+5n} -320n
+ {tb} -320n {tb+5n} 320n
+ {tb+0.5*tper} 320n {tb+0.5*tper+5n} -320n
+ {tb+1.0*tper} -320n {tb+1.0*tper+5n} 320n
+ {tb+1.5*tper} 320n {tb+1.5*tper+5n} -320n
+ {tb+2.0*tper} -320n {tb+2.0*tper+5n} 320n
+ {tb+2.5*tper} 320n {tb+2.5*tper+5n} -320n
+ {tb+3.0*tper} -320n {tb+3.0*tper+5n} 320n
+ {tb+3.5*tper} 320n {tb+3.5*tper+5n} -320n
+ {tb+4.0*tper} -320n {tb+4.0*tper+5n} 320n
+ {tb+4.5*tper} 320n {tb+4.5*tper+5n} -320n
+ {tb+5.0*tper} -320n {tb+5.0*tper+5n} 320n
+ {tb+5.5*tper} 320n {tb+5.5*tper+5n} -320n
+ {te} -320n {te+5n} 0)

* real comparator on VINT, clocked through kit buffers
vclk clk_src 0 pulse(0 {vdd} {tclk} 5n 5n {tper/2-5n} {tper})
rclk clk_src clk_in 1k
xclkbuf1 clk_mid clk_in vdrv 0 sg13g2_buf_1
xclkbuf2 clk clk_mid vdrv 0 sg13g2_buf_2
xcmp vdd_cmp 0 vint vth clk rst_n d d_b stico_comparator
cd d 0 15f
cdb d_b 0 15f

.control
set num_threads=1

* Run gear at first order, which keeps the comparator's latches from
* flipping between clock edges. Steps of at most 10 ns: with the bias that
* bias_op measures at tt, 20 ns steps stopped at the clock rise at 21.8 us
* with a too-small timestep.
option maxord=1
save v(sum) v(vint) v(vsumb) i(vddb)
tran 20n 23.1u 0 10n
let tend = time[length(time)-1]
if tend lt 23u
  echo "transient stopped at $&tend s"
  quit 1
end

* the integrator in reset must hold SUM at VSUM
let dsum = abs(v(sum)[0] - vsumc)
if dsum gt 5m
  echo "integrator in reset: SUM is $&dsum V away from VSUM"
  quit 1
end

* SUM's excursions while the steps run
let tstart = tac
let tstop = tec + 0.3u
let devhi = -1
let devlo = -1
meas tran devhi max v(sum) from=$&tstart to=$&tstop > /dev/null
meas tran devlo min v(sum) from=$&tstart to=$&tstop > /dev/null
if devhi lt -0.5 or devlo lt -0.5
  echo "SUM excursion not measured"
  quit 1
end
let dev_pos = devhi - vsumc
let dev_neg = vsumc - devlo
let sum_dev = dev_pos
if dev_neg gt dev_pos
  let sum_dev = dev_neg
end

* supply current over the last two periods of steps
let tq0 = tec - 2*tperc
let qdd = 0
meas tran qdd integ i(vddb) from=$&tq0 to=$&tec > /dev/null
let iint_ua = -1e6*qdd/(2*tperc)

let sum_dev_mv = 1e3*sum_dev
let sum_pos_mv = 1e3*dev_pos
let sum_neg_mv = 1e3*dev_neg
echo "sum_dev_mv = $&sum_dev_mv"
echo "sum_pos_mv = $&sum_pos_mv"
echo "sum_neg_mv = $&sum_neg_mv"
echo "iint_ua = $&iint_ua"
.endc

.end
