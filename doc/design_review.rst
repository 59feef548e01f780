Design review
=============

The plan was reviewed before design work started, by readers who had only the specification and the
plan, and a second set of cases was found later by reading the plan again. Each case below held for
the plan and changed it. The "covered by" column names the test or bench run in this project that
shows the case, or the pending row that stands for it until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The test loop runs at 1.133 f3dB (not 1.40), so a count from the old constant K = 0.714 trims a
       typical part to code 4 and 2.46 MHz, and the slow corners ask for less capacitance than the
       bank has.
     - serious
     - Loop frequency f3dB / sqrt(L4 C5*), K = 0.883 from the prototype, refined from the typical
       transistor run.
     - ``tests/synth.test`` (synth-loop), ``tests/trim.test`` (counts of tt, bcs and wcs), rows
       ``f3db`` and ``prediction`` of the ``trim`` bench at the four corners.
   * - Counting rising edges only costs 0.54 % of count resolution at ss_hot, and with the rppd drift
       and the op-amps' GBW drift the prediction budget reached 3.05 to 3.18 % against 3 %.
     - serious
     - The counter counts both edges (0.27 % at 375 counts), and GBW drift is a budget line.
     - ``tests/counter.test`` (2.5 MHz gives 500, never 250), row ``prediction``.
   * - With a net Q near 50 the test loop does not settle in 20 us at ff with wcs passives, a
       1.5 MOhm rppd loses half its conductance to its own capacitance, and a balanced noiseless
       circuit never starts.
     - serious
     - Net Q of 15 to 20, the negative resistor in eight or more rppd segments, a 0.1 V differential
       DC input held until test rises.
     - Row ``oscillator_startup`` at the four corners. The loop bench ``testsw_loop`` was run once at
       ff with wcs passives (start-up within 1.5 us); the other blocks' crossings are pending
       (``crossing_runs``).
   * - Soft compression cannot set the loop amplitude, since the op-amp's gain would have to drop
       19 dB, so INT5 clips and the frequency pull has no bound.
     - serious
     - A limiter across INT5, closed only in test mode, with its onset inside the linear swing at
       1.08 V.
     - Row ``prediction``, and the ``trim`` bench prints ``loop_amplitude_mv``.
   * - The bank had 1.2 % of range left at bcs, so a count 1.1 % fast at ff_cold asks for code 31.5 and
       the script refuses a part that code 31 trims within 2 %.
     - serious
     - Design centred at code 14 (3.7 % spare at bcs, 7 % at wcs), codes clamped to 0 to 31.
     - ``tests/trim.test`` (codes at and beyond 0 and 31), row ``f3db`` at ff_cold.
   * - The script's input rule refused ``TARGET=2e6``, and Tcl reads ``COUNT=0277`` as octal 191 and
       fails on 0289.
     - minor
     - COUNT matched as ``^[0-9]+$`` and read with ``scan %d``, TARGET checked with
       ``string is double -strict``.
     - ``tests/trim.test``.
   * - The pole table paired the Q 1.885 pair with the real pole's frequency, and a reference built
       from it has its -3 dB point at 1.881 MHz.
     - minor
     - Table corrected, element values of both orderings given.
     - ``tests/synth.test`` (element values, f3dB within 0.2 %, 48 dB from 3.76 MHz).
   * - The THD budget assumed 30 dB of loop gain at 1.5 MHz on every op-amp, but INT1 and INT5 have
       the lowest feedback factors, and at 80 MHz GBW the in-phase sum is -52 dB.
     - minor
     - Per-integrator budget, GBW floor of 110 MHz at ss_hot.
     - Row ``thd`` at the four corners, ``thd_stretch`` at tt.
   * - PMOS input pairs with iref arriving after vdd can leave every output at a rail: the resistors
       pull the next integrators' inputs there and the pairs stay off.
     - serious
     - Small devices gated by vcm beside each input pair keep the first stage biased.
     - Bench ``release`` (outputs held at either rail, then released, and iref 5 us late), rows
       ``release_high``, ``release_low`` and ``release_late_iref`` at the four corners.
   * - A trim window of +-8 % ships parts that the 3 % prediction error can put outside the f3dB
       limit (COUNT 625 clamps to code 31 at +7.7 %, and may really be at 2.22 MHz).
     - serious
     - The script refuses a part unless the prediction at its code is within +-4.5 % of TARGET.
     - ``tests/trim.test`` (counts on both sides of each boundary at both ends of the bank).
   * - Local mismatch that makes INT4 and INT5 0.5 % faster than the other integrators moves the count
       more than f3dB, and the prediction budget had no mismatch term.
     - serious
     - A mismatch term in the prediction budget. The trim bench runs with three fixed-seed mismatch
       samples at each corner outside CI.
     - ``make trim-mismatch``, recorded in the run records.
