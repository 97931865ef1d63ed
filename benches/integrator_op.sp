* Stico integrator DC gain and output range

* VSUM, VTH and the OTA's bias as planned; the model's block decks put
* in the values that bias_op measures on stico_bias at the same corner
.param vsum = 0.4
.param vth = {vdd/2}
.param ibias = 80n
.csparam vddc = {vdd}
.csparam vsumc = {vsum}
.csparam vthc = {vth}

* supplies: gain copy, drivers
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* the DAC of each core copy is idle: its units are off and both halves
* steered to VDUMP, so it only loads SUM
vdumpsrc vdump_idle 0 {vsum}

* Gain copy: vshift and lservo close the loop at DC only, so VINT sits at
* VSUM + vshift and the AC gain from VSUM to VINT is the open-loop gain.
vsuma vsuma 0 {vsum} ac 1
vrsta rsta_src 0 0
xrsta rsta_n rsta_src vdrv 0 sg13g2_inv_1
ibiasa iinta 0 {ibias}
xgain vdda 0 suma vsuma vinta vinta rsta_n iinta 0 0 vdump_idle vdda 0 stico_core
vshift vinta servo 0
lservo servo suma 1e18
cservo suma 0 1e3
cloada vinta 0 100f

* Output-current copy: VINT held by a source, SUM driven 0.3 V either side
* of VSUM, so the output carries all the current the OTA can give
vddo vddo 0 {vdd}
ibiaso iinto 0 {ibias}
vsumo vsumo 0 {vsum}
vsumdrv sumo 0 {vsum}
vinto vinto 0 {vth}
xcurrent vddo 0 sumo vsumo vinto vinto vddo iinto 0 0 vdump_idle vddo 0 stico_core

* Swing copy: SUM driven 0.3 V either side of VSUM with VINT free, so VINT
* goes where the output stage stops, as it does when the channel is driven
* past full scale
vdds vdds 0 {vdd}
ibiass iints 0 {ibias}
vsumsref vsums 0 {vsum}
vsumsdrv sums 0 {vsum}
xswing vdds 0 sums vsums vints vints vdds iints 0 0 vdump_idle vdds 0 stico_core
cloads vints 0 30f

.control
set num_threads=1
option keepopinfo
let vmin_scan = 0.05
let vmax_scan = vddc - 0.05
let step = 0.02
let side = 1
let nside = 0
let gain_vth = 0
let gain_lo = 0
let gain_hi = 0
let vint_lo = 0
let vint_hi = 0
let n = 0
let done = 0
let target = 0
let shift = 0
let gnow = 0
let vnow = 0
let gprev = 0
let vprev = 0
let vedge = 0
let vedge20 = 0
let vint_lo20 = 0
let vint_hi20 = 0
let vint_min_v = 0
let vint_max_v = 0
let vhold = 0
let drive = 0
let level = 0
let iout_min = 0
let iout_min_na = 0
let isource = 0
let isink = 0

* operating point of the gain copy at VINT = VTH
echo "integrator_op: gain scan"
let shift = vthc - vsumc
alter vshift dc = $&shift
op
let dsum = abs(v(suma) - vsumc)
if dsum gt 5m
  echo "gain copy: SUM is $&dsum V away from VSUM"
  quit 1
end

* Step VINT away from VTH in 20 mV steps, each side, until the gain is
* under 20 dB and VINT is at least 0.30 V out. Each step is one AC point
* at 1 mHz, whose operating point is kept for VINT. The 40 dB edge bounds
* the row's range; the 20 dB edge, where SUM still moves by a tenth of
* VINT, bounds the model's.
while nside lt 2
  let n = 0
  let done = 0
  while done eq 0
    let target = vthc + side*step*n
    let shift = target - vsumc
    alter vshift dc = $&shift
    ac lin 1 1m 1m
    let gnow = db(v(vinta)/v(vsuma))
    setplot previous
    let vnow = v(vinta)
    if n eq 0
      let gain_vth = gnow
    end
    if n eq 15
      if side gt 0
        let gain_hi = gnow
      else
        let gain_lo = gnow
      end
    end
    if gnow lt 40 and vedge eq 0
      if n eq 0
        echo "gain under 40 dB at VTH"
        quit 1
      end
      let vedge = vprev + (vnow - vprev)*(gprev - 40)/(gprev - gnow)
    end
    if gnow lt 20 and vedge20 eq 0
      let vedge20 = vprev + (vnow - vprev)*(gprev - 20)/(gprev - gnow)
    end
    let gprev = gnow
    let vprev = vnow
    let n = n + 1
    if vedge20 ne 0 and n gt 15
      let done = 1
    end
    if target + side*step lt vmin_scan or target + side*step gt vmax_scan
      let done = 1
    end
  end
  if vedge eq 0
    let vedge = vprev
  end
  if vedge20 eq 0
    let vedge20 = vprev
  end
  if side gt 0
    let vint_hi = vedge
    let vint_hi20 = vedge20
  else
    let vint_lo = vedge
    let vint_lo20 = vedge20
  end
  let vedge = 0
  let vedge20 = 0
  let side = -1
  let nside = nside + 1
end

* transient with DAC-like steps, the gain copy's servo made harmless first
* output current at VTH and 0.30 V either side, sourcing and sinking
echo "integrator_op: output current"
let iout_min = 1
let level = -0.3
while level lt 0.31
  let vhold = vthc + level
  alter vinto dc = $&vhold
  let drive = vsumc - 0.3
  alter vsumdrv dc = $&drive
  op
  let isource = i(vinto)
  let drive = vsumc + 0.3
  alter vsumdrv dc = $&drive
  op
  let isink = -i(vinto)
  echo "integrator_op: VINT $&vhold V sources $&isource A, sinks $&isink A"
  if isource lt iout_min
    let iout_min = isource
  end
  if isink lt iout_min
    let iout_min = isink
  end
  let level = level + 0.3
end
if iout_min le 0 or iout_min ge 1
  echo "output current not measured"
  quit 1
end
alter vsumdrv dc = $&vsumc
alter vinto dc = $&vthc

* the output's reach with SUM 0.3 V either side of VSUM
echo "integrator_op: output swing"
let drive = vsumc + 0.3
alter vsumsdrv dc = $&drive
op
let vint_min_v = v(vints)
let drive = vsumc - 0.3
alter vsumsdrv dc = $&drive
op
let vint_max_v = v(vints)
alter vsumsdrv dc = $&vsumc
if vint_min_v ge vint_lo20 or vint_max_v le vint_hi20
  echo "output swing inside the 20 dB edges"
  quit 1
end

let iout_min_na = 1e9*iout_min
let gain_db_vth = gain_vth
let gain_db_lo = gain_lo
let gain_db_hi = gain_hi
let gain_db_min = gain_vth
if gain_lo lt gain_db_min
  let gain_db_min = gain_lo
end
if gain_hi lt gain_db_min
  let gain_db_min = gain_hi
end
let vint_hi_v = vint_hi
let vint_lo_v = vint_lo
let vint_hi20_v = vint_hi20
let vint_lo20_v = vint_lo20
echo "gain_db_vth = $&gain_db_vth"
echo "gain_db_lo = $&gain_db_lo"
echo "gain_db_hi = $&gain_db_hi"
echo "gain_db_min = $&gain_db_min"
echo "vint_hi_v = $&vint_hi_v"
echo "vint_lo_v = $&vint_lo_v"
echo "vint_hi20_v = $&vint_hi20_v"
echo "vint_lo20_v = $&vint_lo20_v"
echo "vint_min_v = $&vint_min_v"
echo "vint_max_v = $&vint_max_v"
echo "iout_min_na = $&iout_min_na"
.endc

.end
