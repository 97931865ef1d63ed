Crossings
=========

The three CI corners move process, supply, temperature and passives
together. The crossings below move them apart, at the ends of the ranges
that the specification allows, and are run once outside CI with
``make crossings``. The target runs each block's shortest bench from the
deck that ``signoff sim`` writes at the nearest CI corner, with the model
sections, temperature and supply rewritten by ``benches/crossings.py``.
Its run folders are in ``build/crossings/``.

Every figure below is from the schematic, from one run of
``python3 benches/crossings.py`` on the netlists of this revision. No block
stopped working at any crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (bench)
     - ss, -20 C, 1.08 V, bcs passives
     - ff, 85 C, 1.08 V, bcs passives
     - ff, 85 C, 1.32 V, wcs passives
   * - Iref, nA (``bias_op``, window 270 to 400)
     - 376.2
     - 383.2
     - 287.8
   * - VSUM, V (``bias_op``)
     - 0.406
     - 0.431
     - 0.406
   * - VDUMP less VSUM, mV (``bias_op``, limit 20)
     - 0.53
     - 0.99
     - 3.41
   * - Start-up to 95% of Iref, us (``startup``, limit 100)
     - 18.3
     - 29.6
     - 31.7
   * - Charge per DAC transition, fC (``dac_step``, budget 2)
     - 1.31
     - 0.48
     - 0.52
   * - Conveyor phase margin at 0, +250 and -250 nA, deg
       (``conveyor_stb``, limit 55)
     - 66.4, 62.0, 72.4
     - 72.1, 69.7, 72.7
     - 72.7, 73.7, 59.8
   * - Conveyor crossover at 0, +250 and -250 nA, kHz (``conveyor_stb``)
     - 2585, 3482, 1389
     - 1393, 1946, 728
     - 776, 1197, 283
   * - Integrator phase margin, operation and reset, deg
       (``integrator_stb``, limit 55)
     - 73.6 to 74.1, 69.7
     - 75.9 to 77.5, 70.9
     - 78.9 to 79.1, 75.1
   * - tau_D, ns (``comparator_tran``, window 20 to 130)
     - 45.1
     - 32.6
     - 61.1
   * - Resolution time at 1 mV, ns (``comparator_tran``)
     - 1.34
     - 0.63
     - 0.44

At ff, 85 C with wcs passives and -250 nA, the conveyor crosses over at
283 kHz, below the 350 kHz that the architecture aims at for the lowest
pass current, and keeps 59.8 deg of phase margin. At ss, -20 C with bcs
passives the pass device carries 748 nA at +250 nA with Iref at its
400 nA end; ``conveyor_op`` at that crossing, with VSET at 0.75 V and the
bias units at 100 nA, holds its gate at 0.30 V, 0.12 V above the OTA's
floor, and WE within 0.02 mV of VSET.

The channel at VSET = 0.75 V at ss, -20 C with bcs passives (``python3
benches/crossings.py --only ss_cold_bcs --benches "" --channel``, 64
cycles at 0 and +-250 nA, on the extracted core) ran every step to the
end in at most 744 s. Its gain error is 0.13% FS, the WE shift 0.013 mV,
Iref 374.8 nA, the offset 0.21 nA, the range margin 124.3 nA, SUM less
VSUM -46.5 to +42.6 mV and tau_D 45.9 ns. The block figures in the table
above are from the schematic netlists of an earlier revision, before the
integrator and the DAC were drawn as one core, and have not been run
again.
