# Stico

Stico is a current-input front end for the electrochemical sensor port of a
microcontroller, on IHP SG13G2 sg13_lv devices. It holds the working
electrode WE at the potential on VSET and turns the cell current, from tens of
picoamps to +-250 nA, into a bitstream in one range. A second-generation
current conveyor passes the cell current into the summing node SUM of a 4 pF
integrator, and a 320 nA current DAC returns one packet of 0.83 pC at every
cycle of a 384 kHz clock. Because the loop balances charge every cycle, the
integrator swings only about two packets and never needs a range switch.

```
 VSET --------> conveyor (+)
 WE  ---+-----> conveyor (-) --> PMOS pass --> SUM <---- DAC, +-Iref into SUM or VDUMP
        |                                       |
   cell: 10 kOhm + 100 pF                       +--> integrator (C_INT 4 pF) --> VINT
                                                                                  |
 CLK --> comparator: StrongARM on CLK rising, SR latch, tau_D, flip-flop  <------+
                      |
                      +--> D, D_B (DAC) and BIT
 RST_N low: C_INT shorted, both DAC halves to VDUMP, flip-flop cleared
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| WE | analog in | working electrode, cell current positive into the pin |
| VSET | analog in | WE potential, 0.75 to 0.85 V, drives gates only |
| CLK | in | 384 kHz |
| RST_N | in | asserted low |
| BIT | out | modulator bit, 1 when the DAC sinks Iref from SUM; it changes tau_D after the CLK rising edge |

The mean input current over N cycles is Iref times the difference of ones
and zeros divided by N, plus the change of charge on C_INT over the same
cycles. CODE[15:0] and VALID come from the sinc2 decimator, which is not
built yet.

## Blocks

Each analog block is one xschem leaf schematic in `xschem/`. The channel
above them is hand-written SPICE in `spice/stico_channel.spice`, with
estimated wire loads on WE, SUM, VINT, CLK and D.

| cell | contents |
|---|---|
| stico_bias | weak-inversion beta multiplier on rsil with start-up, 80 nA output units on rhigh degeneration under self-cascodes, VSUM, VTH = VDD/2, VDUMP follower |
| stico_conveyor | wide-swing folded-cascode OTA with NMOS inputs, PMOS pass device in its own well, I_B of 400 nA, and I_B' fed by a 1:1 replica of I_B |
| stico_core | the integrator and the DAC below, drawn as one layout cell; INT_OUT and VINT are separate pins, joined in the channel |
| stico_integrator (in stico_core) | PMOS-input folded cascode with a 1.28 uA tail, C_INT of four 1 pF cap_cmim units, reset switch |
| stico_dac (in stico_core) | PMOS source and NMOS sink of Iref, each four self-cascoded units over rhigh beside an identical reference unit, steered by kit gates |
| stico_comparator | StrongARM, NOR SR latch, RC delay of tau_D, kit flip-flop |

## Results

Every figure below is from the schematic (no layout exists yet), from one
CI run of `signoff run signoff/stico.toml` on a clean clone of this
revision, which took 3556 s on eight cores. The run before it, on the first
channel, took 3059 s. The slow-corner channel figures are missing because
4 of that corner's 7 steps stopped in the simulator (see
`doc/failures.rst`).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| DC gain and linearity error, offset removed | <= 1.5% FS | 0.19% | no figure | 0.15% | channel |
| working-electrode shift, 0 to +-250 nA | <= 1 mV | 0.017 mV | no figure | 0.016 mV | channel |
| conveyor phase margin, 0 and +-250 nA | >= 55 deg | 70.2 deg | 68.3 deg | 69.6 deg | conveyor_stb |
| integrator phase margin, operation and reset | >= 55 deg | 71.8 deg | 73.1 deg | 70.5 deg | integrator_stb |
| bias start-up from a 10 us ramp | <= 100 us | 22.6 us | 20.9 us | 27.3 us | startup |
| input-referred noise, 1 Hz to 1.5 kHz (.noise estimate) | <= 50 pA | 36.3 pA | 29.7 pA | 45.6 pA | noise |
| the same, sink half of the DAC alone on SUM | | 53.8 pA | 47.9 pA | 60.2 pA | noise |
| analog power, 32 cycles at zero input | | 11.1 uW | | | power |
| Iref measured on the DAC (plan: 270 to 400 nA) | | 323.2 nA | | 384.5 nA | channel |
| zero-input offset | | 0.74 nA | | 1.42 nA | channel |
| Iref less 250 nA and offset | >= 0 | 72.4 nA | no figure | 133.8 nA | channel |
| SUM less VSUM over the steps | -100 to +200 mV | -54 to +52 mV | no figure | -62 to +59 mV | channel |
| tau_D from the bit edges (plan: 20 to 130 ns) | | 53.8 ns | | 31.1 ns | channel |

Over the six fixed-seed mismatch samples at tt (`mismatch`, 64 cycles at 0
and +-200 nA) the gain error is 0.04 to 0.16% FS, Iref runs from 318.5 to
327.3 nA, the offset from -8.7 to +4.8 nA (sigma 4.5 nA), the WE offset
from VSET from -6.3 to -0.6 mV (sigma 2.2 mV), and the range margin stays
65.6 to 74.6 nA above zero. The first channel's offset ran from -18.8 to
+54.4 nA.

The noise stretch of 30 pA is met only at the slow corner. The noise
bench's post-processing (`post.log` of each run) splits the typical 36.3 pA
into 21.9 pA from the DAC, 21.4 pA from the conveyor and 19.4 pA from the
bias. The thermal noise of the degeneration resistors dominates each, and
the drop they may take is bounded by the SUM window and the supply.

The slow-corner channel, its VSET steps and the rows of the decimator, the
model and the power total are open, each with its reason, in
`signoff/pending`.

Each 256-cycle channel step took 899 to 1220 s at tt and 935 to 1017 s at
fast, with eight ngspice runs sharing the eight cores, against an aim of
3 minutes on one thread.

## Notes on the +200 nA run of the first channel

The plot below is the +200 nA step of the first channel's run at the
typical corner (schematic, `signoff sim signoff/stico.toml channel --corner
tt`), over eight cycles in the middle of its 256-cycle window. It shows the
blocks before the bias, DAC, conveyor and integrator changes listed in
`doc/failures.rst`, and has not been made again for them.

![Channel at +200 nA](doc/channel_200na.png)

- VINT ramps up at about 32 mV/us while D = 1, when the DAC sinks 329 nA
  against 200 nA of input, and falls at about 130 mV/us in the single cycles
  with D = 0. Over the window it spans 0.27 to 0.76 V, VTH -0.33/+0.16 V,
  inside the integrator's range of about +-0.41 V at tt.
- SUM steps by about +65 mV while the DAC sources current (529 nA into
  SUM), because the integrator's input error is about I/gm. It stays at
  0.36 to 0.49 V, inside its compliance window of 0.30 to 0.60 V. Its
  charge on the SUM parasitics comes back when the current reverses.
- WE moves by +0.5 and -0.8 mV for about 0.3 us at each DAC transition, as
  SUM's step reaches the pass device, and sits 0.13 mV below VSET between
  them. Its mean moves by 16 uV between 0 and +-250 nA.
- The comparator kicks VINT and SUM by a few millivolts at each CLK edge.
  Of the 256 decisions the closest was 0.55 mV from VTH, and every one
  resolved. The comparator bench gives 0.63 ns of resolution time at 1 mV
  against tau_D = 53.7 ns at tt, so at tt the retiming flip-flop samples a
  decided latch with a wide margin.

## The drawn core

The integrator with C_INT and the DAC with its switches are drawn as one
cell, `stico_core`, by `layout/stico_core.py` on the kit's PCells (`make
layout` writes `build/layout/stico_core.gds`). The DAC is on the left: its
five PMOS units (four outputs around the reference) over their rhigh
resistors, the five NMOS units over theirs, each array with a dummy at both
ends and its own guard ring, and the switch pairs with their drivers at the
right edge next to SUM. The integrator is on the right: C_INT as four
cap_cmim units in a 2x2 array under one top-plate sheet on SUM, the 0.5 pF
output capacitor beside it, the input pair split A-B-B-A in its own well,
and the folded-cascode pairs side by side about one axis. SUM crosses from
the DAC to the integrator in one straight Metal3 run.

![Core layout](doc/stico_core_layout.png)

`signoff/stico_core.toml` judges the core alone: the kit's DRC deck, the
LVS match of Magic's extraction against `xschem/stico_core.sch`, and the
integrator loop on the extracted core at every corner. In
`signoff/stico.toml` the core has its `layout`, so every bench of the
channel simulates the extracted core (capacitance only), while the bias,
conveyor and comparator are still simulated from their schematics. The
plot is made by `layout/plot_core.py`.

## Set-up and use

The required tools are ngspice, xschem, KLayout with its Python module,
Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT`, GNU make and
Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in `signoff/pending`.

Run the whole channel at the typical corner:

    make channel-tt

Run the tests:

    make test

`bash .ci/run` builds the netlists, runs the tests, prints `signoff/pending`,
draws the core, and runs `signoff run` on `signoff/stico_core.toml` and
then on `signoff/stico.toml`, on every bench and corner.
`signoff sim signoff/stico.toml BENCH --corner tt` runs one bench while you
design. `make crossings` runs the block benches at the crossings of process,
supply, temperature and passives that the CI corners do not cover, and
writes its runs to `build/crossings/`.

The benches are in `benches/`. `channel.py` runs the channel steps as
parallel ngspice processes, one thread each, and `stico_meas.py` holds its
measurement, which `tests/test_meas.py` checks on ideal bitstreams and on
bad input. After each `noise` run, `noise_rank.py` prints the largest device
contributions and each block's share, input-referred, to the run's
`post.log`.

## Documents

- `doc/design_review.rst`: faults found in the plan, and the run that covers each
- `doc/failures.rst`: design failures met, with cause and fix
- `doc/crossings.rst`: the block benches at the crossings
