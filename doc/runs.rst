Run records
===========

Runs too long for CI are make targets, and their results are kept here, misses included. Every
figure below is from the schematics of all blocks (no layout is extracted yet).

Whole circuit with mismatch
---------------------------

``make trim-mismatch`` runs the trim bench (count at 27 C, ``make trim``, the filter at the corner)
with three fixed-seed mismatch samples at each corner, through ``signoff sim``. Recorded on the
circuit of this landing. Every sample met every row of the trim bench.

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

These were run once outside CI, on copies of the block benches with other model sections. The
``testsw_loop`` runs used the bench one revision before the committed one, whose later edits changed
its wiring of the on-resistance copy and its comparisons, not what it measures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
   * - ``stability``
     - ff at 1.08 V and 85 C, ss at 85 C with bcs passives, ff with wcs passives
     - differential margin at least 62.5 deg, common-mode margin at least 49.5 deg
   * - ``release``
     - the same three
     - every output back at vcm
   * - ``testsw_loop``
     - ss and ff at 27 C, ff with wcs passives at 1.32 V
     - amplitude 0.164, 0.093 and 0.076 V per side, frequency pull below 0.05 %, start-up within
       1.5 us

The trim bank, the comparator and the whole trim bench have not been run at the crossings yet.
