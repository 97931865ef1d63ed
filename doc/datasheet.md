# Stico datasheet

Stico is a current-input front end for electrochemical sensors on IHP
SG13G2 sg13_lv devices. It holds the working electrode (WE) at the potential
on VSET and converts the cell current, up to +-250 nA, into a 16-bit code at
3 kHz in one range. A second-generation current conveyor passes the cell
current into the summing node of a 4 pF integrator, a 320 nA current DAC
returns one packet of charge at every cycle of the 384 kHz clock, and a
sinc2 decimator by 128 turns the bitstream into the code.

![Core layout](stico_core_layout.png)

The bias, conveyor and comparator layouts are in `stico_bias_layout.png`,
`stico_conveyor_layout.png` and `stico_comparator_layout.png`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| WE | analog in | working electrode; cell current positive into the pin |
| VSET | analog in | WE potential, 0.75 to 0.85 V; drives gates, and charges the cell through the precharge switch in reset |
| CLK | in | 384 kHz |
| RST_N | in | asserted low: integrator reset, DAC to VDUMP, decimator cleared, WE precharged from VSET |
| BIT | out | modulator bit, 1 when the DAC sinks; changes tau_D after the CLK rising edge |
| CODE[15:0] | out | two's complement, +-16384 at +-Iref |
| VALID | out | one-cycle strobe at 3 kHz, low after reset until the first full sinc2 word, two frames later |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| VSET | 0.75 to 0.85 V |
| input current | -250 to +250 nA |
| cell | 10 kOhm in series with 100 pF, with up to 2 pF on the WE pad |
| clock | 384 kHz, 5 ns edges |

Full scale is +-Iref, the DAC current, which is 270 to 400 nA over process,
supply and temperature. The code reads the input against the chip's own
Iref and has no trim, so you calibrate its gain and offset at the system
level.

## Using the channel

Hold RST_N low for at least 100 us after VDD reaches 1.08 V, with VSET
valid by then. The bias starts within about 35 us of the supply ramp.
While RST_N is low the integrator capacitor is shorted, both DAC halves
flow into VDUMP, the decimator is cleared, and a switch in the conveyor
charges the cell from VSET until the conveyor's amplifier leaves its rail,
which sets its READY latch. The loop leaves reset only when RST_N is high
and READY is set. READY can come up set with the supply, and it guards the
release only after the first precharge has cleared it, so an early release
can start the loop with WE away from VSET. From a discharged pad WE was
ready 20.6 to 38.5 us after VDD reached 1.08 V in the `powerup` bench
(every leaf extracted, run O), so 100 us leaves a margin of more than two.
VSET supplies the cell's charge in reset, up to about 85 pC with peaks of
about 35 uA, so it sags by more than 0.1 V through a 10 kOhm source at
those peaks, and recovers before the release.

After RST_N rises, the first VALID strobe comes two frames (256 cycles)
later, and every word after it is a full sinc2 word. The mean input over a
frame is CODE / 16384 times Iref.

Keep test tones below 600 Hz, because sinc2 droops by 7.8 dB at 1.5 kHz.

An input beyond full scale saturates the bitstream, the integrator runs
to its rail, and SUM rises toward WE. After 24 cycles at 1.3 times full
scale the channel needed 9 cycles to come back within 0.1% FS at tt
(`overload`, extracted, run O), so the code of the frame that holds the
overload and of the next one are disturbed. Past about +0.38 V on SUM the
cell keeps the charge that the channel cannot take and returns it after
the overload, so the code counts it late rather than losing it.

## Results

The table gives each row of the specification and the main rows of the
project's own with their limits and their figures at the three corners,
each named by its source: *extracted* for the channel with every analog
leaf (bias, conveyor, core, comparator) extracted from its layout,
capacitance only; *model* for the loop model with its parameters from
block simulations at that corner; *logic* for the decimator in Icarus;
*flow* for the OpenROAD flow. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case
passives). The runs are those of the README's results: O is the clean-clone
CI run of revision e764484, Q that of revision abfeab2, and L the channel with the model on inputs 0,
+113 and -187 nA that the benches do not use. T is `conveyor_stb` and V
the fast corner's `noise` on the present conveyor, whose OTA folding
current was doubled after runs O and Q (about 0.35 uW more at tt, not yet
in the power row); the curves below are from
run A, the clean-clone CI run of revision 0b7a0ad, when only the core was
drawn. Typical is tt; minimum and
maximum are taken over tt, slow and fast.

| parameter | limit | min | typ | max | source, run |
|---|---|---|---|---|---|
| DC gain and linearity error, offset removed | <= 1.5% FS | 0.127% | 0.150% | 0.182% | extracted; O |
| working-electrode shift, 0 to +-250 nA | <= 1 mV | 0.018 mV | 0.018 mV | 0.025 mV | extracted; O |
| model against transistors, mean current | <= 0.5% FS | 0.176% | 0.176% | 0.270% | model and extracted; O; 0.176% and 0.233% on L's inputs at tt and slow |
| full scale (Iref) | 270 to 400 nA | 278.3 nA | 323.3 nA | 384.6 nA | extracted; O |
| zero-input offset | | 0.18 nA | 0.27 nA | 0.36 nA | extracted; O |
| range margin (Iref less 250 nA and offset) | >= 0 | 27.7 nA | 72.9 nA | 134.2 nA | extracted; O |
| input-referred noise, 1 Hz to 1.5 kHz | <= 50 pA rms | 34.6 pA | 40.2 pA | 48.8 pA | .noise estimate, extracted; O (min, typ), V (max) |
| conveyor phase margin, 0 and +-250 nA, VSET 0.75 to 0.85 V | >= 55 deg | 67.8 deg | 70.9 deg | 70.9 deg | extracted; T |
| the same at -20 and 85 C with 1.08 and 1.32 V, each process | >= 55 deg | 59.4 deg | 67.5 deg | 70.4 deg | extracted; T (min: ss, 85 C, 1.08 V) |
| conveyor OTA pole over loop crossover, 0 and +-250 nA | >= 8 | 10.9 | 11.9 | 11.9 | extracted; T |
| integrator phase margin | >= 55 deg | 80.5 deg | 80.8 deg | 81.0 deg | extracted; O |
| bias start-up, 10 us supply ramp | <= 100 us | 17.7 us | 21.7 us | 29.9 us | extracted; O |
| tau_D | 20 to 130 ns | 32.2 ns | 55.5 ns | 89.2 ns | extracted; O |
| power, analog + decimator | <= 35 uW | | 13.38 uW | | extracted and kit cells; O (decimator 2.17 uW, scaled from 10 MHz) |
| overload recovery after 1.3 FS, to 0.1% FS | <= 16 cycles | | 9 cycles | | extracted; O (the model 8 cycles) |
| range margin over 6 mismatch samples at slow | >= 0 | 16.4 nA | | | extracted; O (2.86 times the offset sigma of 5.75 nA at slow) |
| mismatch at tt, 6 samples: gain error, offset sigma | <= 1.5% FS | 0.072% | | 0.246% | extracted; O (offset sigma 6.09 nA) |
| peak SNDR in 1.5 kHz | >= 62 dB at slow | | 63.0 dB | | model; Q (slow), with the 3-sigma comparator offset |
| dynamic range (stretch 66 dB) | | | 61.8 dB | | model; Q (slow) |
| WE ready after VDD reaches 1.08 V, from a discharged pad | | 20.6 us | 29.4 us | 38.5 us | powerup; extracted; O |

The worst range margin at slow is 2.86 times the offset sigma there, short
of the 3 that the design aims at, and is listed in `signoff/pending`.

The conveyor's phase margin and pole ratio rows list the worst of its three
currents, and the integrator's phase margin the worst of its four cases.
The noise figure is an estimate from `.noise`, because devices are silent
in a transient run.

## Curves

SNDR against amplitude and the spectrum at the peak, from the model at the
slow corner (run A's parameters, `doc/plot_sndr.py`):

![SNDR against amplitude](sndr_curve.png)

![Output spectrum](sndr_spectrum.png)

Input-referred noise density from `.noise`, and the conveyor's phase
margin against input current, at the three corners (`doc/plot_blocks.py`):

![Input noise density](input_noise.png)

![Conveyor phase margin](conveyor_pm.png)

A channel waveform at +200 nA, tt (`doc/plot_channel.py`):

![Channel at +200 nA](channel_200na.png)

The routed decimator, 200 x 200 um, 804 cells (`layout/plot_layout.py`):

![Decimator layout](stico_sinc2_layout.png)
