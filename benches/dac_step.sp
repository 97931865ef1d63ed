Stico DAC steps into a held SUM

* supplies: bias, DAC and bench logic apart, all ramped from 0
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_dac vdd_dac 0 pwl(0 0 10u {vdd})
vdd_logic vdd_logic 0 pwl(0 0 10u {vdd})
vss vss 0 0

xbias vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias

* core on its own supply; VINT follows SUM, so C_INT carries no charge
* when the bench steps SUM, and INT_OUT is left open
xcore vdd_dac vss sum vsum vint int_out rst_n iinta d d_b vdump idacp idacn stico_core
evint vint 0 sum 0 1

* the conveyor on its cell receives the other bias outputs
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p
ccell vset_src m 100p
rsol m we 10k
cpad we 0 2p
xconv vdd vss vset we conv_sum iconvp iconva pass_gate pass_gate vdd vss we_ready stico_conveyor
vconvsum conv_sum vsum 0
cvth vth 0 20f
cvdump vdump 0 20f

* SUM held at VSUM (plus a test offset) by an ideal integrator of 10 pF,
* whose charge gives the DAC current without differentiating spikes
voffset vref vsum pwl(0 0 168u 0 168.005u -0.1 171u -0.1 171.005u 0.2 174u 0.2 174.005u 0
+ 178u 0 178.005u -0.1 181u -0.1 181.005u 0.2 184u 0.2 184.005u 0)
eint vout 0 vref sum 1e6
cint vout sum 10p
rint vout sum 1e12
csum sum 0 40f

* decisions: a 384 kHz pattern through 1 kOhm into kit inverters
* D is 1 for odd periods from 141.302 us, rests at 0 from 164.738 us and at 1 from 175 us
vpattern pattern_src 0 pwl(0 0 141.302u 0 141.307u {vdd} 143.906u {vdd} 143.911u 0
+ 146.51u 0 146.515u {vdd} 149.114u {vdd} 149.119u 0 151.718u 0 151.723u {vdd}
+ 154.322u {vdd} 154.327u 0 156.926u 0 156.931u {vdd} 159.53u {vdd} 159.535u 0
+ 162.134u 0 162.139u {vdd} 164.738u {vdd} 164.743u 0 175u 0 175.005u {vdd})
rpattern pattern_src pattern 1k
xinv_db d_b pattern vdd_logic vss sg13g2_inv_1
xinv_d d d_b vdd_logic vss sg13g2_inv_1

* reset released at 140 us, once the bias has settled to 0.1%
vrst rst_src 0 pwl(0 0 140u 0 140.005u {vdd})
rrst rst_src rst_n 1k

.control
set num_threads=1
save v(sum) v(vout) v(d) v(vsum) v(vdump) v(vdd_logic) i(vdd_dac)
tran 10n 185u 0 50n uic
let tend = time[length(time)-1]
if tend lt 184.9u
  echo "dac_step: transient stopped at $&tend s"
  quit 1
end
echo "dac_step: transient done"

* charge delivered into SUM, in fC
let qsum = (v(sum)-v(vout))*1e4
let half = v(vdd_logic)[length(time)-1]/2

* settled currents: D=1 from 146.51 us, D=0 from 149.114 us
let q1 = 0
let q2 = 0
let q3 = 0
let q4 = 0
meas tran q1 find qsum at=147.5u > /dev/null
meas tran q2 find qsum at=149u > /dev/null
meas tran q3 find qsum at=150.1u > /dev/null
meas tran q4 find qsum at=151.6u > /dev/null
let iref_n_na = -(q2-q1)/1.5
let iref_p_na = (q4-q3)/1.5
if iref_p_na < 10 or iref_n_na < 10
  echo "dac_step: the DAC does not source and sink, bad operating point"
  quit 1
end

* transition charge: both settled slopes extrapolated to the D edge; the
* slope after an edge is taken late because the reference gates recover in about 1 us
let qtrans_fc = 0
let edge = 1
while edge le 10
  let te = -1
  meas tran te when v(d)=$&half cross=$&edge > /dev/null
  if te < 141u
    echo "dac_step: D edge $&edge not found"
    quit 1
  end
  let ta1 = te - 0.6u
  let ta2 = te - 0.1u
  let tb1 = te + 1.5u
  let tb2 = te + 2.4u
  let qa1 = 0
  let qa2 = 0
  let qb1 = 0
  let qb2 = 0
  meas tran qa1 find qsum at=$&ta1 > /dev/null
  meas tran qa2 find qsum at=$&ta2 > /dev/null
  meas tran qb1 find qsum at=$&tb1 > /dev/null
  meas tran qb2 find qsum at=$&tb2 > /dev/null
  let before = qa2 + (qa2-qa1)*(te-ta2)/(ta2-ta1)
  let after = qb1 - (qb2-qb1)*(tb1-te)/(tb2-tb1)
  let excess = after - before
  echo "dac_step: edge $&edge at $&te s carries $&excess fC"
  if abs(excess) > qtrans_fc
    let qtrans_fc = abs(excess)
  end
  let edge = edge + 1
end

* core supply over four periods of the pattern
let icore = 1
meas tran icore avg i(vdd_dac) from=146.51u to=156.926u > /dev/null
if icore > 0
  echo "dac_step: core supply measurement failed"
  quit 1
end
let icore_ua = -icore*1e6

* compliance: each half with SUM at VSUM, VSUM-0.1 V and VSUM+0.2 V
meas tran qc0 find qsum at=166.5u > /dev/null
meas tran qc1 find qsum at=168u > /dev/null
meas tran qc2 find qsum at=169.5u > /dev/null
meas tran qc3 find qsum at=171u > /dev/null
meas tran qc4 find qsum at=172.5u > /dev/null
meas tran qc5 find qsum at=174u > /dev/null
meas tran qc6 find qsum at=176.5u > /dev/null
meas tran qc7 find qsum at=178u > /dev/null
meas tran qc8 find qsum at=179.5u > /dev/null
meas tran qc9 find qsum at=181u > /dev/null
meas tran qc10 find qsum at=182.5u > /dev/null
meas tran qc11 find qsum at=184u > /dev/null
let src_mid = (qc1-qc0)/1.5
let src_low = (qc3-qc2)/1.5
let src_high = (qc5-qc4)/1.5
let snk_mid = -(qc7-qc6)/1.5
let snk_low = -(qc9-qc8)/1.5
let snk_high = -(qc11-qc10)/1.5
echo "dac_step: source nA at SUM-VSUM 0, -0.1, +0.2 V: $&src_mid $&src_low $&src_high"
echo "dac_step: sink nA at SUM-VSUM 0, -0.1, +0.2 V: $&snk_mid $&snk_low $&snk_high"

echo "iref_p_na = $&iref_p_na"
echo "iref_n_na = $&iref_n_na"
echo "qtrans_fc = $&qtrans_fc"
echo "icore_ua = $&icore_ua"
.endc
.end
