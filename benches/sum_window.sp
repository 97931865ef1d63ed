Stico SUM window with the conveyor and the DAC in place

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, core and conveyor as in the channel; SUM is held by vhold
xbias vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias
xcore vdd vss sum vsum vint vint rst_n iinta d d_b vdump idacp idacn stico_core
xconv vdd vss vset we sum iconvp iconva pass_gate pass_gate vdd vss we_ready stico_conveyor
vhold sum 0 0.4
vrst rst_n 0 {vdd}

* DAC decision, static
vd d 0 0
vdb d_b 0 {vdd}

* VSET through its source impedance; the cell's capacitor blocks DC, so
* the redox current reaches SUM through the pass device
vsetsrc vset_src 0 0.8
rset vset_src vset 10k
cset vset 0 5p
rcell we cell_c 10k
ccell cell_c vset_src 100p
iredox 0 we dc 0
cpad we 0 2p

.csparam vddc = {vdd}

.control
set num_threads=1

* The window ends where the current into SUM moves by 1% of the DAC's
* 320 nA from its value at VSUM, for every input and decision. Beyond them
* the channel would lose charge, so the model clips there. Values pass
* between analyses as text, because each analysis opens its own plot.
let limit = 3.2e-9
let low_v = -1
let high_v = 1
foreach current 0 250e-9 -250e-9
  foreach decision 0 1
    alter iredox dc = $current
    let level_d = $decision * vddc
    let level_db = vddc - level_d
    alter vd dc = $&level_d
    alter vdb dc = $&level_db

    * reference at VSUM
    op
    let tmp = v(vsum)
    set vsum_text = "$&tmp"
    alter vhold dc = $vsum_text
    op
    let tmp = i(vhold)
    set reference_text = "$&tmp"

    * sweep SUM in 5 mV steps from 20 mV above VSS to 20 mV below VSET
    let start = 0.02
    let stop = 0.78
    dc vhold $&start $&stop 5m
    let offset = v(sum) - $vsum_text
    let moved = abs(i(vhold) - $reference_text)
    let n = length(offset)
    let moved_low_na = moved[0] * 1e9
    let moved_high_na = moved[n - 1] * 1e9
    if moved[0] le limit or moved[n - 1] le limit
      echo "sum_window at $current A, D = $decision: the current moves $&moved_low_na and $&moved_high_na nA at the sweep's ends, so the window reaches past one end and is taken at the sweep's end"
    end
    let low_here = offset[0]
    let high_here = offset[n - 1]
    let found = 0
    let k = 0
    while k lt n
      if moved[k] gt limit and offset[k] lt 0
        let low_here = offset[k]
      end
      if moved[k] gt limit and offset[k] gt 0 and found eq 0
        let high_here = offset[k]
        let found = 1
      end
      let k = k + 1
    end
    let low_mv = low_here * 1e3
    let high_mv = high_here * 1e3
    let reference_na = $reference_text * 1e9
    echo "sum_window at $current A, D = $decision: $&reference_na nA into SUM at VSUM, window $&low_mv to $&high_mv mV"
    set low_text = "$&low_here"
    set high_text = "$&high_here"

    * keep the narrowest window
    setplot const
    if $low_text gt low_v
      let low_v = $low_text
    end
    if $high_text lt high_v
      let high_v = $high_text
    end
  end
end

* print the figures
let sum_low_mv = low_v * 1e3
let sum_high_mv = high_v * 1e3
echo "sum_low_mv = $&sum_low_mv"
echo "sum_high_mv = $&sum_high_mv"
.endc
.end
