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
 RST_N low: C_INT shorted, both DAC halves to VDUMP, flip-flop cleared,
            WE precharged from VSET until the conveyor's OTA leaves its rail (READY)
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| WE | analog in | working electrode, cell current positive into the pin |
| VSET | analog in | WE potential, 0.75 to 0.85 V; drives gates, and charges the cell through the precharge switch in reset |
| CLK | in | 384 kHz |
| RST_N | in | asserted low |
| BIT | out | modulator bit, 1 when the DAC sinks Iref from SUM; it changes tau_D after the CLK rising edge |

The mean input current over N cycles is Iref times the difference of ones
and zeros divided by N, plus the change of charge on C_INT over the same
cycles. CODE[15:0] and VALID come from the sinc2 decimator described
below.

## Power-up and reset

While RST_N is low, C_INT is shorted, both DAC halves flow into VDUMP, the
decimator is cleared, and a PMOS switch in the conveyor (MPRE) connects
VSET to WE, so the cell is charged from VSET rather than by I_B alone,
which would take about 250 us from a discharged pad at slow. A latch in the
conveyor sets READY once the OTA output leaves its rail, which happens when
WE has reached VSET. READY opens the switch, and the core and the
comparator leave reset only when RST_N and READY are both high
(`rst_core_n`, a kit AND gate in the channel netlist). The latch has no
power-on state and can come up set with the supply, so until the first
precharge clears it an early release of RST_N starts the loop with WE away
from VSET. The `powerup` bench
starts from a DC point at VDD = 0, ramps VDD in 10 us with RST_N low,
brings VSET up, releases RST_N at 100 us and runs 20 cycles more. Hold
RST_N low for at least 100 us after VDD reaches 1.08 V, with VSET valid.

## Blocks

Each analog block is one xschem leaf schematic in `xschem/`, and each is
drawn by its own script in `layout/`. The channel above them is
hand-written SPICE in `spice/stico_channel.spice`, with estimated wire
loads on the nets between the leaves (WE, SUM, VINT, CLK and D).

| cell | contents |
|---|---|
| stico_bias | weak-inversion beta multiplier on rsil with start-up, 80 nA output units on rhigh degeneration under self-cascodes, VSUM, VTH = VDD/2, VDUMP follower |
| stico_conveyor | wide-swing folded-cascode OTA with NMOS inputs, PMOS pass device in its own well, I_B of 400 nA, and I_B' fed by a 1:1 replica of I_B; OTA_OUT and GATE are separate pins, joined in the channel; the precharge switch from VSET to WE and the READY latch |
| stico_core | the integrator and the DAC below, drawn as one layout cell; INT_OUT and VINT are separate pins, joined in the channel |
| stico_integrator (in stico_core) | PMOS-input folded cascode with a 1.28 uA tail, C_INT of four 1 pF cap_cmim units, reset switch |
| stico_dac (in stico_core) | PMOS source and NMOS sink of Iref, each four self-cascoded units over rhigh beside an identical reference unit, steered by kit gates |
| stico_comparator | StrongARM, NOR SR latch, RC delay of tau_D, kit flip-flop |

## Results

Every analog leaf is simulated from its extracted layout (capacitance
only), and the channel netlist above them carries estimated wire loads.
The SNDR rows come from the loop model, with its parameters from the block
benches at that corner. The figures come from these runs:

| run | what |
|---|---|
| O | `.ci/run` on a clean clone of revision e764484 with an empty HOME, 5897 s on eight cores. The four leaf configurations gave SIGNOFF PASS; `signoff/stico.toml` gave SIGNOFF FAIL on one item (see below) |
| P | `.ci/run` on a clean clone of revision 1aea1d3 with an empty HOME, 5662 s on eight cores. All five configurations in `signoff/` gave SIGNOFF PASS; every row of `signoff/stico.toml` was met and all four planted faults of the channel were caught. Its figures equal run O's, and its pole ratios are the worst case of each corner |
| Q | `.ci/run` on a clean clone of revision abfeab2 with an empty HOME, 5663 s on eight cores. All five configurations in `signoff/` gave SIGNOFF PASS; every row of `signoff/stico.toml` was met and all four planted faults of the channel were caught. The model rows: 0.176/0.233/0.270% FS and VINT swing 10.7/39.0/26.3 mV at tt/slow/fast, 0.171% FS at ff, 85 C, 1.08 V; peak SNDR 63.0 dB and dynamic range 61.8 dB at slow on the model with the 3-sigma comparator offset |
| R | `benches/comparator_offset.sp` alone on the eight fixed-seed mismatch headers and the extracted netlists that the channel bench wrote at tt, slow and fast, 24 ngspice runs, all ended, and once on the nominal tt header |
| S | `signoff sim signoff/stico.toml channel` at tt, slow and fast, every leaf extracted, on the changes that bring the comparator's mismatch run and the integrator deck's measured bias, when every model still took the 3-sigma comparator offset; tt and slow ran before the comparator deck got its breakpoint source, fast after. The same changes ran `overload` at tt: recovery in 9 cycles, the model 1 cycle off, and VINT at the clip 1.02 mV off |
| L | `benches/channel.py --steps 0,113,-187 --cycles 32 --settle 8` with the model, at tt and slow on revision 3745a6c, inputs that the benches do not use |
| A | `.ci/run` on a clean clone of revision 0b7a0ad, when only the core was drawn; its +200 nA step at tt is the waveform plot below, and its slow corner's parameters drew the SNDR plots |
| T | `signoff sim signoff/stico.toml conveyor_stb` on revision 97ee275, every leaf extracted: the three corners, and at each of them the four crossings of -20 and 85 C with 1.08 and 1.32 V, each at VSET 0.75, 0.8 and 0.85 V |
| V | `signoff sim signoff/stico.toml noise --corner fast` on the conveyor of revision 97ee275, every leaf extracted |
| W | `.ci/run` on a clean clone of revision 2b60d96 with an empty HOME, 6068 s on eight cores, with the step windows of this revision (channel 24 cycles after 2, mismatch and VSET 8 after 2). The four leaf configurations gave SIGNOFF PASS; `signoff/stico.toml` met 36 of 36 rows and caught 4 of its 5 planted faults, the fifth being the listed conveyor_comp_cap, so it ended SIGNOFF OPEN. Worst over the corners: gain error 0.228% FS, WE shift 0.027 mV, model 0.251% FS, ones 0.042, VINT swing 25.2 mV; the tables below keep the figures of runs O, Q and T |

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| DC gain and linearity error, offset removed | <= 1.5% FS | 0.150% (O) | 0.182% (O) | 0.127% (O) | channel |
| working-electrode shift, 0 to +-250 nA | <= 1 mV | 0.018 mV (O) | 0.025 mV (O) | 0.018 mV (O) | channel |
| model against transistors, mean current | <= 0.5% FS | 0.176% (O); 0.176% on L's inputs | 0.233% (O); 0.233% on L's inputs | 0.270% (O) | channel |
| model ones density, VINT swing, SUM ends, delay | 0.0625, 60 mV, 15 mV, 10 ns | 0.000, 10.2 mV, 7.2 mV, 0.21 ns (O) | 0.031, 35.1 mV, 12.6 mV, 0.54 ns (O) | 0.031, 35.9 mV, 7.4 mV, 0.18 ns (O) | channel |
| ff, 85 C, 1.08 V: gain error and model | <= 1.5%, <= 0.5% FS | | | 0.172%, 0.171% (O) | channel_fast_low_vdd |
| range margin over 6 mismatch samples | >= 0 | 60.9 nA (O) | 16.4 nA, 2.86 offset sigma (O) | | mismatch, mismatch_margin |
| peak SNDR in 1.5 kHz, model | >= 62 dB (slow) | | 63.0 dB (Q) | | sndr |
| dynamic range, model (stretch) | >= 66 dB (slow) | | 61.8 dB, missed (Q) | | sndr |
| conveyor phase margin, 0 and +-250 nA, VSET 0.75 to 0.85 V | >= 55 deg | 70.9 deg (T) | 67.8 deg (T) | 70.4 deg (T) | conveyor_stb |
| the same at -20 and 85 C with 1.08 and 1.32 V | >= 55 deg | 67.5 deg (T) | 59.4 deg, at 85 C and 1.08 V (T) | 64.3 deg (T) | conveyor_stb |
| conveyor OTA pole over loop crossover | >= 8 | 11.9 (T) | 10.9 (T) | 11.7 (T) | conveyor_stb |
| integrator phase margin, operation and reset | >= 55 deg | 80.8 deg (O) | 80.5 deg (O) | 81.0 deg (O) | integrator_stb |
| bias start-up from a 10 us ramp | <= 100 us | 21.7 us (O) | 17.7 us (O) | 29.9 us (O) | startup |
| input-referred noise, 1 Hz to 1.5 kHz (.noise estimate) | <= 50 pA | 40.2 pA (O) | 34.6 pA (O) | 48.8 pA (V); 48.5 pA (O) | noise |
| the same, sink half of the DAC alone on SUM | | 59.7 pA (O) | 54.2 pA (O) | 66.0 pA (V); 65.7 pA (O) | noise |
| power: analog + decimator (scaled) | <= 35 uW | 11.21 + 2.17 = 13.38 uW (O) | | | power |
| Iref measured on the DAC (plan: 270 to 400 nA) | | 323.3 nA (O) | 278.3 nA (O) | 384.6 nA (O) | channel |
| zero-input offset | | 0.27 nA (O) | 0.18 nA (O) | 0.36 nA (O) | channel |
| Iref less 250 nA and offset | >= 0 | 72.9 nA (O) | 27.7 nA (O) | 134.2 nA (O) | channel |
| SUM less VSUM over the steps | -100 to +200 mV | -54 to +59 mV (O) | -48 to +53 mV (O) | -61 to +66 mV (O) | channel |
| tau_D from the bit edges (plan: 20 to 130 ns) | | 55.5 ns (O) | 89.2 ns (O) | 32.2 ns (O) | channel |
| overload: recovery within 0.1% FS after 1.3 FS | <= 16 cycles | 9 cycles (O); model 1 cycle off, VINT 1.0 mV off | | | overload |

Runs O, P, Q, R, S and L were made on the conveyor before its folding
current was doubled and its CC shrunk to 5.6 um square
(`doc/failures.rst`), which took the worst phase margin at slow, 85 C
from 53.8 to 59.4 deg. Only runs T and V are on the present conveyor.
The change adds about 0.35 uW at tt, from 285 nA more in the OTA's fold
sources and vcn branch, which no power run has measured yet.

In run O, `signoff/stico.toml` failed on one item: the overload bench's
`model_clip_mv` of 1.04 mV, met against its 60 mV limit, was taken by
signoff's figure check for a value missing its unit's prefix. The bench
now declares it as printed. Every other row was met, including both
overload model rows, and all four planted faults of the channel were
caught. signoff judged each of the conveyor's three currents, but its
table of run O's values kept the last for the pole ratio (36.1, 42.4 and
28.9 at tt, slow and fast); the table above gives the worst, at +250 nA,
from the same logs, and the bench now prints the worst as its figure
(`doc/failures.rst`). The step decks of run O found every operating
point without the supply-ramp fallback.

Each command bench prints the CPU time of its ngspice runs. In run O:
channel 5,353 CPU-s at tt, 5,059 at slow and 5,003 at fast,
channel_fast_low_vdd 2,606, each mismatch sample 1,466 to 1,631 (six at
tt), each mismatch_margin sample 575 to 663 (six at slow), the VSET
benches 1,635 and 1,689, overload 2,604, power 898 and sndr 1,036. The
`integrator_op` block deck inside them ran 525 to 769 s (wall time on the
loaded machine); the deck benches such as `powerup` print no CPU time.
Run O took 5897 s in all, far above the 30-minute aim and inside
the 120-minute limit; run P took 5662 s, and run Q, the last, 5663 s. In
run Q the channel took 5,326, 5,302 and 5,186 CPU-s (tt, slow, fast),
channel_fast_low_vdd 2,282, overload 2,243, power 920 and sndr 963, and
the `integrator_op` deck, now held to 10 ns steps, 494 to 657 s.

The noise rose with the extracted leaves (36.3, 29.7 and 45.6 pA at tt,
slow and fast with only the core extracted), so the 30 pA stretch is now
missed at every corner, and the fast corner keeps 1.5 pA of margin. The
noise bench's post-processing (`post.log` of each run) gives each
device's and each block's share.

With every leaf extracted a channel step cost about 15 CPU-seconds a
cycle in runs O and Q, against about 9 with only the core extracted,
because Magic's extraction gives each finger its own device. The machine
that CI now runs on takes about 27 CPU-seconds a cycle (a channel run at
tt with about ten runs sharing eight cores), and `power` took 1,688
CPU-seconds there against 920 in run Q. CI's channel steps are therefore
24 cycles after 2 of settling, where the model rows compare bit patterns
and VINT swings over the window, the fast, hot, low-supply steps 12 after
2, and the mismatch and VSET steps 8 after 2. `power` averages 16 cycles
and `powerup` runs 20 after the release. The mean-current estimate counts
the integrator's start-to-end charge, so a short window gives the mean
input but for the DAC's transition charge, which follows the bit pattern;
`doc/failures.rst` gives what the shorter windows moved. The figures of
runs O and Q in the tables were taken over 32 cycles after 8, and 24
after 8 for mismatch and VSET. `make
channel-long CORNER=slow` runs the 256-cycle steps at one corner; they
have not been run on this revision (see `signoff/pending`).

Each step deck starts from the channel's operating point in reset, with
RST_N low, WE precharged to VSET and the cell's current flowing, and
releases RST_N after one clock cycle. Where Newton, gmin and source
stepping find no operating point (15 of 169 cases in a sweep of the step
deck's operating point over corners, VSET and input, all at slow or past
full scale), ngspice finds it as the chip starts: every node at 0 V, the
supplies, VSET and the cell ramped up over 10 us, and 100 us more with
RST_N low (`doc/failures.rst`). In run O every step deck found its
operating point without that ramp.

## The channel at +200 nA

The plot below is the +200 nA step of the channel at the typical corner in
run A, over eight cycles in the middle of its 256-cycle window, with the
core extracted.

![Channel at +200 nA](doc/channel_200na.png)

- VINT ramps up while D = 1, when the DAC sinks 323 nA against 200 nA of
  input, and falls in the single cycles with D = 0. Over the window it
  spans 0.27 to 0.71 V, inside the integrator's range of about +-0.40 V
  about VTH at tt.
- SUM sits 14 mV below to 47 mV above VSUM, stepping up while the DAC
  sources current into it, because the integrator's input error is about
  I/gm. That is well inside its compliance window of -0.10 to +0.20 V.
- WE moves by +0.2 and -0.44 mV for a fraction of a microsecond at each
  DAC transition, as SUM's step reaches the pass device, and sits 0.13 mV
  below VSET between them. Its mean moves by 17 uV between 0 and +-250 nA.

## The drawn leaves

Every analog leaf is drawn by its own KLayout script in `layout/` on the
kit's PCells and the drawing primitives of `layout/drawing.py` (PCell
placement, via stacks, guard rings and labels). `make layout` writes the four
GDS files into `build/layout/`, which is never committed. The plots are made
by `layout/plot_layout.py`.

### Core


The integrator with C_INT and the DAC with its switches are drawn as one
cell, `stico_core`, by `layout/stico_core.py` on the kit's PCells (`make
layout` writes `build/layout/stico_core.gds`). The DAC is on the left: its
five PMOS units (four outputs around the reference) over their rhigh
resistors, the five NMOS units over theirs, each array with a dummy at both
ends and its own guard ring, and the switch pairs with their drivers at the
right edge next to SUM. A substrate tie strip runs up from the ring beside
each NMOS unit's 33 um channel, so that every part of N+ Activ outside an
n-well lies within 20 um of a substrate tie (rule LU.b of the kit's latch-up
rules). The integrator is on the right: C_INT as four cap_cmim units in a
2x2 array under one top-plate sheet on SUM, the 0.5 pF
output capacitor beside it, the input pair split A-B-B-A in its own well,
and the folded-cascode pairs side by side about one axis. SUM crosses from
the DAC to the integrator in one straight Metal3 run.

![Core layout](doc/stico_core_layout.png)

### Bias

`layout/stico_bias.py` draws the bias in 205 x 467 um. The beta
multiplier's 1:8 pair is a common-centroid array of 27 two-finger 4u/5u
cells in three rows of nine, with a dummy cell at each row end and the
three MN1 cells on the array's diagonal. The rsil reference is one meander
of 178 strips between two dummy strips on each side. Every NMOS copy of the
master gate (the masters, the output units and the start-up and follower
sinks) is a 4u/40u unit in one 3 x 9 array, the masters alternating with
the three outputs down the middle column. The PMOS master is interdigitated
with its output units in a 4 x 3 array with dummies, every unit has its own
rhigh, and the mirror pair MP1/MP2 sits side by side. Each matched group
has its own substrate or n-well guard ring.

![Bias layout](doc/stico_bias_layout.png)

### Conveyor

`layout/stico_conveyor.py` draws the conveyor in 348 x 101 um. The P mirror
is one row of thirteen 10u/20u fingers, a dummy at each end and the five
I_B fingers and five replica fingers interdigitated on each side of the
reference finger, over one stack of their nine rhigh units with a dummy at
each end. The I_B' reference and output share one gate bar as two adjacent
rows with their cascodes side by side above them, and their rhigh lie
between dummies in one ring. The OTA input pair is split A-B-B-A in its own
ring, and the pass device sits in its own n-well. OTA_OUT and GATE are
separate pins, joined in `spice/stico_channel.spice`, so that
`conveyor_stb` can put its Tian probe between them.

![Conveyor layout](doc/stico_conveyor_layout.png)

### Comparator

`layout/stico_comparator.py` draws the comparator in 159 x 23 um, most of it
the straight tau_D rhigh. The StrongARM's halves are mirror images about one
vertical axis: the input pair, the cross-coupled pairs and the precharge
switches sit at the same height on either side, and the tail switch lies
across the axis. VINT and VTH run level over a VSS shield and the clock
track and straps reach past both halves, so that both halves see the same
extracted capacitance. The latch inverters and NOR gates, the delay buffer
and the flip-flop are the kit's cells, placed from the kit's GDS.

![Comparator layout](doc/stico_comparator_layout.png)

### Sign-off of the leaves

Each leaf has its own configuration of kind analog in `signoff/`, which
judges the kit's DRC deck, the LVS match of Magic's extraction against the
leaf's schematic, and one row on the extracted leaf at every corner:

| configuration | row | bench |
|---|---|---|
| `stico_bias.toml` | bias_startup_extracted | startup |
| `stico_conveyor.toml` | conveyor_pm_extracted | conveyor_stb |
| `stico_core.toml` | integrator_pm_extracted | integrator_stb |
| `stico_comparator.toml` | comparator_decisions_extracted | comparator_tran |

The kit's deck flags LU.b only for an N+ Activ shape that no substrate tie
reaches anywhere. The distance from every part of N+ Activ outside the
n-wells to its nearest substrate tie was measured outside CI, on the GDS
files that `make layout` writes from the scripts in `layout/` as they are
now, by growing the ties in KLayout in 0.5 um steps until they cover it:
bias 15.5 um, conveyor 14.0 um, core 9.5 um, comparator 2.5 um, each within
the 20 um of LU.b. No CI check measures it.

In `signoff/stico.toml` every leaf has its `layout`, so every bench of the
channel simulates the extracted leaves (capacitance only). Nets that a bench
probes inside a leaf (the bias's start-up nodes, the comparator's `dec` and
`clk_dly`) are labelled in the leaf's top cell. Only the channel netlist
above the leaves carries estimated wire loads.

## The loop model

`model/stico.py` runs the loop's difference equation one clock cycle at a
time. Its state is the charge C_INT (SUM - VINT) since reset. At each CLK
rise the comparator decides on VINT against VTH plus its offset. The DAC
keeps the previous bit for tau_D and then takes the new one, so part of the
previous packet falls in each cycle, and each switch adds its transition
charge to SUM. VINT follows the charge within the integrator's range,
scaled by its finite DC gain. While a current flows into SUM the
integrator lags, which lifts SUM and VINT together by the integrator's
dynamic resistance times that current without moving the charge, and the
comparator sees VINT so lifted. Past VINT's range the charge moves SUM
instead, and charge that would take SUM outside its window is lost. The
conveyor's zero-input offset adds to the input. The input noise and the
gain noise on Iref are seeded sequences with the densities that `.noise`
gives.

`benches/blocks.py` runs the block decks below at the bench's corner, one
ngspice process each on one thread, for the `sndr`, `channel`,
`channel_fast_low_vdd` and `overload` benches, and `sndr` prints every
parameter that it takes. The slow column is from run O, except the rows
marked R and S (runs below). Run R gave a comparator offset of -12.54 mV
at tt (mean -0.35 mV, sigma 4.06 mV) and -14.29 mV at fast (mean
-0.44 mV, sigma 4.62 mV); run S gave the integrator 49.4 dB at tt and
46.7 dB at fast.

| parameter | taken from | slow corner (O) |
|---|---|---|
| Iref source and sink | the DAC deck of `channel` | 278.67 and 277.84 nA |
| C_INT | the same deck | 4.416 pF |
| transition charge at a D rise and a D fall | `dac_step`, five edges each | +1.429 and -1.096 fC |
| tau_D | `comparator_tran` | 88.72 ns (3.4% of T) |
| comparator offset | `comparator_offset`, a bisection to 0.25 mV of the switching point. For `sndr`, whose model stands for a chip, on eight fixed-seed mismatch samples, 3 sigma about their mean on the mean's side; for `channel`, `channel_fast_low_vdd` and `overload`, whose model is compared with transistor runs without mismatch, on the nominal comparator | -10.43 mV (mean -0.03 mV, sigma 3.47 mV; run R); nominal at tt -0.12 mV (run R) |
| VINT range about VTH and DC gain | `integrator_op`, biased with the VSUM, VTH and IINTA that `bias_op` measures on `stico_bias`, where VINT stops with SUM driven 0.3 V past VSUM; the gain at VTH and 0.30 V either side | -0.536 to +0.534 V, 52.3 dB (run S) |
| dynamic resistance of SUM | `integrator_tran`, SUM's excursion under its 320 nA steps with the integrator and the comparator running | 75.0 kOhm |
| SUM window about VSUM | `sum_window`, where the current into SUM moves by 1% of 320 nA, with the conveyor and the DAC in place | -0.104 to +0.391 V |
| reset level, VSUM less VTH | `bias_op` | -0.171 V |
| conveyor offset, I_B less I_B' | `conveyor_op` at zero input | -0.496 nA |
| input noise, white and 1/f at 1 Hz | `noise` with both halves on SUM, fitted | 0.678 and 8.66 pA/rtHz |
| gain noise on Iref, white and 1/f at 1 Hz | `noise` with the sink half alone, fitted | 3.13 and 57.7 ppm/rtHz |

The upper end of the SUM window is the end of the sweep, 20 mV below
VSET, at tt and slow. There the pass device, in triode, still carries the
cell current, while at ff, 85 C, 1.08 V the window ends at +0.114 V.

The bench then drives a 99.6 Hz sine (bin 34 of a 1024-point FFT of the
codes) through the model and the bit-true sinc2 decimator, from -80 to
-0.25 dBFS of the mean Iref. The spectrum is Hann-windowed, and SNDR
counts every bin up to 1.5 kHz except the lowest three. Each amplitude
sums the power of 16 runs whose tones start at evenly spread phases,
because an ideal first-order loop never forgets its start and the SNDR of
one run spreads by about 2 dB. Dynamic range is extrapolated on a slope of
1 dB/dB from the points at -20 dBFS and below whose SNDR is above 0 dB.
The curve, the spectrum at the peak and the parameters go to
`sndr_curve.csv`, `sndr_spectrum.csv` and `sndr_parameters.json` in the
run folder, and `doc/plot_sndr.py` draws them.

![SNDR against amplitude](doc/sndr_curve.png)

![Spectrum at the peak](doc/sndr_spectrum.png)

With equal halves, no noise and tau_D = 4% of T, the same measurement
gives 64.0 dB at -3 dBFS and 66.4 dB at -1 dBFS, against 63.7 and 66.6 dB
in the plan. With the DAC updated on the CLK falling edge it gives 57.0
and 58.7 dB. `tests/test_model.py` holds the first pair to 0.5 dB and the
falling-edge variant at least 3 dB below in peak SNDR.

At low amplitude the loop's own idle patterns set the floor. The ideal
loop at the slow corner's Iref and tau_D reaches only 15 dB at -40 dBFS,
and its dynamic range by the same extrapolation is 57.1 dB, while run O
gives 61.3 dB and run Q 61.8 dB with the block parameters, whose small DC terms (the 0.8 nA
between the DAC halves, the net transition charge and the conveyor
offset) break up the idle patterns. The 66 dB stretch is out of reach of
this loop as it stands.

Note that the model is conservative in two places. Both DAC halves count
as input noise, where only one is on SUM at a time, and the sink half's
whole noise also counts as gain noise. The model leaves out the
comparator's kickback, any leakage at SUM, the gain's fall near the rails
and the cell's charge when SUM comes close to WE in overload, which is
why its overload rows are still open (see below).

### The model against the transistors

`channel` runs the noiseless model on each of its steps with the
parameters of the block decks at that corner and compares, step by step:

| row | figure | limit |
|---|---|---|
| model_agreement | mean current, worst step | 0.5% FS |
| model_ones | ones density over the window | 0.0625 |
| model_vint_swing | VINT's swing, on the steps of 100 nA and more | 60 mV |
| model_sum | both ends of SUM's excursion about VSUM | 15 mV |
| model_delay | the model's tau_D against the loop delay read from the bit edges | 10 ns |

A first-order loop's mean current hardly depends on C_INT, tau_D or the
integrator's gain, so the mean alone cannot catch a wrong model. On the
channel run at tt recorded in `tests/cases/channel_tt_steps.json`, the
block decks' own parameters meet every row, while a doubled C_INT moves
VINT's swing by 206 mV, a zero tau_D moves the delay by 55.5 ns, and a
20 dB integrator moves SUM's ends by 29 mV and VINT's swing by 42 mV.
`tests/test_model_rows.py` holds that each of the three fails a row.
VINT's swing is not compared below 100 nA, because there the loop's idle
pattern may settle with a period of two or of four cycles, which doubles
the swing on a difference of a few millivolts (0.25 V on the transistors
and 0.48 V in the model at zero input, tt).

The `overload` bench holds the channel at 1.1 and 1.3 times the measured
full scale for 24 cycles, then at 0 nA for 24, and runs the model on the
same input. It prints the cycles until the charge still held beyond the
zero-input band is under 0.1% FS over a 128-cycle frame, which is VINT
within 27 mV of that band at tt. In overload the integrator runs VINT to
within about 10 mV of its rail, and past about +0.38 V on SUM the pass
device runs out of drain voltage, so the cell keeps the charge that SUM
cannot take and gives it back once SUM is inside its window again. The
model therefore clips VINT at the output's swing from `integrator_op`
and holds the charge past the top of the SUM window; past the bottom,
where the NMOS sinks leave saturation, the charge is lost.

## Decimator

The sinc2 decimator by 128, `stico_sinc2` in `rtl/stico_sinc2.sv`, turns
BIT into a 16-bit code at 3 kHz. At every CLK rising edge BIT is added to
the first accumulator as +1 (high) or -1 (low), and the first
accumulator's new value is added to the second. Both wrap at 16 bits. At
the 128th edge of a frame two combs take the differences of the second
accumulator over the last two frames, and the result is written to CODE.
A constant 1 gives +16384 and a constant 0 gives -16384.

| port | direction | function |
|---|---|---|
| CLK | in | the modulator clock, BIT is sampled on its rising edge |
| RST_N | in | asynchronous clear, asserted low |
| BIT | in | modulator bit |
| CODE[15:0] | out | two's complement code, held between strobes |
| VALID | out | high for one CLK period when CODE is new |

After reset the first frame fills only half of the sinc2 window (8256 for
a constant 1), so VALID stays low until the end of the second frame. CODE
and VALID are cleared while RST_N is low.

`model/decimator.py` is the bit-true reference, and
`tests/test_decimator_model.py` checks it against a direct convolution
with the triangular window. `benches/decimator.py` runs two cocotb
modules in Icarus, each in its own simulation:

| module | checks | figures |
|---|---|---|
| `sinc2_bench` | every word against the model, over random bits (fixed seed), a first-order sine, all ones, all zeros, alternating bits and steps between them placed off the frame edges | model_mismatches, missing_words, extra_words |
| `sinc2_reset` | outputs at power-up with BIT undriven, after a mid-frame reset with BIT unknown, after a reset pulse shorter than a period, and after a reset on the VALID strobe; the first flagged word of a constant input must equal the settled word | unknown_outputs, reset_word_errors |

`failures` is the sum of the word errors of both modules. A missing tool,
a build error or a test that stops early makes the bench exit non-zero
without figures. Run it on its own with

    python3 benches/decimator.py

or through `signoff sim signoff/stico.toml decimator --corner tt`.

`make decimator-netlist` synthesises the RTL with Yosys onto the kit's
typical sg13g2_stdcell Liberty and writes `build/decimator/stico_sinc2.spice`,
a subcircuit of the kit's transistor-level cells with estimated wire loads
(`benches/decimator_netlist.py`). The `power` bench runs `benches/decimator_power.sp` on it beside 32
cycles of the channel.
The synthesised decimator holds 475 kit cells (89 flip-flops, about 5,500
transistors). The power deck clocks it at 10 MHz through a kit buffer on
its own supply, on the pattern 1101010 (+1/7 of full scale), and measures
the supply charge over 7 cycles, exactly one period of the pattern. It
prints the energy per cycle and `decimator_uw`, the dynamic energy scaled
to 384 kHz plus the leakage measured in reset before the clock starts.
The scaling assumes that the energy per cycle does not depend on the clock
rate, which holds while every edge settles within the period.

| figure (tt, transistor-level kit cells, estimated wire loads) | value |
|---|---|
| energy per cycle, dynamic | 5.38 pJ |
| leakage | 98 nW |
| decimator_uw, scaled to 384 kHz | 2.17 uW |
| ngspice run, one thread | 5 min 46 s for 7 cycles |

Each ngspice timepoint costs about 0.2 s on this netlist, so one frame of
128 cycles (the plan) would take well over an hour. The deck keeps its own
solver setting (KLU at reltol=1e-3), which its comment explains, because
the channel's setting stopped within 400 ns on this netlist.

## Set-up and use

The required tools are ngspice, xschem, KLayout with its Python module,
Magic and Netgen, Yosys with its built-in `read_slang`, Icarus Verilog,
OpenROAD with the OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2
kit under `PDK_ROOT`, GNU make, Python 3 with the pinned packages in
`requirements.txt` (cocotb among them), and `signoff`, the project's
sign-off command. The last line of `signoff` is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list in `signoff/pending`.

On a fresh machine, two commands do all the set-up. The first runs the
main job: it installs what is missing, builds the netlists, the four drawn
leaves and the decimator netlist, runs the tests, prints `signoff/pending`,
runs `signoff run` on the four leaf configurations side by side, and then
on `signoff/stico.toml`, on every bench and corner:

    bash .ci/run

The second installs the Python packages, builds the netlists and runs the
tests:

    make test

While you design, `signoff sim signoff/stico.toml BENCH --corner tt` runs
one bench, and `make channel-long` runs the whole channel over 256 cycles
a step at the typical corner (`CORNER=slow` or `fast` for the others).
`make overload CORNER=slow` runs the overload bench at a corner that CI
leaves out.
`make flow` places and routes the decimator. `make crossings` runs the
block benches at the crossings of process, supply, temperature and
passives that the CI corners do not cover, and writes its runs to
`build/crossings/`. `make crossings-channel` adds the channel steps at the
cold crossing.

The benches are in `benches/`. `channel.py` runs the channel steps as
parallel ngspice processes, one thread each, beside the block decks that
give the model its parameters (`blocks.py`), and `model/meas.py` holds its
measurement, which `tests/test_meas.py` checks on ideal bitstreams and on
bad input. `overload.py` drives the channel past full scale and back, and
`power.py` and `sndr.py` run the power and SNDR benches. Every command bench
runs its decks through `runner.py`, which holds one of the machine's eight
ngspice slots for each run and hands the slots out in the order they were
asked for, so a bench that starts late waits behind the earlier ones but
is never passed over. Each command bench prints the CPU time of its
ngspice runs.
After each `noise` run, `noise_rank.py` prints the largest device
contributions and each block's share, input-referred, to the run's
`post.log`.

The plots in `doc/` come from committed generators:
`doc/plot_sndr.py` (SNDR curve and spectrum, from an `sndr` run),
`doc/plot_blocks.py` (conveyor phase margin against input current, and
input noise density), `doc/plot_channel.py` (channel waveform) and
`layout/plot_layout.py` (the four leaves and the routed decimator).
`tests/cases/channel_tt_steps.json` is the `steps.json` that
`benches/channel.py` wrote in a channel run at tt, and
`tests/test_model_rows.py` checks on it that a doubled C_INT, a zero tau_D
or a 20 dB integrator in the model's parameters fails one of the model's
rows.

## Documents

- `doc/design_review.rst`: faults found in the plan, and the run that covers each
- `doc/failures.rst`: design failures met, with cause and fix
- `doc/crossings.rst`: the block benches at the crossings
- `doc/datasheet.md`: the datasheet, with every row's figure, source and run
