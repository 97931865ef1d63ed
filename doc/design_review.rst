Design review
=============

The plan was reviewed before design work by reading and calculation. Each
finding below names the test or run that now covers it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DAC updated on the CLK falling edge, half a period after the
       decision, peaks at 57.5 to 61.9 dB in the ideal loop and widens the
       integrator swing to 2.3 packets.
     - serious
     - The flip-flop in ``stico_comparator`` takes the rising edge delayed
       by tau_D, so every packet lasts one period.
     - ``channel`` prints ``tau_d_ns`` from the bit edges. ``sndr`` takes
       tau_D from ``comparator_tran`` at its corner, and
       ``tests/test_model.py`` shows the half-period variant at least 3 dB
       below it in peak SNDR.
   * - 2
     - SUM has no DC path, so an operating point rails SUM and VINT, and
       the cell capacitor starts away from VSET.
     - serious
     - RST_N closes a switch across C_INT and steers both DAC halves to
       VDUMP. The channel runs start in reset and settle for 2 to 32 cycles.
     - ``channel`` starts in reset and reports WE at zero input.
       ``noise`` and ``integrator_stb`` null the DC current into SUM through
       a bench-only 1 GOhm path across C_INT and fail when SUM is more than
       5 mV from VSUM. ``conveyor_stb`` holds SUM through the integrator's
       reset switch. It fails at zero input when SUM is more than 5 mV from
       VSUM, and at +-250 nA, where the reset path carries the input and
       SUM moves by I/gm (about 25 mV at tt), when SUM leaves its compliance
       window. It prints that offset as ``sum_offset_mv``.
   * - 3
     - VSET of 0.55 to 0.70 V leaves the pass device no gate headroom at
       the slow corner.
     - serious
     - VSET is 0.75 to 0.85 V, I_B is one degenerated PMOS, and the OTA has
       an NMOS input pair.
     - ``channel`` at the slow corner (``we_shift``, ``gain_linearity``).
       The runs at the VSET ends are listed under case 2 of the second
       review.
   * - 4
     - At the fast corner, +-250 nA needs VTH +- 0.47 V of integrator swing
       against about +-0.41 V available.
     - serious
     - Retiming keeps the excursion near 1.9 packets, and SUM compliance of
       -0.10 to +0.20 V takes the shortfall.
     - ``channel`` at the fast corner with +-250 nA prints the VINT and SUM
       excursions. In the first CI run VINT spanned 0.23 to 1.12 V and SUM
       0.30 to 0.53 V there. At -250 nA SUM dips briefly to 0.114 V below
       VSUM, 14 mV past its window, and the gain error is still 0.22% FS. The ff, 85 C, 1.08 V crossing was
       run on the integrator bench (range VTH -0.31/+0.33 V) and is in
       ``doc/crossings.rst``.
   * - 5
     - With I_B following Iref, the pass device carries about 90 nA at
       -250 nA and low Iref, and phase margin falls to 51 to 55 deg.
     - moderate
     - OTA GBW of 15 to 20 MHz into the pass gate.
     - ``conveyor_stb`` at 0, +250 and -250 nA at every corner.
   * - 6
     - A power bench with the decimator's cells for 64 cycles would take
       38 to 76 min.
     - serious
     - The analog channel runs 16 cycles, and the decimator runs alone for
       one frame.
     - ``power`` runs 16 channel cycles and, beside them, the synthesised
       decimator alone on the kit's transistor-level cells. That run covers
       7 cycles at 10 MHz (one period of its bit pattern), not a whole
       frame, and its energy per cycle is scaled to 384 kHz. It takes about
       5.5 min on one thread.
   * - 7
     - 21 channel runs and 54 mismatch runs at 5 min each fill the CI aim.
     - moderate
     - Parallel one-thread runs, 64-cycle mismatch runs, faults on block
       benches.
     - The CI time and the time of one channel step are recorded in the
       README.
   * - 8
     - The first decimator word after reset comes from a half-filled sinc2
       and is flagged valid.
     - moderate
     - VALID stays low until the first full word.
     - The reset test of the ``decimator`` bench (``sinc2_reset`` in
       Icarus) checks that the first flagged word of a constant input
       equals the settled word, and counts unknown outputs after reset.
   * - 9
     - The SNDR budget used 230 pA of in-band loop noise where the ideal
       loop leaves about 110 pA.
     - moderate
     - Budget recomputed, and test tones stay below 600 Hz.
     - ``sndr`` at the slow corner, with a 99.6 Hz tone. The model refuses
       tones above 600 Hz.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the slow corner, Iref near 277 nA and an untrimmed I_B to I_B'
       difference of 30 nA leave the DAC unable to balance +250 nA. Every
       row still passes, because the mismatch bench stops at +-200 nA and
       the gain row removes offset.
     - serious
     - The mismatch bench prints ``range_margin_na``, the sample's measured
       Iref less 250 nA and its offset magnitude, and a row of the
       project's own holds it at zero or more.
     - ``mismatch`` and ``channel`` (rows ``range_margin_mismatch`` and
       ``range_margin``). The six samples keep 21 to 79 nA of margin at
       tt, with offsets of -18.8 to +54.4 nA.
   * - 2
     - At VSET = 0.75 V, slow corner and +250 nA, the pass gate must sit
       below the OTA's low limit, so WE shifts by tens of millivolts.
     - serious
     - The channel is run at both VSET ends at the slow corner with
       +-250 nA, and held to the WE shift limit.
     - ``channel_vset_low`` and ``channel_vset_high`` (rows
       ``we_shift_vset_low`` and ``we_shift_vset_high``), 0.028 and
       0.020 mV on the extracted core (``signoff sim signoff/stico.toml
       channel_vset_low channel_vset_high --corner slow``).

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Input noise of 633 pA at tt, pure 1/f, led by the bias master and
       its undegenerated output units.
     - serious
     - Every master and output unit of the bias and every DAC unit sits on
       rhigh degeneration under a self-cascode, and I_B' is fed by a
       replica of I_B, so the bias unit of the conveyor cancels at SUM.
     - ``noise`` at every corner (row ``noise``). ``benches/noise_rank.py``
       prints the largest device contributions and the share of each block
       from the same run.
   * - 11
     - The Vgs/R reference leaves the Iref window at the crossings (176 and
       532 nA).
     - serious
     - Weak-inversion beta multiplier on rsil with start-up.
     - ``bias_op`` at the corners and at the crossings (``make
       crossings``, ``doc/crossings.rst``), ``startup`` (row
       ``bias_startup``), ``range_margin``.
   * - 12
     - Channel steps stop with 'timestep too small' at digital events.
     - serious
     - The mechanism is found (Newton iterates of the StrongARM and of
       the kit cells switching inside one long step run to NaN, from which
       ngspice cannot retry) and recorded in ``doc/failures.rst``.
       Unloaded pulse sources in every step deck hold the timestep short
       through the StrongARM's regeneration and precharge, the
       delayed-clock edges and the reset release, at every corner.
     - ``channel``, ``mismatch`` and the VSET benches at every corner
       they run, and the crossing channel in ``doc/crossings.rst``. A
       stopped step still fails its bench. Inputs of +137 and -61 nA,
       which the bench does not use, ran to the end at tt and slow in
       64-cycle runs of ``benches/channel.py`` on the schematic blocks
       before the core was drawn (README, results).
   * - 13
     - Untrimmed offset of -19 to +54 nA from separate I_B and I_B' chains.
     - serious
     - I_B' from a 1:1 replica of I_B, and matched, degenerated bias and DAC
       units.
     - ``range_margin_mismatch`` and the offset sigma printed by
       ``mismatch`` (row ``offset_sigma``). ``conveyor_op`` prints the
       conveyor's own offset.
   * - 14
     - The integrator OTA carries too little current, SUM leaves its window
       at fast, and ``integrator_stb`` stops at fast.
     - moderate
     - 1.28 uA tail, at least 1.17 uA of output current at every corner,
       and 46 to 52 dB of gain over VTH +- 0.30 V.
     - ``integrator_stb`` at every corner (row ``integrator_pm``),
       ``integrator_op`` (``iout_min_na``, ``gain_db_min``), and the rows
       ``sum_excursion_low`` and ``sum_excursion_high`` on ``channel``.
   * - 15
     - A channel step costs about 16 CPU-minutes against 3.
     - moderate
     - Not met. About 88% of the time is device evaluation of about 250
       PSP devices and kit cells, and the clocked events alone need about
       450 timepoints a cycle. Leaner breakpoints at reltol=1e-4 halved
       the step time but stopped two of 21 steps in CI, so the proven
       setting stays (``doc/failures.rst``). CI's channel steps are 48
       cycles after 16 of settling, and the 256-cycle steps are
       ``make channel-long``.
     - ``step_seconds`` printed by ``channel``, and the CI time in the
       README.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - On a flat extracted core the integrator loop has no device that the
       Tian probe can open.
     - serious
     - ``stico_core`` brings INT_OUT and VINT out on separate pins, and
       the channel joins them.
     - ``integrator_stb`` puts its Tian probe between the two pins.
   * - 17
     - The small-signal benches accept a railed integrator.
     - moderate
     - The benches also fail when VINT is more than 0.30 V from VTH.
     - ``noise``, ``integrator_stb`` and ``conveyor_stb``. ``noise`` now
       sets its redox current so that VINT sits at VTH.
   * - 18
     - With 1% per pair, the offset sigma is about 9 nA, and each millivolt
       of core-pair offset moves Iref by 1.4%.
     - moderate
     - I_B' from a replica of I_B, and the beta multiplier's core pair sized
       for 0.38 mV sigma.
     - ``range_margin_mismatch``, and ``mismatch``, which prints each
       sample's ``iref_na``.
   * - 19
     - Reference noise common to both DAC halves reaches the band as gain
       noise.
     - moderate
     - ``noise`` runs a second case with only the sink half on SUM and
       prints ``dac_sink_pa``. The model carries the sink half's whole
       density as gain noise on Iref.
     - ``noise`` (``dac_sink_pa``), and ``sndr`` at the slow corner.
   * - 20
     - The pad pole at 700 nA of pass current at ss, -20 C with bcs
       passives leaves about 54 deg.
     - moderate
     - The pass device holds 748 nA at VSET = 0.75 V there with its gate
       0.12 V above the OTA floor.
     - ``conveyor_stb`` at that crossing (``make crossings``). It also
       separates the OTA's transconductance from its output admittance
       and prints ``pole_ratio``, the frequency where that transconductance
       lags 45 deg over the loop's crossover, which the project's row
       ``ota_pole_ratio`` holds at 8 or more.


Review of the landed channel
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The ff, 85 C, 1.08 V crossing was never run on the channel. At
       +-250 nA one opposing packet moves VINT by about 0.455 V there,
       beyond the integrator's 40 dB range, and the model, which clipped
       VINT at that range and dropped charge past -0.10 V on SUM, was
       0.504% FS off while the transistors lost no charge.
     - serious
     - The model clips VINT at the integrator's output swing, where VINT
       stops with SUM driven 0.3 V past VSUM (``integrator_op``), and
       takes the SUM window from a sweep of SUM with the conveyor and the
       DAC in place (``sum_window``).
     - ``channel_fast_low_vdd``, the channel at the fast corner with VDD
       at 1.08 V, with the rows ``fast_low_vdd_gain`` and
       ``fast_low_vdd_model``.
   * - 22
     - The model-agreement row could not fail on a wrong model, because a
       first-order loop's mean current hardly depends on C_INT, tau_D or
       the integrator's gain.
     - serious
     - The model takes the conveyor's zero-input offset, and lifts SUM and
       VINT by the integrator's dynamic resistance times the current into
       SUM. ``channel`` compares each step's ones density, VINT swing, SUM
       excursion and loop delay with the model's.
     - Rows ``model_ones``, ``model_vint_swing``, ``model_sum`` and
       ``model_delay``. ``tests/test_model_rows.py`` shows on a recorded
       tt run (``tests/cases/channel_tt_steps.json``) that a doubled
       C_INT, a zero tau_D or a 20 dB integrator fails at least one of
       them.
   * - 23
     - Model parameters were constants: the SUM window, the comparator
       offset, the reset level, and the integrator's range and gain from
       ideal bias.
     - moderate
     - The SUM window comes from ``sum_window``, the reset level from
       ``bias_op`` (VSUM less VTH), the conveyor offset from
       ``conveyor_op`` and the dynamic resistance from ``integrator_tran``.
       The comparator offset comes from ``comparator_offset`` (a bisection
       of the switching point): for ``sndr``, 3 sigma about the mean of
       eight fixed-seed mismatch samples; for the benches that compare the
       model with a transistor run without mismatch, the nominal
       comparator's, since a 3-sigma offset there moved the model's VINT
       swing at the ss, -20 C crossing (``doc/crossings.rst``).
       ``integrator_op`` takes its VSUM, VTH and bias current from what
       ``bias_op`` measures on ``stico_bias`` at the same corner.
     - ``sndr`` and ``channel`` print every parameter with its bench.
   * - 24
     - Power-up was undefined: no bench ramps the supply and then releases
       reset, while the bias needs 21 to 32 us to settle.
     - moderate
     - RST_N low for at least 100 us after VDD reaches 1.08 V, in the
       datasheet, and the precharge and WE-ready latch of finding 28.
     - ``powerup`` at every corner (row ``powerup_ranges``).
   * - 25
     - Mismatch ran only at tt, while the range margin is smallest at
       slow, where the worst of six samples kept 17.6 nA against an offset
       sigma of 6.6 nA (2.7 sigma).
     - moderate
     - The zero-input step and the DAC deck run over the six samples at
       the slow corner.
     - ``mismatch_margin`` and the row ``range_margin_mismatch_slow``.
   * - 26
     - A clean-clone CI run failed when ``power`` waited 30 minutes for an
       ngspice slot behind the channel steps.
     - serious
     - ``benches/runner.py`` serves the slots in the order asked from one
       waiting list, and every command bench that waits for slots has a
       time-out that covers the wait.
     - ``.ci/run`` on a clean clone, whose time is in the README.
   * - 28
     - Power-up ignored the cell's charge: from a pad at 0 V only I_B
       charges the 100 pF cell, which takes about 250 us at slow.
     - serious
     - A PMOS switch in the conveyor connects VSET to WE while RST_N is low
       and WE is not ready. A latch in the conveyor sets READY once the
       OTA output leaves its rail, and the core and the comparator stay in
       reset until RST_N and READY are both high.
     - ``powerup`` at every corner, from a DC point at VDD = 0 with the pad
       discharged (row ``powerup_ranges``).
   * - 29
     - An overload step inside the channel bench would fail the model row
       and spoil the gain, WE-shift and SUM rows, and in positive overload
       the pass device keeps charge flowing until SUM is close to WE.
     - serious
     - ``sum_window`` measures the window's upper end with the pass
       device in place (about +0.38 V at tt, the end of its sweep), and
       overload has a bench of its own.
     - ``overload`` with the rows ``overload_recovery``,
       ``overload_model_recovery`` and ``overload_model_clip``.
   * - 32
     - A wider output stage cannot give +-0.455 V about 0.54 V at the ff,
       85 C, 1.08 V crossing.
     - moderate
     - C_INT stays. The loop keeps its charge past the 40 dB range, so the
       model takes the range to the output's swing. Between the 20 dB edge
       and the swing SUM takes a growing share of VINT's excursion, which
       the model leaves out.
     - ``channel_fast_low_vdd`` (finding 21).
   * - 33
     - READY has no power-on state and can come up set, so an early RST_N
       release starts the loop with WE away from VSET.
     - moderate
     - None. The datasheet asks for RST_N low for 100 us.
     - Not covered. ``powerup`` releases at 100 us.
   * - 34
     - Slow transistors at 85 C: the lowest pass current crossed over at
       219 kHz, near the cell's zero, leaving 53.8 deg.
     - serious
     - Folding current doubled with vcn raised, CC 5.6 um square: 59.4
       deg.
     - Rows ``conveyor_pm_crossings`` and ``conveyor_pm_slow_hot``.
