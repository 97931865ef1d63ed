# Stico datasheet

Stico is a current-input front end for electrochemical sensors on IHP
SG13G2 sg13_lv devices. It holds the working electrode (WE) at the potential
on VSET and converts the cell current, up to +-250 nA, into a 16-bit code at
3 kHz in one range. A second-generation current conveyor passes the cell
current into the summing node of a 4 pF integrator, a 320 nA current DAC
returns one packet of charge at every cycle of the 384 kHz clock, and a
sinc2 decimator by 128 turns the bitstream into the code.

![Core layout](stico_core_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| WE | analog in | working electrode; cell current positive into the pin |
| VSET | analog in | WE potential, 0.75 to 0.85 V; drives gates only |
| CLK | in | 384 kHz |
| RST_N | in | asserted low: integrator reset, DAC to VDUMP, decimator cleared |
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

Hold RST_N low for at least four clock cycles after power-up. The bias
starts within about 30 us of the supply ramp. While RST_N is low the
integrator capacitor is shorted, both DAC halves flow into VDUMP, and the
decimator is cleared, so WE settles at VSET. After RST_N rises, the first
VALID strobe comes two frames (256 cycles) later, and every word after it
is a full sinc2 word. The mean input over a frame is CODE / 16384 times
Iref.

Keep test tones below 600 Hz, because sinc2 droops by 7.8 dB at 1.5 kHz.

## Results

The table gives each row of the specification with its limit and its
figures at the three corners of the CI run, each named by its source:
*extracted* for the channel with the drawn core (integrator, C_INT and DAC)
extracted from its layout, capacitance only, and the bias, conveyor and
comparator from their schematics; *model* for the loop model with its
parameters from block simulations at that corner; *logic* for the
decimator in Icarus; *flow* for the OpenROAD flow. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast
(ff, 1.32 V, 85 C, best-case passives).

The runs are those of the README's results: A is the CI run of revision
0b7a0ad, B the CI run of revision 861ab7d, C a channel run on inputs and
step counts that the CI bench does not use, G the `sndr` bench at tt and
fast, H the channel with the model at tt on inputs that the bench does not
use, I the fast channel of the CI run of revision 616801e over 256 cycles
a step, and J the CI run of revision 3419df7, whose channel steps are 48
cycles. Typical is tt;
minimum and maximum are taken over tt, slow and fast.

| parameter | limit | min | typ | max | source, run |
|---|---|---|---|---|---|
| DC gain and linearity error, offset removed | <= 1.5% FS | 0.105% | 0.191% | 0.211% | extracted; J |
| working-electrode shift, 0 to +-250 nA | <= 1 mV | 0.016 mV | 0.017 mV | 0.029 mV | extracted; J, with VSET 0.75 and 0.85 V at slow |
| model against transistors, mean current | <= 0.5% FS | | 0.097% | 0.156% | model and extracted; J; 0.093% on inputs 0, +137 and -61 nA (H) |
| full scale (Iref) | 270 to 400 nA | 278.3 nA | 323.3 nA | 384.6 nA | extracted; J |
| zero-input offset | | 0.24 nA | 0.35 nA | 0.40 nA | extracted; J |
| offset, mismatch sigma (6 samples) | | | 6.97 nA | | extracted; J |
| range margin (Iref less 250 nA and offset) | >= 0 | 27.6 nA | 72.8 nA | 134.3 nA | extracted; J; 62.5 nA worst of 6 mismatch samples at tt |
| input-referred noise, 1 Hz to 1.5 kHz | <= 50 pA rms | 29.7 pA | 36.3 pA | 45.6 pA | .noise estimate, extracted; A |
| peak SNDR, 99.6 Hz tone | >= 62 dB at slow | 64.9 dB | 65.5 dB | 65.5 dB | model; A (slow), G |
| dynamic range (stretch 66 dB) | | 57.0 dB | 59.2 dB | 59.2 dB | model; A (slow 57.4 dB), G |
| conveyor phase margin, 0 and +-250 nA | >= 55 deg | 68.4 deg | 70.4 deg | 69.7 deg | extracted; A |
| integrator phase margin | >= 55 deg | 72.2 deg | 73.2 deg | 74.2 deg | extracted; A |
| bias start-up, 10 us supply ramp | <= 100 us | 21.0 us | 22.6 us | 27.3 us | extracted; A |
| tau_D | 20 to 130 ns | 31.2 ns | 53.9 ns | 86.6 ns | extracted; J |
| power, analog + decimator | <= 35 uW | | 13.35 uW | | extracted and kit cells; A (decimator 2.17 uW, scaled from 10 MHz) |
| decimator words against the model | 0 errors | | 0 | | logic; A |
| unknown outputs after reset | 0 | | 0 | | logic; A |
| decimator setup slack (slow), hold slack (fast) | >= 0 | | 98.7 ns, 0.092 ns | | flow; A |
| decimator routing violations | 0 | | 0 | | flow; A |
| core area | | | 54 870 um2 | | layout; A |

The conveyor's phase margin row lists the worst of its three currents, so
its minimum (slow) and maximum columns are the worst at each corner. The
noise figure is an estimate from `.noise`, because devices are silent in
a transient run.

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
