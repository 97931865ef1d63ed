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
