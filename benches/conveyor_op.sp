Stico conveyor operating point at 0 and +-250 nA

* supplies; the bench bias sources have their own rail
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* VSET through its source impedance
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p

* bias currents standing in for stico_bias
iconvp iconvp 0 80n
iconva vbench iconva 80n

* cell model and pad; the redox current flows into WE
rcell we cell_c 10k
ccell cell_c vset_src 100p
iredox 0 we dc 0
cpad we 0 2p
cwe we 0 60f

* integrator virtual ground
vsum sum 0 0.4
csum sum 0 40f

xdut vdd vss vset we sum iconvp iconva ota_out pass_gate vdd vss we_ready stico_conveyor

* OTA_OUT joins GATE through rjoin; roff and rhold stay open until the deck
* turns the pass device off to read I_B and I_B' on bench sources
rjoin ota_out pass_gate 1m
roff pass_gate vdd 1e12
vhold we_hold 0 0.8
rhold we_hold we 1e12

* The extracted leaf is flat and its device names change with each
* extraction, so the pass device's Vdsat is read from a copy of it on the
* bench, driven through ideal buffers at the GATE, WE and SUM pin voltages.
* With mismatch samples the copy takes a draw of its own, so the margin
* then describes a second device at the same bias.
ecopys copy_s 0 we 0 1
ecopyg copy_g 0 pass_gate 0 1
ecopyd copy_d 0 sum 0 1
xcopy copy_d copy_g copy_s copy_s sg13_lv_pmos w=8u l=0.13u ng=2 m=1

.control
set num_threads=1
set runs = ( )

* solve 0, +250 and -250 nA and check each operating point
foreach current 0 250e-9 -250e-9
  alter iredox dc = $current
  op
  set run_on = $curplot
  set runs = ( $runs $run_on )
  let we_on = v(we)
  let lock = abs(v(we) - v(vset))
  let swing = v(pass_gate)
  let vsd = v(we) - v(sum)
  let vdsat = @n.xcopy.nsg13_lv_pmos[vdss]
  let margin = vsd - vdsat
  if lock > 5e-3
    echo "conveyor_op at $current A: WE is more than 5 mV from VSET, the loop is not holding"
    set failed
  end
  if swing < 0.1 or swing > v(vdd) - 0.1
    echo "conveyor_op at $current A: pass gate is at a rail"
    set failed
  end

  * hold WE where the loop put it and turn the pass device off, so that
  * I_B flows into vhold and I_B' out of vsum
  alter vhold dc = $&we_on
  alter rhold = 1m
  alter rjoin = 1e12
  alter roff = 1m
  op
  let ib = i(vhold) - ($current)
  let ibn = -i(vsum)
  let ipass = {$run_on}.i(vsum) + ibn
  alter rhold = 1e12
  alter rjoin = 1m
  alter roff = 1e12
  let we = {$run_on}.we_on
  let gate = {$run_on}.swing
  let vsd = {$run_on}.vsd
  let vdsat = {$run_on}.vdsat
  if abs(v(we) - we) > 1e-6
    echo "conveyor_op at $current A: vhold did not hold WE with the pass device off"
    set failed
  end
  echo "conveyor_op at $current A: WE $&we V, pass gate $&gate V, I_B $&ib A, I_B' $&ibn A, pass $&ipass A, Vsd $&vsd V over Vdsat $&vdsat V"
end

* fail on a bad operating point or supply current
set run_zero = $runs[1]
set run_plus = $runs[2]
set run_minus = $runs[3]
let iconv = -{$run_zero}.i(vdd)
if iconv < 0.5e-6 or iconv > 5e-6
  echo "conveyor_op: supply current out of range"
  set failed
end
if $?failed
  quit 1
end

* compare WE and I(SUM) with their zero-input values
let we_zero = {$run_zero}.v(we)
let sum_zero = {$run_zero}.i(vsum)
let shift_plus = abs({$run_plus}.v(we) - we_zero)
let shift_minus = abs({$run_minus}.v(we) - we_zero)
let we_shift_mv = 1e3 * max(shift_plus, shift_minus)
let error_plus = abs({$run_plus}.i(vsum) - sum_zero - 250e-9)
let error_minus = abs({$run_minus}.i(vsum) - sum_zero + 250e-9)
let isum_gain_err_pct = 100 * max(error_plus, error_minus) / 320e-9
echo "conveyor_op: offset into SUM at zero input $&sum_zero A"

* take the worst pass-device margin of the three currents
let margin_zero = {$run_zero}.margin
let margin_plus = {$run_plus}.margin
let margin_minus = {$run_minus}.margin
let pass_vds_margin_mv = 1e3 * min(margin_zero, min(margin_plus, margin_minus))
let iconv_ua = 1e6 * iconv
let offset_na = 1e9 * sum_zero

echo "we_shift_mv = $&we_shift_mv"
echo "isum_gain_err_pct = $&isum_gain_err_pct"
echo "iconv_ua = $&iconv_ua"
echo "pass_vds_margin_mv = $&pass_vds_margin_mv"
echo "offset_na = $&offset_na"

* move SUM to the ends of its compliance window at zero input
alter iredox dc = 0
alter vsum dc = 0.3
op
set run_low = $curplot
alter vsum dc = 0.6
op
let move_low = {$run_low}.i(vsum) - {$run_zero}.i(vsum)
let move_high = i(vsum) - {$run_zero}.i(vsum)
echo "conveyor_op: I(SUM) moves by $&move_low A at SUM 0.30 V and by $&move_high A at 0.60 V"
.endc
.end
