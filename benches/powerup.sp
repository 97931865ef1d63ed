Stico channel power-up from a discharged pad

.include spice/stico_channel.spice

* supply, 0 to vdd in 10 us with RST_N low
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* VSET through its source impedance. It comes up after the supply, so that
* the operating point at VDD = 0 finds the pad and WE at 0 V and the whole
* 85 pC must reach the cell after the supply is up.
vsetsrc vset_src 0 pwl(0 0 10u 0 11u 0.85)
rset vset_src vset 10k
cset vset 0 5p

* cell: counter electrode, double layer with the redox source, solution resistance
vce ce 0 0.85
ccell ce m 100p
iredox ce m dc 0
rsol m we 10k
cpad we 0 2p

* clock and reset through 1 kOhm with 5 ns edges; RST_N rises at 100 us
vclk clk_src 0 pulse(0 {vdd} 1.302083e-06 5n 5n 1.297083e-06 2.604167e-06)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 100u 0 100.005u {vdd})
rrst rst_src rst_n 1k

xch vdd vss we vset clk rst_n bit stico_channel
cbit bit 0 50f

* timestep breakpoints through the clocked events of every cycle and the release
vbr0 br0 0 pulse(0 1 1.302083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr0 br0 0 1meg
vbr1 br1 0 pulse(0 1 1.303083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr1 br1 0 1meg
vbr2 br2 0 pulse(0 1 1.304083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr2 br2 0 1meg
vbr3 br3 0 pulse(0 1 1.305083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr3 br3 0 1meg
vbr4 br4 0 pulse(0 1 1.306083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr4 br4 0 1meg
vbr5 br5 0 pulse(0 1 1.307083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr5 br5 0 1meg
vbr6 br6 0 pulse(0 1 1.308083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr6 br6 0 1meg
vbr7 br7 0 pulse(0 1 1.309083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr7 br7 0 1meg
vbr8 br8 0 pulse(0 1 1.310083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr8 br8 0 1meg
vbr9 br9 0 pulse(0 1 1.311083e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbr9 br9 0 1meg
vbq0 bq0 0 pulse(0 1 2.604167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq0 bq0 0 1meg
vbq1 bq1 0 pulse(0 1 2.605167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq1 bq1 0 1meg
vbq2 bq2 0 pulse(0 1 2.606167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq2 bq2 0 1meg
vbq3 bq3 0 pulse(0 1 2.607167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq3 bq3 0 1meg
vbq4 bq4 0 pulse(0 1 2.608167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq4 bq4 0 1meg
vbq5 bq5 0 pulse(0 1 2.609167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq5 bq5 0 1meg
vbq6 bq6 0 pulse(0 1 2.610167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq6 bq6 0 1meg
vbq7 bq7 0 pulse(0 1 2.611167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq7 bq7 0 1meg
vbq8 bq8 0 pulse(0 1 2.612167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq8 bq8 0 1meg
vbq9 bq9 0 pulse(0 1 2.613167e-06 0.2n 0.2n 0.3n 2.604167e-06)
rbq9 bq9 0 1meg
vbp0 bp0 0 pulse(0 1 1.322083e-06 1n 1n 8n 2.604167e-06)
rbp0 bp0 0 1meg
vbp1 bp1 0 pulse(0 1 1.342083e-06 1n 1n 8n 2.604167e-06)
rbp1 bp1 0 1meg
vbp2 bp2 0 pulse(0 1 1.362083e-06 1n 1n 8n 2.604167e-06)
rbp2 bp2 0 1meg
vbp3 bp3 0 pulse(0 1 1.382083e-06 1n 1n 8n 2.604167e-06)
rbp3 bp3 0 1meg
vbp4 bp4 0 pulse(0 1 1.402083e-06 1n 1n 8n 2.604167e-06)
rbp4 bp4 0 1meg
vbp5 bp5 0 pulse(0 1 1.422083e-06 1n 1n 8n 2.604167e-06)
rbp5 bp5 0 1meg
vbf0 bf0 0 pulse(0 1 2.624167e-06 1n 1n 8n 2.604167e-06)
rbf0 bf0 0 1meg
vbf1 bf1 0 pulse(0 1 2.644167e-06 1n 1n 8n 2.604167e-06)
rbf1 bf1 0 1meg
vbf2 bf2 0 pulse(0 1 2.664167e-06 1n 1n 8n 2.604167e-06)
rbf2 bf2 0 1meg
vbf3 bf3 0 pulse(0 1 2.684167e-06 1n 1n 8n 2.604167e-06)
rbf3 bf3 0 1meg
vbf4 bf4 0 pulse(0 1 2.704167e-06 1n 1n 8n 2.604167e-06)
rbf4 bf4 0 1meg
vbf5 bf5 0 pulse(0 1 2.724167e-06 1n 1n 8n 2.604167e-06)
rbf5 bf5 0 1meg
vbrst brst 0 pwl(0 0 1.000000e-04 0 1.000005e-04 1 1.000010e-04 0 1.000015e-04 1 1.000020e-04 0 1.000025e-04 1 1.000030e-04 0 1.000035e-04 1 1.000040e-04 0 1.000045e-04 1 1.000050e-04 0 1.000055e-04 1 1.000060e-04 0 1.000065e-04 1 1.000070e-04 0 1.000075e-04 1 1.000080e-04 0 1.000085e-04 1 1.000090e-04 0 1.000095e-04 1 1.000100e-04 0 1.000105e-04 1 1.000110e-04 0 1.000115e-04 1 1.000120e-04 0 1.000125e-04 1 1.000130e-04 0 1.000135e-04 1 1.000140e-04 0 1.000145e-04 1 1.000150e-04 0 1.000155e-04 1 1.000160e-04 0 1.000165e-04 1 1.000170e-04 0 1.000175e-04 1 1.000180e-04 0 1.000185e-04 1 1.000190e-04 0 1.000195e-04 1 1.000200e-04 0)
rbrst brst 0 1meg

* solver setting of the channel's step decks
.option reltol=1e-5

.save v(vdd) v(vset) v(we) v(clk) v(rst_n) v(xch.rst_core_n) v(xch.we_ready) v(xch.pass_gate)
+ v(xch.vint) v(xch.vth) v(xch.sum) v(xch.vsum)
.control
set num_threads=1
tran 10n 152.083u 0 20n
echo "powerup: transient done"
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd) v(vset) v(we) v(xch.rst_core_n) v(xch.we_ready) v(xch.pass_gate) v(xch.vint) v(xch.vth) v(xch.sum) v(xch.vsum)

* find when the supply reaches 1.08 V
let vfinal = v(vdd)[length(time) - 1]
let threshold = 1.08 * (1 - 1e-4)
let t_supply = -1
meas tran t_supply when v(vdd)=$&threshold rise=1 > /dev/null
if t_supply < 0
  echo "powerup: the supply never reached 1.08 V"
  quit 1
end

* find when WE came within 1 mV of VSET for good, and when READY last rose, in reset
let half = vfinal / 2
let we_gap = abs(v(we) - v(vset))
let t_precharged = vecmax(time * (we_gap ge 1e-3) * (time lt 100u))
let precharge_us = (t_precharged - t_supply) * 1e6
echo "precharge_us = $&precharge_us"
let t_ready = vecmax(time * (v(xch.we_ready) lt half) * (time lt 100u))
let ready_us = (t_ready - t_supply) * 1e6
echo "ready_us = $&ready_us"

* find the release of the internal reset, which must come once and after RST_N
let early = vecmax(v(xch.rst_core_n) * (time gt 10u) * (time lt 100u))
if early > half
  echo "powerup: the internal reset rose before RST_N"
  quit 1
end
let t_release = -1
meas tran t_release when v(xch.rst_core_n)=$&half rise=1 td=99u > /dev/null
if t_release < 100u
  echo "powerup: the internal reset never rose after RST_N"
  quit 1
end
let t_held = t_release + 10n
let held = vecmin(v(xch.rst_core_n) * (time gt t_held) + vfinal * (time le t_held))
if held < half
  echo "powerup: the internal reset fell again after its release"
  quit 1
end
let settle_us = (t_release - t_supply) * 1e6
echo "settle_us = $&settle_us"
let release_delay_ns = (t_release - 100u) * 1e9
echo "release_delay_ns = $&release_delay_ns"

* measure how far WE moves over the release
let we_before = 0
meas tran we_before find v(we) at=99.9u > /dev/null
let release_step_mv = 1e3 * vecmax(abs(v(we) - we_before) * (time ge 100u) * (time le 102u))
echo "release_step_mv = $&release_step_mv"

* check the ranges from the fourth and the eighth cycle after the release
let period = 2.604167e-6
let t_vint = t_release + 4 * period
let t_we = t_release + 8 * period
let t_end = time[length(time) - 1]
if t_we > t_end - 8 * period
  echo "powerup: fewer than 16 cycles after the release"
  quit 1
end
let after_vint = time ge t_vint
let after_release = time ge t_release
let after_we = time ge t_we
let vint_off = v(xch.vint) - v(xch.vth)
let sum_off = v(xch.sum) - v(xch.vsum)
let vint_low = vecmin(vint_off * after_vint + 1 - after_vint)
let vint_high = vecmax(vint_off * after_vint - 1 + after_vint)
let sum_low_mv = 1e3 * vecmin(sum_off * after_release + 1 - after_release)
let sum_high_mv = 1e3 * vecmax(sum_off * after_release - 1 + after_release)
let t_last = t_end - 8 * period
let we_final = -1
meas tran we_final avg v(we) from=$&t_last to=$&t_end > /dev/null
if we_final < 0
  echo "powerup: no settled WE"
  quit 1
end
let we_error_mv = 1e3 * vecmax(abs(v(we) - we_final) * after_we)
let vset_final = v(vset)[length(time) - 1]
let we_offset_mv = 1e3 * (we_final - vset_final)

* judge the ranges: VINT within 0.40 V of VTH, SUM in its window, WE within 1 mV
let ranges_ok = 1
if vint_low < -0.4 or vint_high > 0.4
  let ranges_ok = 0
  echo "powerup: VINT left VTH +-0.40 V after the fourth cycle"
end
if sum_low_mv < -100 or sum_high_mv > 200
  let ranges_ok = 0
  echo "powerup: SUM left its window after the release"
end
if we_error_mv > 1
  let ranges_ok = 0
  echo "powerup: WE moved more than 1 mV from its settled value after the eighth cycle"
end
echo "powerup: WE settles $&we_offset_mv mV from VSET"
echo "vint_low_v = $&vint_low"
echo "vint_high_v = $&vint_high"
echo "sum_low_mv = $&sum_low_mv"
echo "sum_high_mv = $&sum_high_mv"
echo "we_error_mv = $&we_error_mv"
echo "ranges_ok = $&ranges_ok"
.endc
.end
