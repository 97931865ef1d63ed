Stico conveyor loop gain by Tian's method at 0 and +-250 nA, VSET 0.75 to 0.85 V

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VSET through its source impedance
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p

* bias, and the DAC and integrator at SUM held in reset, so that the
* integrator's reset switch gives SUM its DC path
vrst rst_n 0 0
xbias vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias
xcore vdd vss sum vsum vint vint rst_n iinta 0 vdd vdump idacp idacn stico_core
cvint vint 0 30f
cvdump vdump 0 20f

* cell model and pad; the redox current flows into WE
rcell we cell_c 10k
ccell cell_c vset_src 100p
iredox 0 we dc 0
cpad we 0 2p
cwe we 0 60f

csum sum 0 40f

xdut vdd vss vset we sum iconvp iconva ota_out pass_gate vdd vss we_ready stico_conveyor

* Tian probe between the conveyor's OTA_OUT and GATE pins: a series
* voltage, and a current into the pass gate
vtian ota_out pass_gate dc 0 ac 0
itian 0 pass_gate dc 0 ac 0

.control
set num_threads=1
option keepopinfo

* the worst phase margin and pole ratio over VSET and the currents are the figures
let pm_worst = 1000
let ratio_worst = 1e12

foreach vset 0.75 0.8 0.85
alter vsetsrc dc = $vset
foreach current 0 250e-9 -250e-9
  alter iredox dc = $current

  * inject a voltage; the operating point that this run finds is kept
  * for the checks, since each AC run solves its own
  alter @vtian[acmag] = 1
  alter @itian[acmag] = 0
  ac dec 50 10 1g
  set voltage_run = $curplot
  setplot previous

  * check the operating point
  let lock = abs(v(we) - v(vset))
  let swing = v(pass_gate)
  * at zero input no DC current reaches SUM, so it must sit within 5 mV of
  * VSUM; at +-250 nA the integrator's reset path carries the input, SUM
  * moves by about I/gm, and it must stay inside its compliance window
  let sum_off = v(sum) - v(vsum)
  let sum_offset_mv = sum_off * 1e3
  echo "conveyor_stb at $vset V, $current A: SUM is $&sum_offset_mv mV from VSUM"
  if $current = 0
    if abs(sum_off) > 5e-3
      echo "conveyor_stb at $vset V, 0 A: SUM is more than 5 mV from VSUM, no figure"
      quit 1
    end
  end
  if sum_off < -0.1 or sum_off > 0.2
    echo "conveyor_stb at $vset V, $current A: SUM is outside its compliance window, no figure"
    quit 1
  end
  if abs(v(vint) - v(vth)) > 0.3
    echo "conveyor_stb at $vset V, $current A: VINT is more than 0.30 V from VTH, no figure"
    quit 1
  end
  if lock > 5e-3
    echo "conveyor_stb at $vset V, $current A: WE is more than 5 mV from VSET, no figure"
    quit 1
  end
  if swing < 0.1 or swing > v(vdd) - 0.1
    echo "conveyor_stb at $vset V, $current A: pass gate is at a rail, no figure"
    quit 1
  end

  setplot $voltage_run
  let ota_gain = -v(ota_out) / v(we)

  * inject a current
  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 50 10 1g

  * combine the runs after Tian et al., "Striving for small-signal stability" (2001);
  * v is the pass gate, i flows from the OTA output to it
  let v1 = {$voltage_run}.v(pass_gate)
  let i1 = {$voltage_run}.i(vtian)
  let v2 = v(pass_gate)
  let i2 = i(vtian)
  let cross = i1 * v2 - v1 * i2
  let loop = (cross - i2) / (1 + v1 + i2 - 2 * cross)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * find the unity-gain frequency and phase margin
  let ugf = -1
  meas ac ugf when loop_db=0 fall=1 > /dev/null
  if ugf < 0
    echo "conveyor_stb at $vset V, $current A: loop gain never crosses 0 dB, no figure"
    quit 1
  end
  let phase_at_ugf = 0
  meas ac phase_at_ugf find loop_phase at=ugf > /dev/null
  let pm = 180 + phase_at_ugf

  * fail on a second crossing above twice the first
  let above = real(frequency) gt 2 * ugf
  let rest_db = vecmax(loop_db * above - 300 * (1 - above))
  if rest_db > 0
    echo "conveyor_stb at $vset V, $current A: loop gain comes back above 0 dB, no figure"
    quit 1
  end

  * record the OTA gain from WE to its output; |A| at 1 MHz reads as GBW in MHz
  let ota_db = db({$voltage_run}.ota_gain)
  let ota_dc = 0
  let ota_1m = 0
  meas ac ota_dc find ota_db at=10 > /dev/null
  meas ac ota_1m find ota_db at=1e6 > /dev/null
  let gbw = 10^(ota_1m / 20)
  let dc_loop = 0
  meas ac dc_loop find loop_db at=10 > /dev/null
  echo "conveyor_stb at $vset V, $current A: loop gain $&dc_loop dB at 10 Hz, OTA gain $&ota_dc dB, GBW $&gbw MHz"

  * OTA transconductance from both runs: at the OTA output the current
  * into the probe is gm vin - yo vout in each run, which gives gm and yo
  * apart; the lag of gm alone comes from the OTA's non-dominant poles
  let vin1 = {$voltage_run}.v(we) - {$voltage_run}.v(vset)
  let vo1 = {$voltage_run}.v(ota_out)
  let vin2 = v(we) - v(vset)
  let vo2 = v(ota_out)
  let gm_ota = (vo1 * i2 - i1 * vo2) / (vin2 * vo1 - vin1 * vo2)
  let gm_phase = 180 / pi * cph(gm_ota)
  let gm_lag = abs(gm_phase - gm_phase[0])
  let p2 = -1
  meas ac p2 when gm_lag=45 rise=1 > /dev/null
  if p2 < 0
    echo "conveyor_stb at $vset V, $current A: the OTA transconductance lags less than 45 deg up to 1 GHz"
    let p2 = 1e9
  end
  let pole_ratio = p2 / ugf
  let ota_p2_mhz = p2 / 1e6
  echo "conveyor_stb at $vset V, $current A: OTA non-dominant pole near $&ota_p2_mhz MHz"

  let ugf_khz = ugf / 1e3
  echo "conveyor_stb at $vset V, $current A: phase margin $&pm deg at $&ugf_khz kHz, pole ratio $&pole_ratio"
  if pm < pm_worst
    let pm_worst = pm
  end
  if pole_ratio < ratio_worst
    let ratio_worst = pole_ratio
  end
end
end
echo "pm_deg = $&pm_worst"
echo "pole_ratio = $&ratio_worst"
.endc
.end
