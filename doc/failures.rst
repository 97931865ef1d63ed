Design failures
===============

Each note says what was seen, why, and what changed. Figures are from
schematic simulations of the block benches named.

Conveyor
--------

No point to break the loop
   The OTA output and the pass gate were one net, so ``conveyor_stb`` could
   not insert the Tian probe. A 25 ohm rsil link joined them at first,
   which the bench opened by its multiplier, but a flat extracted netlist
   has no device to open. OTA_OUT and GATE are now separate pins of the
   leaf, joined in the channel netlist, and the probe sits between them.

OTA gain of 56 dB
   The lv NMOS has a gm/gds of only 20 to 60. Long NMOS cascodes raised the
   gain but put a pole near 16 MHz, and the phase margin fell to 53 deg at
   +250 nA. The folding current is now about 100 nA against 270 nA per
   input device, with 0.5u/1u cascodes and a 0.5u/2u mirror, which gives
   65 to 67 dB with the next poles above 20 MHz.

GBW of 30 MHz against second poles near 10 MHz
   The OTA output had only its own parasitics. A 6.6 um square cap_cmim on
   it sets 16 to 17.5 MHz at every corner.

Conveyor noise of 72 pA
   1/f noise of small reference devices was multiplied by the 5x mirrors,
   and a reference cascode sat in triode. The references are now 10u/20u
   (PMOS) and 2u/64u (NMOS), each output is five fingers of its reference,
   and the top sources run in strong inversion, giving 31 pA at tt on the
   conveyor alone.

I_B' 1% high at the fast corner
   A long weak-inversion NMOS has a Vgs of only 0.15 V at ff and 85 C, too
   little for its self-biased cascode. The sink now runs in strong
   inversion (Vgs 0.30 V) under a wide diode-connected cascode, and the
   zero-input offset is at most 1.1 nA at every corner.

Top headroom at ff, 85 C, 1.08 V
   MC2 entered triode at -250 nA and the WE shift reached 0.48 mV. Shorter
   top sources (0.5u/5u) and a 0.3u/10u vcp diode brought it to 0.038 mV.

Input noise through separate I_B and I_B' chains
   I_B and I_B' came from separate PMOS and NMOS bias units, so the noise
   and mismatch of both chains reached SUM. The NMOS reference of I_B' is
   now fed by a 1:1 PMOS replica of I_B (MPX) off the same gate, so the
   bias unit and MPR are common to both and cancel at SUM. The ``noise``
   bench fell from 633 to 332 pA at tt with the old bias, and the conveyor
   alone now gives 21 pA.

NMOS bias mirrors 60% high
   With L = 2u the bias mirrors gave about 60% more current than their
   diode. They are now L = 8u, still about 20% high, and the sizes are set
   to the currents that flow.

Phase margin of 53.8 deg with slow transistors at 85 C
   With wcs passives I_B is about 350 nA, so at -250 nA the pass device
   carried about 100 nA. At 85 C its weak-inversion gm and the OTA's fell
   with kT/q, and the loop crossed over at 219 kHz, close to the cell's
   zero at 159 kHz: 53.8 deg at VSET 0.85 V (``conveyor_stb`` on the
   extracted leaves, slow corner moved to 85 C). The CI corners never put
   slow transistors at 85 C. A smaller CC alone would have raised the
   crossover but also cut the pole ratio at slow (9.6) toward 8, because
   the second poles sit at f2 and b2 on a folding current of only 100 nA.
   On copies of the extracted netlist with devices added or changed, halving
   the length of MN1 and MN2 gave no higher pole and 6 dB less gain, and
   more folding current alone took MN3 and MN4 into triode (b2 at 51 mV,
   43 dB of gain). Each fold source now has five units of MB3 instead of
   four, so the folding current is about 200 nA, MB6 has two units, so vcn
   rises with it (b2 at 0.12 V at slow, 0.08 V before), and CC is 5.6 um
   square instead of 6.6 um. The second pole moved from 15 to 23 MHz at
   slow, and the worst margin over every corner, crossing of supply and
   temperature, VSET and current is 59.4 deg, at the same crossing.
   With the smaller CC the planted fault ``conveyor_comp_cap`` (CC at
   1.9 um) no longer takes the phase margin under 55 deg at any CI corner
   (57.3 deg at slow), although it still takes the pole ratio under 8
   (5.43 at slow). It stays listed against ``conveyor_pm``, and a second
   entry holds the same patch to ``ota_pole_ratio``.

Bias and DAC
------------

Start-up leaking into the reference
   The first pull-up was a 0.15u/10u PMOS with its gate at VSS, fighting a
   2u/2u NMOS, so the kick node sat at 0.29 V and raised Iref by about
   40%. The pull-up is now gated from VTH and the sensing NMOS is 4u/1u,
   which leaves the kick node at a few millivolts.

NMOS self-cascode master at ff, 85 C
   With Vth near zero the top device of the diode had 40 mV of Vds, and the
   outputs ran 6% high. A stacked-diode master with a separate cascode gate
   (vcn) replaced it.

VDUMP slewing to 1.04 V at each D toggle
   The follower's gate node moved at 80 nA into 1 pF. A 0.3 pF Miller
   capacitor across the shunt device holds the excursion to +-60 mV.

Transition charge of 2 fC at the fast corner
   A 9 mV offset between VDUMP and VSUM stepped the sink cascode node at
   each switch, and the step kicked IDACN through the cascodes' Cgs. VSUM
   is now taken from a follower matched to the VDUMP follower, which
   leaves less than 0.8 mV between them and 0.95 fC per transition.

Vgs/R reference out of the Iref window at the crossings
   A reference of Vgs across rhigh held 295 to 367 nA at the three corners,
   but its threshold and sheet spreads add at the crossings of process
   against passives (176 nA at ff, 85 C with wcs passives, 532 nA at ss,
   -20 C with bcs passives). It was replaced by a weak-inversion beta
   multiplier on rsil, whose PTAT slope the rsil temperature coefficient
   cancels.

Beta multiplier moving 9% with process
   The core pair sat at very different drain voltages, and these devices
   shift their threshold with Vds. Matched cascodes on both pair devices
   (MN1C, MN2C) fixed it. MN1 then entered triode at ff and 85 C, so it has
   a moderate W/L and a follower (MF) holding its drain.

Bias noise of 600 pA
   The 1u/4u master and undegenerated 1u/4u output units made almost all
   of the input noise (``noise`` at tt: 374 pA from the PMOS master alone).
   Every master and output unit now sits on rhigh degeneration under a
   self-cascode, the master resistors are 1.5 um wide for matching, and
   the bias share of the input noise is 19 pA at tt.

Start-up tail against the DAC bench
   The large gate area on the new bias lines settles with a time constant
   of about 6 us, so Iref reaches 0.1% only after 46 us. ``dac_step``
   switched from 41 us and read 2.43 fC per transition at slow. Its pattern
   now starts at 141 us, which gives 1.15 fC.

DAC noise of 54 pA from its references
   The 1u/4u DAC reference devices and their 4x mirrors carried 54 and
   37 pA. Each half is now five identical self-cascoded units over their
   own rhigh, one of them the reference, with the largest drop the SUM
   window allows (0.18 V PMOS, 0.13 V NMOS). The DAC gives 21.9 pA at tt,
   17.7 pA of it rhigh thermal noise, which that drop bounds.

DAC copies 4% high at the fast corner
   With 10u/10u bottom devices the NMOS reference diode sat at Vgs near
   0.10 V, its self-cascode was in triode, and the outputs copied 4% high.
   A W/L of 1/8 (4u/32u) fixed it. Plain-diode references copied about 30%
   low on the PMOS side, so the references are units identical to the
   outputs.

Integrator and comparator
-------------------------

Integrator short of current at the fast corner
   SUM stepped +65 mV while 529 nA flowed at tt and dipped 114 mV below
   VSUM at -250 nA at fast, and ``integrator_stb`` stopped at fast. The
   tail is now 16 units (1.28 uA) and the fold sinks 20 units, with a
   0.5 pF cap_cmim on the OTA output setting the crossover near 3 MHz.
   Widening the devices along with the current had dropped the phase
   margin to 50 deg, so only the current was scaled.

Integrator gain of 43 dB
   The vcn diode (0.4u/5u) left the folding sinks at 22 to 78 mV, in
   triode, and the 0.5 um NMOS cascodes had a gm/gds of only 29. A weaker
   diode (0.25u/10u) holds the sinks at 0.13 V, and 2 um cascodes give 50
   to 56 dB.

Comparator hysteresis
   The StrongARM outputs drove a NAND SR latch directly, whose input
   capacitance depended on the state it held. Four of eleven +-1 mV
   decisions repeated the previous one. An inverter on each StrongARM
   output now feeds a NOR SR latch.

tau_D from kit delay cells
   sg13g2_dlygate4sd3_1 gives only 0.34 ns at tt, so 40 to 80 ns would need
   about 150 cells. An rhigh resistor (130u/0.5u) into a 170 fF cap_cmim
   sets the delay, and one delay cell squares the slow edge. tau_D is then
   31 to 86 ns over the corners.

Noise operating point with INT_OUT and VINT joined
   Once the rsil link between the integrator's output and VINT was gone,
   the noise bench's second operating point (100 MOhm across C_INT) ran
   to NaN through gmin and source stepping. A 1 TOhm shunt on every node
   (``rshunt``), now part of the one solver setting in
   ``signoff/stico.toml``, gives the same 36.3 pA at tt as before.

Channel simulation
------------------

'Timestep too small' in the 256-cycle runs
   With reltol=1e-4 about half of the channel runs stopped with 'timestep
   too small' at a CLK or delayed-CLK edge, each time blaming one of the
   first nodes of the deck (vset, we, rst_n), which points to a Newton
   failure of the whole matrix rather than one node. A 1 TOhm shunt,
   tighter trtol, trap integration and other gmin or tolerance settings
   each moved the failure without removing it. reltol=1e-5 ran all 14
   typical and fast steps and all 18 mismatch steps of the first full CI
   run, but 5 of 7 slow-corner steps and one step of each VSET bench still
   stopped. Reruns at first-order gear completed the two VSET steps but
   had not finished the slow-corner steps after 55 min each, which does not
   fit CI's time. The bench therefore fails a stopped run, and the
   slow-corner rows are listed in ``signoff/pending``. With the
   kit models' voltage-limit warnings on (``SWSOA=1``) and ngspice's debug
   output, every stop shows Newton iterates in a chain of gates or a latch
   that switches inside one long step running to 1e3 to 1e12 V and then to
   NaN. The PSP models have no voltage limiting, and a retried step starts
   from the last, already NaN, iterate, so every smaller step fails too.
   Replayed alone on recorded inputs, the kit delay cell and the kit
   flip-flop of the comparator each blew up, and then the StrongARM's
   inner nodes at the CLK rising edge. A comparator with its own
   flip-flop and edge squaring from sg13_lv devices and 60 fF on the
   StrongARM outputs made the stop rarer but did not remove it (a slow
   256-cycle step still stopped at cycle 110), and one typical 256-cycle
   step took 899 s at reltol=1e-4 with KLU, close to the old figure. That
   comparator is not taken into the channel.

Channel stops at tt after the block changes
   With the new bias, DAC, conveyor and integrator, two of the seven
   typical steps stopped at reltol=1e-5 (0 nA at 199 us, +200 nA at
   316 us). Six unloaded pulse sources in each step deck now put timestep
   breakpoints through the delayed-clock window, 20 to 140 ns after every
   CLK rise, so no kit cell switches inside one long step. Both steps then
   ran to the end in 1016 and 1142 s, and every typical and fast step of
   the CI run completed. At the slow corner 4 of 7 steps still stop, so
   its rows stay listed.

Slow-corner stops at the CLK rise, the delayed-clock fall and reset
   With the delayed-clock rise covered, the slow corner still stopped in
   4 of its 7 steps, at events that the breakpoint sources left open. At
   the CLK rise the StrongARM regenerated inside one 1 to 2 ns step, and
   70 to 90 ns after the CLK fall the slow RC edge crossed the delay
   cell's threshold inside one 20 ns step, so the delay cell and the
   flip-flop's clock inverters switched within it. The kit model warnings
   (``SWSOA=1``) show iterates of hundreds of volts on the StrongARM
   nodes, then of 3 kV in the conveyor's input stage, before the matrix
   went to NaN. The OSDI models read their voltages from the last Newton
   iterate, and ngspice keeps that iterate when it cuts a failed step, so
   a NaN is never recovered. The bench now also puts ten 1 ns pulses
   through the first 10 ns after each CLK rise, six 20 ns pulses 20 to
   140 ns after each CLK fall, and a 0.5 ns staircase through the first
   20 ns of the reset release, where the +200 and +250 nA steps stopped
   once the clock events were covered. At reltol=1e-4, where the old
   decks stopped within 13 to 68 us, 60-cycle slow steps at -250, -20
   and +250 nA ran to the end. All seven slow 256-cycle steps then ran to
   the end in 1132 to 1366 s each (0, +-20, -200 and -250 nA
   before the reset staircase was added), with a gain error of 0.18% FS.
   A 1 fF ``cshunt`` on every node did not help, because a comparator
   replay still stopped at a CLK rise.

Channel steps too slow for CI
   The CI run of the drawn core stopped on signoff's 100-minute limit for
   the slow channel bench, with one of its seven steps done. An ngspice
   profile of a 28-cycle tt step (``rusage``) put 88% of the time in
   device evaluation, at about 1.4 ms per Newton iteration, and about 1150
   timepoints a cycle, half of them forced by the 1 ns breakpoint pulses,
   whose corners came every 0.2 to 0.3 ns. Without any breakpoints the
   same step needed about 590 timepoints a cycle, most of them at the
   clocked events themselves. reltol=1e-4 gave the same mean current as
   1e-5 to 0.001 nA with a quarter fewer iterations, and a larger maximum
   step saved little. Leaner breakpoints (one staircase per clock edge,
   a corner every 2 ns for 10 ns and every 4 ns from 20 to 140 ns) at
   reltol=1e-4 and a 50 ns maximum step ran three slow 92-cycle steps and
   cut a step to about 1100 s with eight runs on eight cores. In the next
   CI run, though, the slow -200 nA step stopped 3 ns after a CLK fall in
   cycle 228, and the fast +250 nA step 33 ns after a CLK rise in cycle
   287, where the fast corner's delayed clock switches between two
   corners 4 ns apart. Corners every 0.5 ns after each edge ran the slow
   step to the end, but no setting of that kind had run every corner, so
   the channel went back to the pulses and reltol=1e-5 with which every
   step of the earlier runs had ended. The benches that do not compare
   with the model (mismatch and the VSET runs) now run only the DAC deck
   beside their steps, and the channel benches get 200 minutes, because
   their steps wait for a free ngspice slot.

256-cycle steps at every corner past CI's two hours
   On the pulses and reltol=1e-5, a 256-cycle step took 2470 to 2700 s
   with eight runs on eight cores, about 9 CPU-seconds a cycle. With 21
   channel steps, 18 mismatch steps and 6 VSET steps, CI on that code
   (revision 9fea4dc) had not finished after 120 minutes. A run of the
   same code read after 76 minutes still had the tt and slow channels
   and five mismatch samples running. The estimate
   counts the integrator's start-to-end charge, so the window length sets
   no resolution. At tt a 64-cycle run on other inputs gave a model
   difference of 0.093% FS, against 0.087% FS over 256 cycles. CI's channel
   steps are now 48 cycles after 16 of settling and the mismatch and VSET
   steps 32 after 8, about a third of the cycles. The next CI run, of
   revision 3419df7, ended every step and took 2797 s in all. The 256-cycle
   steps stay a make target (``make channel-long``).

Channel steps twice as slow with every leaf extracted
   Magic's extraction splits every multi-finger device into its fingers,
   so the extracted bias holds 235 transistors where its schematic has 60
   instances, the conveyor 110 where it has 36, and the channel about 600
   in all. A 68-cycle tt step that took 510 to 524 s with only the core
   extracted took 1250 to 1460 s with every leaf extracted, with about ten
   runs sharing eight cores, and the channel bench at tt spent 7,338
   CPU-seconds. ``integrator_op``, which the model's block decks run at
   every corner, took 649 s. To keep CI inside its two hours, CI's channel
   steps are now 32 cycles after 8 of settling and the mismatch and VSET
   steps 24 after 8, and the overload rows run at tt only.

CI past its two hours after the conveyor's crossing rows
   A CI run of revision eed87b2 stopped at its 7,200 s limit inside
   ``signoff/stico.toml``. The conveyor's phase-margin rows had added 16
   ``conveyor_stb`` runs of nine cases each, and the machine ran the same
   decks at about half the speed of runs O to Q (``power`` took 1,688
   CPU-seconds against 920 in run Q, on the same circuit). ngspice solves
   a new operating point for every AC run, and each solve took dynamic
   gmin stepping, so ``conveyor_stb`` spent most of its time on three
   operating points per case, and ``integrator_op`` on about 110 of them
   for a circuit of four integrator copies and a comparator. The decks now
   keep the operating point that each AC run finds (``keepopinfo``)
   instead of solving one before it: 18 solves instead of 27 per
   ``conveyor_stb`` run, 137 CPU-seconds instead of 200 at tt, with the
   same figures to the last printed digit at all 16 conditions. The
   integrator's transient copy and the comparator moved to a deck of their
   own, ``integrator_tran``, so each deck simulates only its own circuit:
   191 and 87 CPU-seconds at tt against about 1,190 for the single deck,
   with the same figures to the fifth digit at tt and slow. The step
   decks end three quarters of a period after the window's last clock
   edge instead of one and three quarters. CI's mismatch and VSET steps
   are now 8 cycles after 2 of settling, the fast, hot, low-supply steps
   12 after 2 and the ``channel`` steps 24 after 2. ``power`` averages 16
   cycles and ``powerup`` runs 20 after the release. On the 40-cycle
   steps that the stopped run recorded at tt, read again over 8 cycles
   after 2, a mismatch sample's gain error moved by up to 0.21% FS and its
   zero-input estimate by up to 0.34 nA. The ``channel`` window is bound
   by its model rows, which compare bit patterns and VINT swings over it.
   Over 12 cycles a one-cycle slip of the model's bit pattern is 0.083 of
   ones density, above the 0.0625 of ``model_ones``, and over 16 cycles
   after 2 the VINT swing of the -200 nA step at fast differed by
   61.5 mV, above 60 mV, because a short window holds only part of the
   loop's pattern; both were seen in channel runs and dropped. With 32
   cycles after 4, a local CI run was stopped after an hour, on course for
   about 7,000 s. The steps of that run at slow and fast and those of the
   stopped run of eed87b2 at tt,
   read again over 24 cycles after 2 with the block decks' parameters of
   this revision, gave model differences of 0.171%, 0.251% and 0.244% FS
   in mean current, 0, 0 and 0.042 in ones density, and 11.8, 17.6 and
   25.2 mV in VINT swing at tt, slow and fast, and gain errors of 0.175%
   and 0.110% FS at slow and fast. The fast, hot, low-supply steps of a
   run over 16 cycles, read again over 12 after 2, gave 0.152% FS of gain
   error and 0.169% FS of model difference. The leaf configurations now
   run beside ``signoff/stico.toml``.

Reset released on a clock edge
   The first channel decks released RST_N on a falling CLK edge, so two
   events shared one breakpoint. Reset now ends a quarter period later,
   while CLK is low.

Core layout
-----------

Off-grid vias on the inverter inputs
   The first DRC run of each subcell flagged M2.a, M2.c, V1.a, V2.a, V2.c
   and the off-grid rules. The via on the input pin of
   ``sg13g2_inv_1`` had been centred on the pin at x = 0.4675 um, off the
   5 nm grid. It now sits at 0.465 um.

Via1 array wider than its strap
   The via array on the DAC's right VDD strap had one via more than the
   Metal1 strap covered (V1.c1). The array is one via shorter.

TopMetal1 too close to the MIM units
   A 2 um TopMetal1 bar leaving through the 2.4 um gap between the C_INT
   units came within 0.2 um of their MIM corners (MIM.e asks 0.6 um), and
   a narrower bar would break the TopMetal1 width rule. One TopMetal1
   sheet now covers the four top plates, 0.7 um past the MIM edges, and
   SUM leaves from its edge.

Switch drivers far from the switches
   On the first extracted core the DAC's transition charge rose from
   0.66 fC (schematic) to 8.3 fC at the D rise and 4.1 fC at the D fall
   in ``dac_step``. The drivers sat at the far left, so each pair of
   complementary switch gate lines ran about 130 um side by side, with
   21 fF between them. The gates overshot to -0.35 V and 1.49 V, their
   edges stretched to about 100 ns, and cp dipped 67 mV. The drivers now
   sit in the row beside the switches, with a supply track between the
   lines of each pair and between to_sum_p and cp, so only D, D_B and
   RST_N make the long run. The transition charge is 1.01 fC at tt. A
   shield beside cn was tried and raised it to 1.3 fC, because it loads
   that node.

NMOS units of the DAC too far from a substrate tie
   Each NMOS unit of the DAC is a 4 um wide channel 33 um tall between the
   ring's lower and upper sides, so the middle 7 um of the five units and
   the right dummy lay 23.5 um from the nearest substrate tie, over the
   20 um of the kit's latch-up rule LU.b. The kit's DRC deck passed it,
   as its LU.b flags only an N+ shape that no tie reaches anywhere.
   A 1 um substrate tie strip now runs up from the ring's lower side beside
   each unit, which brings every part of them within 9.5 um of a tie.

Power-up
--------

Precharge held until the release moved WE by 2.5 mV
   The first precharge switch stayed closed until RST_N rose. At the fast
   corner it then carried the OTA's offset current (about 210 nA) between
   VSET and WE, and handed that current to the loop at the release, which
   moved WE by 2.5 mV. The switch now opens as soon as READY is set, that
   is once the OTA output leaves its rail.

Precharge driven from READY alone never ended
   With the switch driven only from READY, a positive OTA offset larger
   than I_B times the switch's on-resistance (about 1.5 mV) keeps the OTA
   output on its rail, so READY never rises and the channel never leaves
   reset. The WE offset sigma is 2.42 mV, so that would be common. The
   switch is driven from RST_N OR READY, so the release ends the precharge
   in any case. A run at tt with 3 mV forced at the OTA input released the
   internal reset 291 ns after RST_N, and WE settled 2.85 mV above VSET
   within the ranges.

Overload clip figure refused for its size
   In the CI run of revision e764484 the overload bench printed
   ``model_clip_mv = 1.04``, met against its 60 mV limit, and signoff's
   figure check refused it as a value that seemed to lack its unit's
   prefix, which failed ``signoff/stico.toml``. The bench prints it in mV,
   so its configuration now lists it under ``as_printed``; the limit is
   unchanged. The next clean-clone run (revision 1aea1d3) met the row.

Stability tables showing the last case
   ``conveyor_stb`` printed its phase margin and pole ratio once for each
   of its three input currents, and ``integrator_stb`` its phase margin
   once for each of its four cases. signoff judges every value printed
   under a row's name, so each case was held to its limit, but its table
   of values (``values.csv``) kept the last: in the CI run of revision
   e764484 it gave the pole ratio as 36.1, 42.4 and 28.9 (at -250 nA),
   while the worst, at +250 nA, were 10.8, 9.6 and 11.0 at tt, slow and
   fast. Both decks now print each case as text and the worst as the
   figure (``signoff sim`` at tt: 67.98 deg and 10.83 for the conveyor,
   80.79 deg for the integrator).

Model off the transistors in overload
   The first ``overload`` run (CI run of revision e693e96, tt) came back
   within 0.1% FS in 9 cycles after 1.3 FS and in 5 after 1.1 FS, the
   model in 4 after both, and held VINT 107 to 109 mV closer to VTH than
   the transistors over the last cycles of the overload. The waveforms
   showed two causes. The integrator ran VINT to 8 mV above VSS, where
   the model clipped it at the 20 dB edge; and past about +0.38 V on SUM
   the pass device ran out of drain voltage, so the cell kept the charge
   that SUM could not take and gave it back after the overload: SUM stayed
   near +0.40 V for four cycles at 0 nA while the DAC drained it, where the
   model had dropped that charge. ``integrator_op`` now also drives SUM
   0.3 V either side of VSUM with VINT free, and the model clips VINT
   there (0.008 and 1.188 V at tt against the 20 dB edges at 0.116 and
   1.092 V); charge past the top of the SUM window is held and returned
   rather than lost, while past the bottom, where the NMOS sinks leave
   saturation, it is still lost. On the waveforms of the overload steps
   rerun at tt with the new step decks (``signoff sim``), and with the
   swing from a standalone run of the new ``integrator_op`` at tt (the
   bench's own run of it stopped on two vectors that the first version
   of the deck left undefined, since mended), the model came back in 4
   and 8 cycles against the transistors' 5 and 9, and VINT over the last
   four overload cycles differed by 1.0 and 0.7 mV.

Channel operating point unsolved at slow with the READY latch
   In the clean-clone CI run of revision e693e96 the slow channel's steps
   at 0 and +20 nA, and the slow VSET 0.75 V step at 0 nA, stopped before
   their first timepoint: gmin and source stepping failed, and the
   transient op reported a too-small timestep at VSET. The READY latch is
   bistable, and with the precharge switch between VSET and WE the search
   found no way into either state. The other steps, with larger inputs,
   solved. The step decks then started the search with READY low
   (``.nodeset``), as the latch is cleared in reset, and the three decks
   above solved, but the next clean-clone CI run (revision bd8d949) stopped
   the same way on the slow VSET 0.85 V step at -250 nA. Operating points
   of the step deck alone over 169 cases (three corners, VSET 0.75, 0.80
   and 0.85 V, inputs from -416 to +416 nA, the fast 1.08 V crossing and
   the twelve mismatch samples), with WE and VSET also given the VSET
   source's value as guesses, then failed in 15, all at slow or at
   -416 nA: gmin and source stepping ran the PSP devices, which have no
   voltage limiting, into NaN. A start as the chip starts (ngspice
   ``optran``: every node at 0 V, the supplies, VSET, the cell and its
   current ramped up over 10 us, then 100 us with RST_N low, the reset
   time of the datasheet) solved every slow and typical case tried with
   20 ns steps, but stopped on every fast one (85 C), which 10 ns steps
   solved. The step decks now keep the guesses and fall back to that
   ramp with 10 ns steps where Newton, gmin and source stepping fail
   (``optran 1 1 1 10n 110u 10u``); all 15 failing cases then solved, in
   125 to 177 s each. READY was set in 13 of them. In one slow mismatch
   sample at -250 nA WE sat 2.3 mV above VSET with READY low, which the
   OTA's offset explains, and at VSET 0.85 V and -416 nA, past full
   scale, READY stood at 0.23 V. At -187 nA, VSET 0.75 V and slow, 40 us
   of ramp had been too short (WE 1.4 mV off VSET, READY still low).
   Neither start is an initial condition at the answer. As the operating
   point is already the reset state, the decks now hold RST_N low for one
   clock cycle instead of four, which saves three cycles of each step's
   transient. With one reset cycle and every step started by the ramp
   (20 ns steps, before the fallback order was settled), the slow VSET
   0.85 V bench ran all three steps (``signoff sim`` of
   ``channel_vset_high`` at slow), with a WE shift of 0.022 mV.

Leaf layouts
------------

Extracted comparator deciding 0.7 to 1.2 mV off zero
   The first DRC- and LVS-clean comparator missed the 1 mV decisions of
   ``comparator_tran``. The extraction put unequal capacitance on the two
   StrongARM halves: tracks ran beside one half only, the cross wires passed
   different rings, and the clock track and supply straps lay on one side.
   VINT and VTH now run level over a VSS shield, the clock track and straps
   reach past both halves, the clock buffer moved out, and the cross wires
   run between two shields. The switching point is about -0.1 mV at tt and
   fast on the extracted leaf.

OTA pole ratio of 8.28 at slow on the extracted conveyor
   Wire capacitance on the folding nodes and the mirror node of the OTA
   lowered its first non-dominant pole (the schematic gives 9.8). WE and the
   cascode bias line were rerouted away from those nodes, which gives 8.91
   against the row's 8.

Layout fault build stopped by a second layout script
   A clean-clone CI run of 5d6fb22 failed one fault, ``conveyor_comp_cap``:
   its build, ``make netlists build/layout/stico_conveyor.gds`` in a copy
   of the project, ended with Error 1 while ``conveyor_input_pair`` built
   the same leaf beside it. The kit's PCell library writes each PCell
   module, preprocessed, to a fixed name in the temporary folder, loads it
   and deletes it, so two scripts loading the library at once delete each
   other's files. Six copies of ``layout/stico_conveyor.py`` started
   together reproduced it (one stopped on '/tmp/pnpMPA_code_pre.py' not
   found). ``layout/drawing.py`` now loads the library in a temporary
   folder of its own; eight copies started together all drew, and the four
   leaves compare equal shape for shape (KLayout's LayoutDiff) with those
   drawn before.

Model
-----

Model 0.504% FS off at ff, 85 C, 1.08 V
   The model clipped VINT at the integrator's 40 dB range and dropped
   charge once SUM passed a fixed -0.10 V, while the transistors kept their
   charge. The model now clips at the 20 dB edges from ``integrator_op``
   and takes the SUM window from ``sum_window``, which sweeps SUM with the
   conveyor and the DAC in place (-125 to at least +380 mV at tt, schematic
   bias and conveyor with the extracted core).

SUM excursion of the model 50 mV short
   On the first channel run with the new comparisons (tt, 48 cycles) SUM
   moved -54 to +52 mV on the transistors and about 1 mV in the model,
   which moved SUM only by VINT over the DC gain. While a current flows
   into SUM the integrator lags and lifts SUM and VINT together, by about
   91 kOhm times that current at tt. The model takes that resistance from
   the SUM excursions of ``integrator_op`` under its 320 nA steps, and its
   SUM ends now agree within 6.4 mV.

Integrator deck stopped with the bias measured on stico_bias
   With VSUM, VTH and the OTA's bias current set to what ``bias_op``
   measures at tt (0.40036 V, 0.6 V, 81.1 nA) instead of 0.4 V and 80 nA,
   the transient copy of ``integrator_op`` stopped at 21.83 us, a clock
   rise, with a too-small timestep at ``vsumb`` (a victim node). The same
   deck with its steps held to at most 10 ns, or 5 ns, ran to the end at tt
   and gave the same figures with either (49.4 dB at the edges, VINT from
   0.0083 to 1.1879 V). The deck now holds its steps to 10 ns, which costs
   it about 100 to 250 s more a run.

Comparator offset search stopped on mismatch samples
   The first ``comparator_offset`` ran each decision to 2.4 us with 20 ns
   steps. On tt mismatch sample 2 the kit's clock buffer stopped ngspice at
   the clock rise (node ``clk_mid``, too-small timestep); with 5 ns steps
   sample 6 stopped at the clock fall at 2.30 us, after D is read, and at
   fast sample 7 stopped at the rise (``xclkbuf2.net1``). Each run now ends
   at 2.27 us, before the fall, and a source with breakpoints every 0.5 ns
   from 2 ns before to 18 ns after the rise keeps the steps short while the
   buffers switch. The eight samples at tt, slow and fast then ran to the
   end, 24 of 24. Against the decks without the breakpoints, the tt
   offsets were the same, and one at slow and two at fast moved by one
   step of the search (0.23 mV).

A chip's comparator offset in a model compared with a nominal run
   With the comparator offset taken as the 3-sigma of the mismatch run
   (-10.43 mV) in every model, the channel at ss, -20 C, 1.08 V with bcs
   passives had the model's VINT swing 95.6 mV off the transistors' at
   -250 nA. The transistor run has no mismatch, so its comparator switches
   at -0.12 mV; the loop's pattern at -250 nA shifted with the threshold.
   The same recorded steps with the nominal offset give 30.8 mV there. The
   benches that compare the model with transistor runs now take the
   nominal comparator's switching point, and ``sndr``, whose model stands
   for a chip, keeps the 3-sigma. The +250 nA swing at that crossing,
   68.0 mV short with either offset, is listed in ``signoff/pending``.

Conveyor offset taken with the wrong weight
   The conveyor's zero-input offset from ``conveyor_op`` is -0.30 nA at tt,
   while the channel's zero-input estimate is +0.35 nA, so adding it moved
   the model's zero step away from the transistors (0.19% FS against 0.08%
   before). The rest of the channel's offset comes from the DAC and the
   integrator, which the model does not carry yet. The difference is inside
   the 0.5% model row and is left as it is.

Decimator
---------

Timestep collapse at the source edges of the synthesised decimator
   The decimator's transistor-level run for the power bench stopped with
   'timestep too small' at a clock or BIT edge within 1 to 24 cycles,
   with KLU or the default solver, at reltol from 1e-4 to 5e-3, at
   first-order gear or trap, and with or without a kit gate on the
   clock. The node named was always the input of a kit cell driven
   straight from an ideal source, and a timepoint took 13 to 17 Newton
   iterations. CLK and BIT now reach the decimator through 1 kOhm and
   1 pF, the clock runs free and leakage is measured in reset before it
   starts. A timepoint then takes about 6 iterations and the run ends,
   with KLU at reltol=1e-3, which is the deck's own solver setting.

Zero clock period in synthesis
   The first SDC of the flow set the period through a variable that the
   platform does not read, so the synthesis optimiser got a period of 0.
   The SDC now names it ``clk_period``.

Hold buffers beyond need
   A hold margin of 0.15 ns in the flow added 59 buffers (8% of the area)
   where hold already held at +0.069 ns. A margin of 0.1 ns adds 31, and
   leaves +0.092 ns after routing.

