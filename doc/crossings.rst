Crossings
=========

The three CI corners move process, supply, temperature and passives
together. The crossings below move them apart, at the ends of the ranges
that the specification allows, and are run once outside CI with
``make crossings``. The target runs each block's shortest bench from the
deck that ``signoff sim`` writes at the nearest CI corner, with the model
sections, temperature and supply rewritten by ``benches/crossings.py``.
The two fast crossings share the decks written at the fast corner.

``make crossings-channel`` also runs the channel at ss, -20 C (the
``--channel`` option), which takes far longer than the block benches.
``benches/crossings.py`` runs
two benches side by side (``--jobs``), each in one ngspice process on one
thread, and prints every figure of a bench as it finishes. The run folders
are in ``build/crossings/``, and the decks that signoff wrote are in
``build/signoff/crossings.BENCH.CORNER/``.

Block benches on the extracted leaves
-------------------------------------

The figures below come from one run of ``python3 benches/crossings.py``,
block benches only, on revision 22ea836 with the crossing script of the
commit that records them, which adds ``integrator_op`` to the benches.
Every leaf is simulated from its extracted layout (Magic, capacitance
only): the bias, the conveyor, the core and the comparator. No deck takes a
project block from its schematic. The kit's inverters and clock buffers in
the decks are the kit's transistor netlists, and ``integrator_op`` biases
its core copies from ideal sources (80 nA into IINTA, and VSUM and VTH
through 10 kOhm), not from ``stico_bias``. The SUM excursion below came
from the transient copy that ``integrator_op`` then held, which is now
``integrator_tran``.

The three conveyor rows come from a later run, ``python3
benches/crossings.py --benches conveyor_stb``, on the conveyor whose
folding current was doubled and whose CC is 5.6 um square
(``doc/failures.rst``), with the deck that runs VSET at 0.75, 0.8 and
0.85 V. It took 41.7 CPU-minutes, most of them in the decks that signoff
ran at the slow and fast corners, and their crossings of supply and
temperature, while writing them. On revision 22ea836 the conveyor had
given 56.2 deg at -250 nA at ff, 85 C, 1.32 V with wcs passives, and
a copy of the deck rewritten for that crossing on the extracted leaves of
revision 3a564d0 gave 54.88 deg there at VSET 0.8 V.

Every bench ran to the end at every crossing and printed all of its
figures. The run took 3156 CPU-s in 34 minutes, including the decks that
signoff ran at the slow and fast corners while writing them.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (bench)
     - ss, -20 C, 1.08 V, bcs passives
     - ff, 85 C, 1.08 V, bcs passives
     - ff, 85 C, 1.32 V, wcs passives
   * - Iref, nA (``bias_op``, window 270 to 400)
     - 375.5
     - 383.0
     - 287.6
   * - DAC source and sink currents, nA (``dac_step``)
     - 375.2, 374.5
     - 380.8, 381.9
     - 285.9, 287.2
   * - VSUM, V (``bias_op``)
     - 0.406
     - 0.431
     - 0.406
   * - VDUMP less VSUM, mV (``bias_op``, limit 20)
     - 0.53
     - 0.97
     - 3.34
   * - Start-up to 95% of Iref, us (``startup``, limit 100)
     - 14.7
     - 31.3
     - 35.7
   * - Charge per DAC transition, fC (``dac_step``, budget 2)
     - 1.73
     - 1.29
     - 2.25
   * - Conveyor phase margin at 0, +250 and -250 nA, deg, worst over
       VSET 0.75 to 0.85 V (``conveyor_stb``, limit 55), later run
     - 67.5, 63.6, 72.5
     - 72.4, 70.3, 72.2
     - 72.6, 73.7, 59.7
   * - Conveyor crossover at 0, +250 and -250 nA, kHz, over VSET 0.75 to
       0.85 V (``conveyor_stb``), later run
     - 2394 to 2421, 3256 to 3295, 1282 to 1293
     - 1299 to 1310, 1817 to 1837, 682 to 686
     - 747 to 758, 1151 to 1172, 273 to 276
   * - OTA non-dominant pole over the crossover at 0, +250 and -250 nA,
       worst over VSET (``conveyor_stb``, limit 8), later run
     - 11.0, 8.08, 20.6
     - 15.3, 10.9, 29.4
     - 25.1, 16.2, 68.7
   * - Integrator phase margin, operation and reset, deg
       (``integrator_stb``, limit 55)
     - 81.2 to 81.7, 79.1
     - 83.4 to 84.3, 81.1
     - 84.7 to 84.8, 82.9
   * - Lowest integrator gain at VTH and VTH +- 0.30 V, dB
       (``integrator_op``, limit 40)
     - 52.1
     - 40.8
     - 46.0
   * - VINT range at 40 dB of gain, V (``integrator_op``)
     - 0.174 to 0.919
     - 0.238 to 0.854
     - 0.238 to 1.094
   * - VINT range at 20 dB of gain, V (``integrator_op``)
     - 0.097 to 0.990
     - 0.141 to 0.946
     - 0.141 to 1.187
   * - SUM excursion under +-320 nA steps, mV (``integrator_op``)
     - 24.9
     - 34.7
     - 34.2
   * - tau_D, ns (``comparator_tran``, window 20 to 130)
     - 46.8
     - 33.7
     - 62.7
   * - Resolution time at 1 mV, ns (``comparator_tran``)
     - 2.29
     - 1.07
     - 0.74

One figure is outside its window. At ff, 85 C with wcs passives every
rise of D carries 2.06 to 2.25 fC, over the 2 fC budget, while the falls
carry under 0.21 fC. The conveyor's lowest pole ratio, 8.08 at ss, -20 C
with bcs passives and +250 nA, meets the 8 that the ``ota_pole_ratio``
row asks at the corners, and its lowest phase margin, 59.7 deg at ff,
85 C, 1.32 V with wcs passives and -250 nA, meets 55 deg.

At ff, 85 C with wcs passives and -250 nA the conveyor crosses over at
273 to 276 kHz, still below the 350 kHz that the architecture aims at for
the lowest pass current. One more figure is close to its limit. At ff,
85 C and 1.08 V the integrator keeps 40 dB of
gain only over VTH -0.302/+0.314 V, and 20 dB over VTH -0.399/+0.406 V.
With Iref at 382 nA and C_INT at about 3.62 pF, one opposing packet at
+-250 nA moves VINT by about 0.455 V there, further than either range, so
SUM must take the shortfall. The ``channel_fast_low_vdd`` bench runs the
channel at that crossing in CI, with rows on its gain error and on its
agreement with the model.

Against the schematic figures of revision c369a46 (below), the extracted
leaves moved these figures most:

- The charge per DAC transition rose from 1.31 to 1.73 fC at ss, -20 C,
  from 0.48 to 1.29 fC at ff, 85 C, 1.08 V, and from 0.52 to 2.25 fC at
  ff, 85 C, 1.32 V.
- The comparator's resolution time at 1 mV rose by about 70% at every
  crossing, from 1.34 to 2.29 ns at ss, -20 C.
- The integrator's phase margin rose by 6 to 10 deg at every crossing.
- The conveyor's crossover fell by 14 to 19% at every crossing and
  current, and its phase margin at ff, 85 C, 1.32 V and -250 nA fell from
  59.8 to 56.2 deg (revision 22ea836, before the folding current was
  doubled).
- Start-up shortened from 18.3 to 14.7 us at ss, -20 C and lengthened
  from 31.7 to 35.7 us at ff, 85 C, 1.32 V.

Iref and VSUM moved by less than 0.3%, VDUMP less VSUM by less than
0.1 mV and tau_D by less than 2 ns. The integrator's 40 dB range at ff,
85 C, 1.08 V is slightly narrower than the VTH -0.31/+0.33 V recorded
for that crossing under finding 4 of the Design review.

Channel at the crossings
------------------------

The channel at VSET = 0.75 V at ss, -20 C with bcs passives (``python3
benches/crossings.py --only ss_cold_bcs --benches "" --channel``, 64
cycles after 16 at 0 and +-250 nA) ran on revision ef9d2e7 with every leaf
extracted (bias, conveyor, core, comparator). Every step ran to the end,
the longest in 1227 s, 4387 CPU-s in all. Its gain error was 0.117% FS,
the WE shift 0.014 mV, Iref 374.8 nA, the offset 0.15 nA, the range margin
124.4 nA, SUM less VSUM -46.0 to +49.7 mV and tau_D 47.6 ns.

The model, with its parameters from the block decks at that crossing,
came within 0.188% FS of every step's mean current, with the same ones
density, SUM's ends within 5.8 mV and the delay within 0.9 ns. VINT's
swing missed: at +250 nA the model's swing was 68.0 mV short of the
transistors' (0.511 against 0.579 V), over the 60 mV that
``model_vint_swing`` holds at the CI corners; it is listed in
``signoff/pending``. That revision's model took the comparator offset as
the 3-sigma of the mismatch run, -10.43 mV, which also moved the -250 nA
swing 95.6 mV off. The same recorded steps (``steps.json`` of the run)
with the nominal comparator's switching point, -0.12 mV, which the
channel's model now takes, give 30.8 mV at -250 nA and the same 68.0 mV
at +250 nA (model only, not a rerun of the transistors).

Schematic figures of revision c369a46
-------------------------------------

These block figures are from one run of ``python3 benches/crossings.py``
on the schematic netlists of revision c369a46, before the integrator and
the DAC were drawn as one core. ``integrator_op`` was not among the
benches then.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (bench)
     - ss, -20 C, 1.08 V, bcs passives
     - ff, 85 C, 1.08 V, bcs passives
     - ff, 85 C, 1.32 V, wcs passives
   * - Iref, nA (``bias_op``)
     - 376.2
     - 383.2
     - 287.8
   * - VSUM, V (``bias_op``)
     - 0.406
     - 0.431
     - 0.406
   * - VDUMP less VSUM, mV (``bias_op``)
     - 0.53
     - 0.99
     - 3.41
   * - Start-up to 95% of Iref, us (``startup``)
     - 18.3
     - 29.6
     - 31.7
   * - Charge per DAC transition, fC (``dac_step``)
     - 1.31
     - 0.48
     - 0.52
   * - Conveyor phase margin at 0, +250 and -250 nA, deg (``conveyor_stb``)
     - 66.4, 62.0, 72.4
     - 72.1, 69.7, 72.7
     - 72.7, 73.7, 59.8
   * - Conveyor crossover at 0, +250 and -250 nA, kHz (``conveyor_stb``)
     - 2585, 3482, 1389
     - 1393, 1946, 728
     - 776, 1197, 283
   * - Integrator phase margin, operation and reset, deg
       (``integrator_stb``)
     - 73.6 to 74.1, 69.7
     - 75.9 to 77.5, 70.9
     - 78.9 to 79.1, 75.1
   * - tau_D, ns (``comparator_tran``)
     - 45.1
     - 32.6
     - 61.1
   * - Resolution time at 1 mV, ns (``comparator_tran``)
     - 1.34
     - 0.63
     - 0.44

In that run, at ss, -20 C with bcs passives, the pass device carried
748 nA at +250 nA with Iref at its 400 nA end. ``conveyor_op`` at that
crossing, with VSET at 0.75 V and the bias units at 100 nA, held its gate
at 0.30 V, 0.12 V above the OTA's floor, and WE within 0.02 mV of VSET.
