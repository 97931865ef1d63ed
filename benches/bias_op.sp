Stico bias operating point

* supplies: the bias alone on vdd, receivers on vdd_load
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_load vdd_load 0 pwl(0 0 10u {vdd})
vss vss 0 0

xdut vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias

* the real receivers on vdd_load through ammeters: the core held in
* reset, with both DAC halves steered to VDUMP, and the conveyor on its cell
vrst rst_n 0 0
vm_idacp l_idacp idacp 0
vm_idacn idacn l_idacn 0
vm_iinta l_iinta iinta 0
xcore vdd_load vss sum vsum vint vint rst_n l_iinta 0 vdd_load vdump l_idacp l_idacn stico_core
vm_iconvp l_iconvp iconvp 0
vm_iconva iconva l_iconva 0
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p
ccell vset_src m 100p
rsol m we 10k
cpad we 0 2p
xconv vdd_load vss vset we sum l_iconvp l_iconva pass_gate pass_gate vdd_load vss we_ready stico_conveyor
csum sum 0 40f

* gate loads of the integrator and comparator inputs
cvsum vsum 0 20f
cvth vth 0 20f

* VDUMP takes 0, +320 nA (into the pin) and -320 nA in turn
idump 0 vdump pwl(0 0 80u 0 80.01u 320n 100u 320n 100.01u -320n 120u -320n)
cvdump vdump 0 20f

.control
set num_threads=1
save v(vsum) v(vth) v(vdump) v(l_idacp) v(l_idacn) v(xdut.rs) v(xdut.pgc) v(xdut.ng) v(xdut.pg) v(xdut.vin) v(xdut.fa) i(vdd) i(vdd_load) i(vm_idacp) i(vm_idacn) i(vm_iconvp) i(vm_iconva) i(vm_iinta) v(xdut.kick)
tran 20n 120u 0 200n uic
echo "bias_op: transient done"

* measure the settled operating point
let idacp = -1
let idacn = -1
let ivdd = 1
let vs0 = -1
let vt0 = -1
let vd0 = -1
let vs1 = -1
let vd1 = -1
let vs2 = -1
let vd2 = -1
let kick = -1
let iload = 1
meas tran idacp avg i(vm_idacp) from=75u to=80u > /dev/null
meas tran idacn avg i(vm_idacn) from=75u to=80u > /dev/null
meas tran ivdd avg i(vdd) from=75u to=80u > /dev/null
meas tran iload avg i(vdd_load) from=75u to=80u > /dev/null
meas tran vs0 avg v(vsum) from=75u to=80u > /dev/null
meas tran vt0 avg v(vth) from=75u to=80u > /dev/null
meas tran vd0 avg v(vdump) from=75u to=80u > /dev/null
meas tran kick avg v(xdut.kick) from=75u to=80u > /dev/null
meas tran vs1 avg v(vsum) from=95u to=100u > /dev/null
meas tran vd1 avg v(vdump) from=95u to=100u > /dev/null
meas tran vs2 avg v(vsum) from=115u to=120u > /dev/null
meas tran vd2 avg v(vdump) from=115u to=120u > /dev/null

* refuse a bias that never started or a failed measurement
if idacp < 10e-9
  echo "bias_op: IDACP carries no current, the bias did not start"
  quit 1
end
if idacn < 10e-9
  echo "bias_op: IDACN carries no current, the bias did not start"
  quit 1
end
if ivdd > 0 or iload > 0
  echo "bias_op: a supply current measurement failed"
  quit 1
end
if vs0 < 0 or vd0 < 0 or vs1 < 0 or vd1 < 0 or vs2 < 0 or vd2 < 0 or vt0 < 0 or kick < 0
  echo "bias_op: a voltage measurement failed"
  quit 1
end

* report every output current as text
let iconvp = -1
let iconva = -1
let iinta = -1
meas tran iconvp avg i(vm_iconvp) from=75u to=80u > /dev/null
meas tran iconva avg i(vm_iconva) from=75u to=80u > /dev/null
meas tran iinta avg i(vm_iinta) from=75u to=80u > /dev/null
if iconvp < 10e-9 or iconva < 10e-9 or iinta < 10e-9
  echo "bias_op: an output current measurement failed or an output is dead"
  quit 1
end
let na_dacp = idacp*1e9
let na_dacn = idacn*1e9
let na_convp = iconvp*1e9
let na_conva = iconva*1e9
let na_inta = iinta*1e9
echo "bias_op: outputs in nA, IDACP $&na_dacp IDACN $&na_dacn ICONVP $&na_convp ICONVA $&na_conva IINTA $&na_inta"
echo "bias_op: start-up node kick sits at $&kick V"
let n = length(time) - 1
let v_idacp = v(l_idacp)[n]
let v_idacn = v(l_idacn)[n]
let v_ng = v(xdut.ng)[n]
let v_rs = v(xdut.rs)[n]
let v_pgc = v(xdut.pgc)[n]
let v_pg = v(xdut.pg)[n]
let v_vin = v(xdut.vin)[n]
let v_fa = v(xdut.fa)[n]
echo "bias_op: node voltages, IDACP $&v_idacp IDACN $&v_idacn rs $&v_rs pgc $&v_pgc ng $&v_ng pg $&v_pg vin $&v_vin fa $&v_fa"
let ua_sinks = -iload*1e6
echo "bias_op: the core and the conveyor draw $&ua_sinks uA"

* spread of the five units about their mean
let mean = (idacp + idacn + iconvp + iconva + iinta)/5
let dev_max = abs(idacp - mean)
if abs(idacn - mean) > dev_max
  let dev_max = abs(idacn - mean)
end
if abs(iconvp - mean) > dev_max
  let dev_max = abs(iconvp - mean)
end
if abs(iconva - mean) > dev_max
  let dev_max = abs(iconva - mean)
end
if abs(iinta - mean) > dev_max
  let dev_max = abs(iinta - mean)
end
let spread_pct = 100*dev_max/mean
echo "bias_op: largest unit deviation from the mean of the five is $&spread_pct %"

* print the figures
* iref_na is four IDACP units, the current that the DAC's source half copies
let iref_na = 4*idacp*1e9
let vsum_v = vs0
let vth_v = vt0
let err0 = abs(vd0-vs0)*1e3
let err1 = abs(vd1-vs1)*1e3
let err2 = abs(vd2-vs2)*1e3
let vdump_err_mv = err0
if err1 > vdump_err_mv
  let vdump_err_mv = err1
end
if err2 > vdump_err_mv
  let vdump_err_mv = err2
end
let ibias_ua = -ivdd*1e6
echo "bias_op: |VDUMP-VSUM| in mV at 0, +320 and -320 nA is $&err0, $&err1, $&err2"
echo "iref_na = $&iref_na"
echo "vsum_v = $&vsum_v"
echo "vth_v = $&vth_v"
echo "vdump_err_mv = $&vdump_err_mv"
echo "ibias_ua = $&ibias_ua"
echo "iinta_na = $&na_inta"
.endc
.end
