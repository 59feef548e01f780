Run records
===========

Runs too long for CI are make targets, and their results are kept here, misses included. Each
section says whether its figures come from the schematic op-amp or the extracted one.

Whole circuit with mismatch
---------------------------

``make trim-mismatch`` runs the trim bench (count at 27 C, ``make trim``, the filter at the corner)
with three fixed-seed mismatch samples at each corner, through ``signoff sim``. The table below was
recorded on the schematic op-amp, before the op-amp was drawn and before the trim bank's steps
became Cnom/56. Every sample met every row of the trim bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Counts
     - Code
     - f3dB (MHz)
     - Prediction error
     - Attenuation
     - THD
   * - tt
     - 444 to 445
     - 14
     - 1.9926 to 1.9930
     - 0.04 to 0.25 %
     - 48.60 to 48.64 dB
     - -102.1 to -100.5 dB
   * - ss_cold
     - 367 to 368
     - 3
     - 2.0317 to 2.0321
     - 0.61 to 0.89 %
     - 48.59 to 48.73 dB
     - -104.0 to -103.0 dB
   * - ss_hot
     - 367 to 368
     - 3
     - 2.0001 to 2.0006
     - 0.68 to 0.94 %
     - 48.62 to 48.78 dB
     - -98.3 to -97.4 dB
   * - ff_cold
     - 547 to 548
     - 28
     - 2.0077 to 2.0080
     - 0.49 to 0.66 %
     - 48.48 to 48.51 dB
     - -105.4 to -103.2 dB

Passband gain stayed between -0.13 and -0.07 dB and the loop settled within 2 us in every sample.
The run took 50 minutes on 8 cores (19 for tt, 31 for the other three corners).

Crossings
---------

The crossings were run once outside CI by ``make crossings``, after the drawn op-amp went back into
the filter, so every figure below is from the extracted op-amp (reduced as the benches use it) and
the schematics of the other blocks. The run used ``benches/crossings.toml``, which adds four corners
to the sign-off configuration: ff at 1.08 V and 85 C with typical passives (ff_hot_low), ss at
1.08 V and 85 C with bcs passives (ss_hot_bcs), ff at 1.32 V and 27 C with wcs passives (ff_wcs),
and ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs). The slow and cold corner with wcs
passives is ss_cold of the sign-off run itself. Every row of every bench was met at all four
crossings, so no crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure over the four crossings
     - Where
   * - ``trim``
     - f3dB 1.971 to 2.030 MHz, prediction error 1.15 %, attenuation 48.52 dB, THD -90.3 dB,
       passband gain -0.164 dB, start-up 1 us (counts 443, 545, 368 and 545, codes 14, 26, 5, 26)
     - prediction and f3dB at ss_cold_bcs, THD at ss_hot_bcs
   * - ``stability``
     - every integrator at least 60 deg differential and 45 deg common-mode
     - all four
   * - ``release``
     - every output back within 50 mV of vcm, at most 0.17 us after release
     - ff_wcs
   * - ``comparator_tran``
     - shorter output phase above 150 ns, no extra edges, parked high
     - all four
   * - ``testsw_loop``
     - switch Ron 0.10 % of its resistor, pull -0.108 %, start-up 4 us, amplitude 0.208 V per side
     - ss_cold_bcs, start-up at ff_hot_low
   * - ``capbank_ac``
     - range 27.58 %, largest step 1.82 %, law within 0.06 %
     - ff_wcs
   * - ``power``
     - 7.91 mW (the limit is set at tt only)
     - ff_wcs, 1.32 V
   * - ``noise``
     - 166.2 uV rms at 85 C
     - ss_hot_bcs

The trim bench took 15 minutes for each crossing, run side by side on four cores, and the block
benches 9 minutes in all.
