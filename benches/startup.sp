Stico bias start-up from a supply ramp

* one supply, 0 to vdd in 10 us, through the pad and rail resistance
vdd vdd_src 0 pwl(0 0 10u {vdd})
rdd vdd_src vdd 10
cdd vdd 0 10p
vss vss 0 0

xdut vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias

* the real receivers: DAC and integrator held in reset, and the conveyor on its cell
vrst rst_n 0 0
vm_idacp l_idacp idacp 0
xcore vdd vss sum vsum vint vint rst_n iinta 0 vdd vdump l_idacp idacn stico_core
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p
ccell vset_src m 100p
rsol m we 10k
cpad we 0 2p
xconv vdd vss vset we sum iconvp iconva pass_gate pass_gate vdd vss we_ready stico_conveyor
csum sum 0 40f
cvsum vsum 0 20f
cvth vth 0 20f
cvdump vdump 0 20f

.control
set num_threads=1
save v(vdd) i(vm_idacp) v(vsum)
tran 20n 200u 0 200n uic
echo "startup: transient done"

* final Iref from the last 20 us
let iref = 4*i(vm_idacp)*1e9
let final = -1
meas tran final avg iref from=180u to=200u > /dev/null
if final < 10
  echo "startup: Iref never rose, the bias stayed in its zero-current state"
  quit 1
end

* last exit from the 5% band, low side then high side if it overshoots
let band_lo = 0.95*final
let band_hi = 1.05*final
let t_lo = -1
meas tran t_lo when iref=$&band_lo cross=last > /dev/null
if t_lo < 0
  echo "startup: Iref never crossed 95% of its final value"
  quit 1
end
let settle_us = t_lo*1e6
let peak = vecmax(iref)
if peak > band_hi
  let t_hi = -1
  meas tran t_hi when iref=$&band_hi cross=last > /dev/null
  if t_hi > t_lo
    let settle_us = t_hi*1e6
  end
end
let vsum_end = v(vsum)[length(time)-1]
echo "startup: final Iref $&final nA, VSUM $&vsum_end V"
echo "settle_us = $&settle_us"
.endc
.end
