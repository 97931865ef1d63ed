Stico input-referred noise, estimated from .noise

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VSET through its source impedance
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p

* cell; its resistor is kept silent, so that only the front end counts
vce ce 0 0.8
ccell ce m 100p
iredox ce m dc 0 ac 1
rsol m we 10k noisy=0
cpad we 0 2p

* analog blocks; D_B starts high, which holds both DAC halves into SUM, so
* their noise counts twice
vdb d_b 0 {vdd}
xbias vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias
xcore vdd vss sum vsum vint vint vdd iinta vdd d_b vdump idacp idacn stico_core
xconv vdd vss vset we sum iconvp iconva pass_gate pass_gate vdd vss we_ready stico_conveyor
xcmp vdd vss vint vth 0 vdd dq dqb stico_comparator
cwe we 0 60f
csum sum 0 40f
cvint vint 0 30f

* bench-only DC path across C_INT for the operating point; its own noise
* is 41 fA/rtHz at 10 MOhm and is left in
rdc vint sum 1meg

.control
* case 1: both DAC halves into SUM, the figure; case 2: only the sink half,
* whose noise common to both halves the model carries as gain noise
foreach case 1 2
  if $case = 2
    alter vdb dc = 0
    alter rdc = 1e6
    alter iredox dc = 0
  end

  * null the net DC current into SUM through 1 MOhm, less the current that
  * holds VINT at VTH through 10 MOhm; each op makes a new plot, so the
  * redox current is carried in a variable. The null is repeated, because
  * with only the sink half on SUM the first op can leave SUM off VSUM,
  * which makes a single step miss at the slow corner. With 100 MOhm the
  * last op of that case found a second solution with SUM near VDD.
  set redox = "0"
  foreach pass 1 2 3
    op
    let iset = $redox + (v(vint) - v(sum)) / 1e6 - (v(vth) - v(vsum)) / 1e7
    set redox = "$&iset"
    alter iredox dc = $redox
  end
  alter rdc = 1e7
  op
  let sum_err = abs(v(sum) - v(vsum))
  let vint_err = abs(v(vint) - v(vth))
  echo "noise, case $case: redox DC $redox A, SUM off VSUM by $&sum_err V, VINT off VTH by $&vint_err V"
  if sum_err > 5e-3
    echo "noise: SUM is more than 5 mV from VSUM, no figure"
    quit 1
  end
  if vint_err > 0.3
    echo "noise: VINT is more than 0.30 V from VTH, the integrator is in triode, no figure"
    quit 1
  end

  * integrate, keeping each device's share for benches/noise_rank.py
  noise v(vint) iredox dec 20 1 1.5k 1
  let inoise = inoise_total * 1e12
  set filetype=ascii
  if $case = 1
    echo "inoise_pa = $&inoise"
    write noise_int.raw
  else
    echo "dac_sink_pa = $&inoise"
    write noise_sink.raw
  end
end
.endc
.end
