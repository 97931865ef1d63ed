Stico integrator loop gain, Tian method

.csparam vddc = {vdd}

* supplies
vdd vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vdrv vdrv 0 {vdd}

* bias
xbias vdd 0 vsumb vth vdump idacp idacn iconvp iconva iinta stico_bias

* reset through a kit inverter: vrst high asserts RST_N low
vrst rst_src 0 0
xrst rst_n rst_src vdrv 0 sg13g2_inv_1

* the conveyor with its cell on SUM
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p
vce ce 0 0.8
ccell ce m 100p
rsol m we 10k
cpad we 0 2p
cwe we 0 60f
xconv vdd 0 vset we sum iconvp iconva pass_gate pass_gate vdd 0 we_ready stico_conveyor
cvdump vdump 0 20f

* core with its loads: SUM wiring, VINT wire and the real comparator; both
* DAC halves are steered into SUM, so that their DC currents nearly cancel
xdut vdd 0 sum vsumb vint int_out rst_n iinta vdrv vdrv vdump idacp idacn stico_core
csum sum 0 40f
cwire vint 0 30f
vclk clk_src 0 0
rclk clk_src clk_in 1k
xclkbuf1 clk_mid clk_in vdrv 0 sg13g2_buf_1
xclkbuf2 clk clk_mid vdrv 0 sg13g2_buf_2
xcmp vdd_cmp 0 vint vth clk rst_n d d_b stico_comparator

* DC path for the operating point: rbig across C_INT, and idc pulls the
* current that puts VINT at the wanted level; at 10 MOhm its pole is at
* 4 kHz, far below the crossover
rbig vint sum 1meg
idc sum 0 0

* break point between the core's INT_OUT and VINT pins, which the channel
* joins; iinj injects into INT_OUT
vinj vint int_out dc 0 ac 0
iinj 0 int_out dc 0 ac 0

.control
set num_threads=1
let ncase = 0
let target = 0
let current = 0
let dsum = 0
let dint = 0
let dvth = 0
let level = 0
let rlevel = 0
let ugf = 0
let phase = 0
let pm_worst = 1000

* find VTH and VSUM as the bias makes them; each op makes a new plot, so
* both are carried in variables
alter vrst dc = 0
op
let level = v(vth)
set vth_bias = "$&level"
let level = v(vsumb)
set vsum_bias = "$&level"
if $vth_bias lt 0.2 or $vth_bias gt vddc - 0.2
  echo "VTH from the bias is $vth_bias V"
  quit 1
end

* Cases: operation at VTH and 0.295 V either side, then reset. The outer
* targets sit 5 mV inside the window, which the landing error of the
* current null can use up.
while ncase lt 4
  if ncase lt 3
    alter vrst dc = 0
    let target = $vth_bias
    if ncase eq 1
      let target = $vth_bias - 0.295
    end
    if ncase eq 2
      let target = $vth_bias + 0.295
    end
    echo "integrator_stb: operation, VINT at $&target V"
  else
    alter vrst dc = $&vddc
    let target = $vsum_bias
    echo "integrator_stb: reset"
  end
  * find the net DC current of the blocks into SUM through 1 MOhm, then
  * twice through 10 MOhm, and pull it out with idc less what sets VINT;
  * each op makes a new plot, so the current is carried in a variable
  alter rbig = 1e6
  alter idc dc = 0
  op
  let iblocks = (v(sum) - v(vint))/1e6
  let inew = iblocks + (target - v(vsumb))/1e7
  set pull = "$&inew"
  alter rbig = 1e7
  alter idc dc = $pull
  op
  let iblocks = (v(sum) - v(vint))/1e7 + $pull
  let inew = iblocks + (target - v(vsumb))/1e7
  set pull = "$&inew"
  alter idc dc = $pull

  * operating point: SUM must sit at VSUM, VINT at its target and inside
  * VTH +- 0.30 V, where the output stage is out of triode
  op
  let dsum = abs(v(sum) - v(vsumb))
  let dint = abs(v(vint) - target)
  let dvth = abs(v(vint) - v(vth))
  if dsum gt 5m
    echo "SUM is $&dsum V away from VSUM"
    quit 1
  end
  if dint gt 5m
    echo "VINT is $&dint V away from its target"
    quit 1
  end
  if dvth gt 0.3
    echo "VINT is $&dvth V away from VTH"
    quit 1
  end
  let rlevel = v(rst_n)
  if ncase lt 3 and rlevel lt vddc/2
    echo "RST_N is low in operation"
    quit 1
  end
  if ncase eq 3 and rlevel gt vddc/2
    echo "RST_N is high in reset"
    quit 1
  end

  * run 1, voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 100 1g
  let tv = -v(int_out)/v(vint)
  set run1 = $curplot

  * run 2, current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 100 1g
  let ti = (1 + i(vinj))/(-i(vinj))

  * Combine the two runs as in Tian et al., "Striving for small-signal
  * stability" (IEEE Circuits and Devices Magazine, 2001). T is positive
  * for negative feedback.
  let tloop = ({$run1}.tv*ti - 1)/({$run1}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180*cph(tloop)/pi
  let tlow = tdb[0]
  if tlow lt 20
    echo "loop gain at 100 Hz is only $&tlow dB"
    quit 1
  end
  echo "loop gain at 100 Hz: $&tlow dB"
  let ugf = -1
  let phase = 0
  meas ac ugf when tdb=0 fall=1 > /dev/null
  if ugf lt 0
    echo "no unity-gain crossing"
    quit 1
  end
  meas ac phase find tph at=$&ugf > /dev/null
  let pm_case = 180 + phase
  let ugf_mhz = ugf/1e6
  echo "integrator_stb: phase margin $&pm_case deg at $&ugf_mhz MHz"
  if pm_case lt pm_worst
    let pm_worst = pm_case
  end
  let ncase = ncase + 1
end

* the worst of the four cases is the figure
echo "pm_deg = $&pm_worst"
.endc

.end
