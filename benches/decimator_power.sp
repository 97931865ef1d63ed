* Stico decimator power

* The decimator is clocked at 10 MHz, which shortens the idle stretches
* between edges. Its dynamic energy per cycle is scaled to the 384 kHz
* clock, and its leakage, measured in reset before the clock starts, is
* added unscaled.
.param tper = 100n
.param fclk = 384k
.param cycles = 7
.param tbit = 10n
.param tedge = 1n
.param tleak = 3u
.param trelease = {tleak+0.5*tper}
.param tstart = {tleak+2*tper}
.param tstop = {tstart+cycles*tper}
.param tend = {tstop+0.5*tper}
.csparam vddc = {vdd}
.csparam tperc = {tper}
.csparam fclkc = {fclk}
.csparam cyclesc = {cycles}
.csparam tstartc = {tstart}
.csparam tstopc = {tstop}
.csparam tleakc = {tleak}
.csparam tendc = {tend}
.csparam lastedgec = {2+cycles}

* supplies: vdd feeds the decimator and its clock buffer alone
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock from tleak on, through 1 kOhm and a kit buffer on vdd
vclk clk_src 0 pulse(0 {vdd} {tleak+tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk_in 1k
cclk clk_in 0 1p
xclkbuf clk clk_in vdd 0 sg13g2_buf_8

* reset, released half a period before the first rising edge
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})

* bitstream 1101010 (+1/7 of full scale), repeated, changing tbit after each rising edge
vpattern pattern 0 pwl(0 0 {tbit} 0
+ {tbit+tedge} {vdd}
+ {1*tper+tbit} {vdd} {1*tper+tbit+tedge} {vdd}
+ {2*tper+tbit} {vdd} {2*tper+tbit+tedge} 0
+ {3*tper+tbit} 0 {3*tper+tbit+tedge} {vdd}
+ {4*tper+tbit} {vdd} {4*tper+tbit+tedge} 0
+ {5*tper+tbit} 0 {5*tper+tbit+tedge} {vdd}
+ {6*tper+tbit} {vdd} {6*tper+tbit+tedge} 0
+ {7*tper+tbit} 0) r={tbit} td={tleak}
rbit pattern bit_in 1k
cbitin bit_in 0 1p
xbitbuf bit bit_in vdrv 0 sg13g2_buf_1

* decimator, outputs loaded by a register of the reading logic
xdec vdd 0 clk rst_n bit
+ code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 valid stico_sinc2
ccode15 code15 0 2f
ccode14 code14 0 2f
ccode13 code13 0 2f
ccode12 code12 0 2f
ccode11 code11 0 2f
ccode10 code10 0 2f
ccode9 code9 0 2f
ccode8 code8 0 2f
ccode7 code7 0 2f
ccode6 code6 0 2f
ccode5 code5 0 2f
ccode4 code4 0 2f
ccode3 code3 0 2f
ccode2 code2 0 2f
ccode1 code1 0 2f
ccode0 code0 0 2f
cvalid valid 0 2f

.include build/decimator/stico_sinc2.spice

* Select KLU at reltol=1e-3. With KLU at reltol=1e-4 the run stopped
* within 400 ns, and the sparse solver at 1e-3 took 2.2 times as long.
* Note that the 1 pF on clk_in and bit_in rounds the source corners,
* because without it the timestep collapsed at a clock or BIT edge within
* 20 cycles with either solver.
.option klu reltol=1e-3

.control
set num_threads=1
save v(clk) v(bit) v(rst_n) v(valid) i(vdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdec.n_first_$k) v(xdec.n_second_$k)
end
foreach k 0 1 2 3 4 5 6
  save v(xdec.n_phase_$k)
end
echo "decimator_power: $&tleakc s in reset for leakage, then $&cyclesc cycles of $&tperc s"
tran 1n $&tendc 0 10n

* read back the accumulators and the frame counter
let vh = vddc/2
let last = length(time) - 1
let first_hw = 0
let second_hw = 0
let phase_hw = 0
let weight = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(xdec.n_first_$k)
  let first_hw = first_hw + weight * (level[last] gt vh)
  let level = v(xdec.n_second_$k)
  let second_hw = second_hw + weight * (level[last] gt vh)
  if $k lt 7
    let level = v(xdec.n_phase_$k)
    let phase_hw = phase_hw + weight * (level[last] gt vh)
  end
  let weight = weight * 2
end

* the same from the pattern, one bit per edge from the reset release on
compose pattern values 1 1 0 1 0 1 0
let first_ref = 0
let second_ref = 0
let edge = 1
while edge le lastedgec
  let index = edge - 1 - 7 * floor((edge - 1) / 7)
  let first_ref = first_ref + 2 * pattern[index] - 1
  let second_ref = second_ref + first_ref
  let edge = edge + 1
end
let first_ref = first_ref - 65536 * floor(first_ref / 65536)
let second_ref = second_ref - 65536 * floor(second_ref / 65536)
let phase_ref = lastedgec - 128 * floor(lastedgec / 128)
echo "decimator_power: accumulators $&first_hw $&second_hw and counter $&phase_hw, expected $&first_ref $&second_ref $&phase_ref"
if first_hw ne first_ref or second_hw ne second_ref or phase_hw ne phase_ref
  echo "decimator_power: the decimator did not count its bits"
  quit 1
end

* leakage over the second half of the reset, energy over the active cycles
let charge = 1
let leak = 1
let leak_from = tleakc / 2
meas tran leak avg i(vdd) from=$&leak_from to=$&tleakc > /dev/null
meas tran charge integ i(vdd) from=$&tstartc to=$&tstopc > /dev/null
if charge ge 0 or leak ge 0
  echo "decimator_power: supply charge not measured"
  quit 1
end

let leak_w = -leak * vddc
let cycle_j = -charge * vddc / cyclesc
let dynamic_j = cycle_j - leak_w * tperc
let decimator_w = dynamic_j * fclkc + leak_w
let cycle_fj = cycle_j * 1e15
let dynamic_fj = dynamic_j * 1e15
let leak_nw = leak_w * 1e9
let decimator_uw = decimator_w * 1e6
echo "decimator_power: energy per cycle at 10 MHz, leakage included"
echo "cycle_energy_fj = $&cycle_fj"
echo "dynamic_energy_fj = $&dynamic_fj"
echo "leakage_nw = $&leak_nw"
echo "decimator_power: decimator_uw is scaled to 384 kHz, dynamic energy times the clock plus leakage"
echo "decimator_uw = $&decimator_uw"
.endc
.end
