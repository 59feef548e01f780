Run records
===========

Runs too long for CI are make targets, and their results are kept here, misses included. Each
section says whether its figures come from the schematic op-amp or the extracted one.

Whole circuit with mismatch, schematic op-amp
---------------------------------------------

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

Whole circuit with mismatch, extracted op-amp
---------------------------------------------

``make trim-mismatch`` was run again after the op-amp went back into the filter, on the circuit of
this landing (extracted op-amp, trim bank in steps of Cnom/56, the new comparator). Every sample
met every row of the trim bench.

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
     - 443 to 444
     - 14
     - 1.9913 to 1.9968
     - 0.11 to 0.35 %
     - 48.53 to 48.67 dB
     - -101.1 to -100.1 dB
   * - ss_cold
     - 366 to 367
     - 4
     - 2.0330 to 2.0388
     - 1.03 to 1.07 %
     - 48.52 to 48.66 dB
     - -104.1 to -102.6 dB
   * - ss_hot
     - 366 to 367
     - 4
     - 2.0019 to 2.0069
     - 0.48 to 0.55 %
     - 48.55 to 48.69 dB
     - -97.4 to -96.7 dB
   * - ff_cold
     - 546 to 547
     - 26
     - 2.0258 to 2.0311
     - 0.77 to 1.00 %
     - 48.50 to 48.55 dB
     - -104.5 to -103.3 dB

Passband gain stayed between -0.09 and -0.04 dB and the loop settled within 2 us in every sample.
The run took 59 minutes on 8 cores, partly beside other work. It was made by two ``signoff sim``
commands, each of which also ran its corners without mismatch, so three corners ran twice. The make
target now lists the four corners in one command, which should save those three runs (not run
again since).

Crossings
---------

With the branch switches widened and the trim law refitted, ``make crossings`` was run again in
both modes on the circuit of commit df897dc (29.6 minutes on four to eight cores beside other
work), with the extracted op-amp and networks and the other blocks as schematics. Every row was
met; the networks' resistance and bank rows hold at tt alone and print as missed at the crossings,
as before. The mode ratio at ss_hot_bcs moved from 5.178 to 5.207 against its 5.25 limit, with
ft10 and the lead segments refitted. The run with the support blocks drawn follows in "The
support blocks drawn".

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure over the four crossings
     - Where
   * - ``trim``, 2 MHz mode
     - f3dB 1.981 to 2.011 MHz, prediction error 1.19 %, attenuation 48.39 dB, THD -90.2 dB, passband gain -0.164 dB, start-up 1 us (counts 444, 545, 368 and 545, codes 13, 26, 4 and 26)
     - f3dB low, attenuation and THD at ss_hot_bcs, prediction and gain at ff_hot_low
   * - ``trim``, 10 MHz mode with the same code
     - f3dB 9.894 to 10.173 MHz, prediction error 2.34 %, attenuation 42.58 dB, passband gain -0.255 dB
     - f3dB high and prediction at ss_hot_bcs, attenuation at ss_cold_bcs, gain at ff_hot_low
   * - ``stability``, 2 MHz mode
     - worst of five integrators 61.54 deg differential, 45.81 deg common-mode
     - ss_hot_bcs, ff_hot_low
   * - ``stability``, 10 MHz mode
     - worst of five integrators 61.91 deg differential, 47.30 deg common-mode
     - ss_cold_bcs, ff_hot_low
   * - ``release``, both modes
     - every case recovered, with the reference's start-up
     - all four
   * - ``comparator_tran``
     - shorter output phase at least 175.0 ns, no extra edges, parked high, idle current at most 24.9 nA
     - phase at ff_wcs, current at ff_hot_low
   * - ``testsw_loop``
     - switch Ron 0.100 % of its resistor, pull -0.071 %, start-up 6 us, amplitude 0.205 V per side
     - Ron, pull and amplitude at ss_cold_bcs, start-up at ff_hot_low
   * - ``capbank_ac``
     - range 27.52 %, largest step 1.92 %, law within 0.39 %
     - ss_cold_bcs, ss_hot_bcs, ff_wcs
   * - ``network`` (ratio rows)
     - main against branch 1.66 %
     - ss_cold_bcs
   * - ``power``, ``power_10m``
     - 7.935 mW and 8.81 mW (the limits of 8 and 12 mW are set at tt only)
     - ff_wcs; ss_hot_bcs
   * - ``noise``, ``noise_10m``
     - 166.1 uV and 274.8 uV rms at 85 C (limits of 200 and 400 uV at tt)
     - ss_cold_bcs
   * - ``mode_ratio``
     - 4.941 to 5.207
     - high at ss_hot_bcs
   * - ``thd_10m``
     - -67.5 dB at 2.5 MHz, 0.6 Vpp, code 14
     - ss_hot_bcs
   * - ``mode_switch``
     - every output within 4.4e-5 mV of its new steady value from 5 us after bw10 rises or falls
     - all four

The earlier run
~~~~~~~~~~~~~~~

With the five networks and nine banks drawn and extracted, ``make crossings`` was run again on
commit 805ade0 (the trim law refitted, every block bench and the trim bench in both modes). The
four corners are those of ``benches/crossing_corners.toml``: ff at 1.08 V and 85 C with typical
passives (ff_hot_low), ss at 1.08 V and 85 C with bcs passives (ss_hot_bcs), ff at 1.32 V and
27 C with wcs passives (ff_wcs), and ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs). The
figures are the extracted op-amp and networks with the other blocks as schematics. Two benches
did not finish as first run, and were mended and rerun at all four crossings:

- ``testsw_loop`` at ff_wcs passed 30 minutes and was stopped by signoff. Its operating point had
  needed source stepping, and every transient step cost twelve times the tt run's (92 s for the
  first microsecond against 7.8 s), since the default pivot threshold left the matrix reordered at
  every step. With ``pivrel=0.1`` the first microsecond took 8.6 s, and the four sign-off corners
  give the same figures as before it (``signoff sim signoff/ladder.toml testsw_loop``, 7 to 9
  minutes a corner on eight busy cores).
- ``mode_ratio`` at ss_cold_bcs gave 0.19: its 10 MHz operating point failed gmin and source
  stepping and fell back to a transient one. The deck now sets ``rshunt = 1e12`` as the trim
  bench's filter deck does, and gave 5.020 there; at the sign-off corners it gave 4.960 to 5.001.

The network bench's resistance and bank rows hold at tt alone (the passives' corners scale every
part together), so only its ratio rows count at the crossings. ``network_branch_ratio`` missed at
ss_cold_bcs, 2.62 % against 2 %, because slow cold switches meet low bcs resistors (failure
log); with the switches widened it gave 1.66 % there (section "The branch switches widened").
Every other row of every bench was met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure over the four crossings
     - Where
   * - ``trim``, 2 MHz mode
     - f3dB 1.963 to 2.017 MHz, prediction error 1.19 %, attenuation 48.41 dB, THD -90.2 dB,
       passband gain -0.164 dB, start-up 1 us (counts 444, 545, 368 and 545, codes 14, 26, 4, 26)
     - f3dB low, prediction and gain at ff_hot_low, f3dB high at ss_cold_bcs, attenuation and
       THD at ss_hot_bcs
   * - ``trim``, 10 MHz mode with the same code
     - f3dB 9.924 to 10.176 MHz, prediction error 2.07 %, attenuation 42.49 dB, passband gain
       -0.257 dB
     - f3dB high and prediction at ss_hot_bcs, attenuation at ss_cold_bcs, gain at ff_hot_low
   * - ``stability``, 2 MHz mode
     - worst of five integrators 61.92 deg differential, 45.96 deg common-mode
     - ss_hot_bcs, ff_hot_low
   * - ``stability``, 10 MHz mode
     - worst of five integrators 62.27 deg differential, 47.31 deg common-mode
     - ss_cold_bcs, ff_hot_low
   * - ``release``, both modes
     - every case recovered, with the reference's start-up in the 10 MHz mode
     - all four
   * - ``comparator_tran``
     - shorter output phase at least 175.0 ns, no extra edges, parked high
     - ff_wcs
   * - ``testsw_loop`` (with ``pivrel=0.1``)
     - switch Ron 0.102 % of its resistor, pull -0.084 %, start-up 5 us, amplitude 0.206 V per side
     - Ron, pull and amplitude at ss_cold_bcs, start-up at ff_hot_low
   * - ``capbank_ac`` (nine extracted banks)
     - range 27.52 %, largest step 1.92 %, law within 0.30 %
     - ss_cold_bcs, ss_hot_bcs
   * - ``network`` (ratio rows)
     - p against n 0.015 %, main against branch 2.62 % (missed, against 2 %)
     - ss_cold_bcs
   * - ``power``, ``power_10m``
     - 7.935 mW and 8.81 mW (the limits of 8 and 12 mW are set at tt only)
     - ff_wcs; ss_hot_bcs
   * - ``noise``, ``noise_10m``
     - 166.2 uV and 274.2 uV rms at 85 C (limits of 200 and 400 uV at tt)
     - ss_hot_bcs
   * - ``mode_ratio`` (with ``rshunt``)
     - 4.952 to 5.178
     - high at ss_hot_bcs
   * - ``thd_10m``
     - -67.6 dB at 2.5 MHz, 0.6 Vpp, code 14
     - ss_hot_bcs
   * - ``mode_switch``
     - every output within 4.7e-5 mV of its new steady value from 5 us after bw10 rises or falls
     - all four

That first ``make crossings`` stopped after the network bench, whose tt-only rows made signoff exit
non-zero (the target now goes on past it), and the remaining benches ran as the same loop by
hand. The run took about 50 minutes in all with the bench that timed out; the trim bench took 9 to
12 minutes a crossing side by side on four cores.

Earlier crossings, op-amp drawn and the other blocks schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


The crossings were run once outside CI by ``make crossings`` on commit 4455ae2, with the 10 MHz
mode built, so every figure below is from the extracted op-amp (reduced as the benches use it) and
the schematics of the other blocks. The run used ``benches/crossings.toml``, which adds four corners
to the sign-off configuration: ff at 1.08 V and 85 C with typical passives (ff_hot_low), ss at
1.08 V and 85 C with bcs passives (ss_hot_bcs), ff at 1.32 V and 27 C with wcs passives (ff_wcs),
and ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs). The slow and cold corner with wcs
passives is ss_cold of the sign-off run itself. The block benches and the short decks of that run
finished; its trim bench did not (the machine was restarted), and was rerun alone on commit
a07e0a4 (the same circuit, the count deck with KLU) by ``signoff sim benches/crossings.toml trim
--corner ff_hot_low,ss_hot_bcs,ff_wcs,ss_cold_bcs -j 4``, side by side on four cores: 10.5 to 14.9
minutes a crossing, of which the count deck took 9.4 to 13.5. The run folders of the block benches
were lost with the restart, so their minutes are not recorded. Every row of every bench was met at
all four crossings, so no crossing became a row of its own. The limits of the power and noise rows
hold at tt only, and are set beside the crossings' figures for scale.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure over the four crossings
     - Where
   * - ``trim``, 2 MHz mode (law without the count term)
     - f3dB 1.973 to 2.028 MHz, prediction error 1.45 %, attenuation 48.46 dB, THD -90.2 dB,
       passband gain -0.164 dB, start-up 1 us (counts 444, 545, 368 and 545, codes 14, 26, 5, 26)
     - f3dB low and gain at ff_hot_low, f3dB high and prediction at ss_cold_bcs, attenuation
       and THD at ss_hot_bcs
   * - ``trim``, 10 MHz mode with the same code
     - f3dB 9.952 to 10.250 MHz, prediction error 2.21 %, attenuation 43.31 dB, passband gain
       -0.259 dB
     - f3dB high and prediction at ss_hot_bcs, attenuation at ss_cold_bcs, gain at ff_hot_low
   * - ``stability``, 2 MHz mode
     - worst of five integrators 63.98 deg differential, 46.34 deg common-mode
     - ss_hot_bcs, ff_hot_low
   * - ``stability``, 10 MHz mode
     - worst of five integrators 63.60 deg differential, 47.68 deg common-mode
     - ss_cold_bcs, ff_hot_low
   * - ``release``, both modes
     - every output back within 50 mV of vcm after the rails and a late iref, with the
       reference's start-up in the 10 MHz mode
     - all four
   * - ``comparator_tran``
     - shorter output phase at least 175.0 ns, no extra edges, parked high
     - met at all four; the corner of the worst figure was not kept
   * - ``testsw_loop``
     - switch Ron 0.102 % of its resistor, pull -0.108 %, start-up 4 us, amplitude 0.208 V per side
     - corners not kept from the lost run folders
   * - ``capbank_ac``
     - range 27.58 %, largest step 1.82 %
     - corner not kept from the lost run folders
   * - ``power``, ``power_10m``
     - 7.935 mW and 8.81 mW (the limits of 8 and 12 mW are set at tt only)
     - ff_wcs; ss_hot_bcs
   * - ``noise``, ``noise_10m``
     - 166.4 uV and 274.1 uV rms at 85 C (limits of 200 and 400 uV at tt)
     - ss_hot_bcs
   * - ``mode_ratio``
     - 4.958 to 5.178
     - high at ss_hot_bcs
   * - ``thd_10m``
     - -67.5 dB at 2.5 MHz, 0.6 Vpp, code 14
     - ss_hot_bcs
   * - ``mode_switch``
     - every output within 4.4e-5 mV of its new steady value from 5 us after bw10 rises or falls
     - all four

With the count term in the trim law (commit 9ff7944) only ff_wcs's code moves (368 trims to code 4
in place of 5); its trim bench rerun there gave f3dB 2.0234 MHz, prediction error 0.18 %, and
10.197 MHz in the 10 MHz mode (0.05 %). The other three crossings keep their codes, so their
figures stand, and their prediction errors with the term are +1.04 % (ff_hot_low, count 444, where
the term is 1), +0.70 % (ss_hot_bcs) and -0.78 % (ss_cold_bcs); see "Trim over the bank through
the model".

The crossings' first run, before the 10 MHz mode (2 MHz mode only), met every row as well: f3dB
1.971 to 2.030 MHz and a prediction error of 1.15 % at ss_cold_bcs, with a trim bench of 15
minutes a crossing and block benches of 9 minutes in all.

The networks drawn, runs at tt
------------------------------

Every run below is ``signoff sim signoff/ladder.toml BENCH --corner tt`` with the extracted
op-amp, on one core each, beside other work.

**The regroup.** On commit 89a98fd, with the five networks as schematics and the banks at their
first fixed sizes, the trim bench counted 444, trimmed to code 14 and measured f3dB 1.9972 MHz,
48.56 dB of attenuation and a prediction error of 0.18 %; stability gave 67.32 and 55.62 deg
(2 MHz mode), 65.85 and 58.57 deg (10 MHz mode), noise 167.90 and 230.18 uV, mode_ratio 5.0048 and
the model 0.10 %. The sign-off run of commit e25dd86 had 444, 1.997 MHz, 48.57 dB, 67.31, 55.63 and
167.9 uV at tt: the regroup moved no figure by more than the sizes' rounding to the grid.

**Cost.** With net5 alone drawn and extracted (commit 4d544ec) the trim bench at tt took 9.9
minutes, against 9.5 minutes with schematic networks (commit 89a98fd), both beside other runs.

**Before the refit.** With all five networks extracted (commit 5aa597a; its first extraction,
before INT1's and INT5's banks were resized, gave 443 counts) the trim bench counted 444 at tt, and
at code 14 f3dB was 1.9859 MHz and 9.9748 MHz in the 10 MHz mode, a mode ratio of 5.022. The
prediction error was 0.10 % on the first extraction. Stability at tt and ff_cold gave a worst
differential margin of 61.24 deg (ff_cold, 10 MHz mode; 62.6 in the run of commit e25dd86) and a
worst common-mode margin of 54.18 deg (ff_cold, 2 MHz mode). Noise at 85 C was 167.49 and
229.57 uV. The model was 1.23 % off at tt until it took its banks from the networks (0.73 %).

**Refit.** ft10 at 260 MHz gave a mode ratio of 5.0128 and at 274 MHz 5.0009 (commit 58de2ad). On
that circuit the trim bench at tt counted 444 and measured 1.9859 MHz and 9.9317 MHz at code 14
(10.1 minutes), which set K = 0.8946 and K10 = 5.001, and ``make record-trim-law`` set the fixed
term (above, "Trim law on the transistors"). The 10 MHz response at tt lies within 0.042 dB of the
2 MHz response scaled in frequency up to f3dB (0.74 dB up to 1.5 f3dB), inside the 0.06 dB to
which the lead segments were fitted, so they were kept.

**The networks alone.** ``signoff run signoff/network.toml`` on commit 5aa597a took 34 s:
resistances within 0.11 % and banks within 0.34 % of the derivation at tt, p against n within
0.015 % and main against branch within 1.85 % at the four corners. ``signoff run
signoff/capbank.toml`` took 6 s: range at least 27.51 %, largest step 1.92 %, the law within
0.30 %.

The branch switches widened
---------------------------

The switches were resized from 2 % to 1.5 % of their branch at ss_cold, on the 10.9 kOhm um that
the drawn branches read there (commit 3dc65ea; design notes, "Refit on the drawn circuit"). Every
run below is ``signoff sim`` of one bench at one corner with the extracted op-amp and networks,
beside other work.

- ``network`` at the ss_cold_bcs crossing (``benches/crossings_networks.toml``): main against
  branch 2.62 % before and 1.66 % after; at tt 0.12 % and 0.07 %, resistances within 0.074 %.
- Widened, before the refit: mode ratio 5.042 at tt and stability_dm_10m 61.01 deg at ff_cold
  (61.27 before).
- The refit's tries are in the failure log. The circuit kept has ft10 at 278 MHz and the lead
  segments at 513, 99, 65, 104 and 242 Ohm: mode ratio 5.0002 at tt, the 10 MHz response within
  0.036 dB of the 2 MHz response scaled in frequency up to f3dB (from ``mode_ratio``'s two
  responses), stability_dm_10m 61.01 deg at ff_cold.
- ``trim`` at tt: count 444, f3dB at code 14 1.9795 MHz and 9.8981 MHz (17.2 minutes beside the
  trim-law record and the unit tests), which set K = 0.8917 and K10 = 5.000. ``make
  record-trim-law`` (5.3 minutes) set X = -0.014133, with the bank law alone up to 0.53 % off and
  the fitted law within 0.039 % at every code.

With K and X refitted the tt count of 444 now trims to code 13 (2.0170 MHz predicted, against
1.9796 at code 14). In the CI run of df897dc the counts were 444, 368 and 546 (ss_cold and ss_hot
count alike, since the count is taken at 27 C), the codes 13, 4, 4 and 26, f3dB 1.986 to 2.017 MHz
with prediction errors up to 0.83 % (2 MHz) and 1.56 % (10 MHz, ss_cold), the 10 MHz f3dB 9.825 to
10.234 MHz and the mode ratio at code 14 4.980 to 5.004. The model's 2 MHz error grew from 0.41 to
0.79 % in the run of 9b3b2cd to 0.75 to 1.16 %, against a 3 % limit; its 10 MHz error is 0.72 to
0.84 %. Main against branch at the four corners is within 1.08 % (``signoff/network.toml`` in the
same run).

The support blocks drawn
------------------------

With the bias, the comparator and the test switches drawn and extracted in every bench of the
filter (commit 508387e; ``signoff sim`` of each bench at tt beside other work), against the CI run
of df897dc with those blocks as schematics:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic support blocks (CI run of df897dc)
     - Extracted support blocks
   * - count, code
     - 444, 13
     - 442, 13
   * - f3dB, prediction error
     - 2.0168 MHz, 0.013 %
     - 2.0165 MHz, 0.438 %
   * - 10 MHz f3dB, prediction error
     - 10.104 MHz, 0.184 %
     - 10.098 MHz, 0.575 %
   * - stability, differential and common-mode (2 MHz; 10 MHz)
     - 65.55 and 55.04 deg; 64.23 and 58.14 deg
     - 65.34 and 54.92 deg; 64.05 and 58.02 deg
   * - test-switch Ron, pull, amplitude
     - 0.0482 %, 0.0049 %, 0.1247 V
     - 0.0482 %, 0.0055 %, 0.1247 V
   * - comparator's shorter phase, idle current
     - 176.8 ns, 1.07 nA
     - 176.6 ns, 1.53 nA

The extracted test switches and comparator load the INT4/INT5 loop a little more, so the count
fell by two while the filter's f3dB stayed, and the tt prediction moved by the same 0.45 %; the law
was not refitted, since every prediction stays well inside its limit. At ff_cold
stability_dm_10m went from 61.01 to 60.79 deg.

``make crossings`` was run again in both modes on commit 842b12c, with every leaf block extracted
(44 minutes on four cores beside a CI run), and met every row; the networks' resistance and bank
rows hold at tt alone and print as missed, as before. Against the run of df897dc above: counts 442,
542, 367 and 542 (codes 13, 26, 4 and 26), f3dB 1.981 to 2.010 MHz with prediction errors up to
1.05 % (2 MHz) and 2.83 % (10 MHz, ss_hot_bcs, against 5 %), 10 MHz f3dB 9.890 to 10.169 MHz,
attenuation at least 48.39 dB and 42.52 dB, stability 61.51 and 61.71 deg differential and 45.70
and 47.21 deg common mode (2 and 10 MHz), the comparator's shorter phase at least 174.8 ns, the
test switches' Ron 0.100 % and pull -0.067 %, the mode ratio 4.939 to 5.205, THD -89.9 dB and
-67.6 dB (10 MHz), noise 166.1 and 274.7 uV, and every release and mode-switch case recovered.

Files sorted by role
--------------------

The command benches and their libraries moved from ``scripts/`` to ``benches/``, the extraction's
reduction and the layout rules to ``layout/``, the datasheet's table generator to ``doc/``, the
records' generators to ``doc/records`` and the plots' generator to ``doc/plots``; ``scripts/``
keeps the product's tools, ``trim.tcl`` and ``synth.tcl``. Every path that named a moved file
moved with it, the records' headers too. After the move ``make build`` and the 213 unit tests
passed, and ``network`` at tt (``signoff/network.toml``), ``model_opamp`` and ``stability`` at tt
(``signoff/ladder.toml``) gave figures equal to those of the CI run of 66e24b5 to every printed
digit. ``.ci/run`` on a clean clone of commit 79b6593 then passed (238 passed, 0 failed, SIGNOFF
PASS for the seven configurations); it took 36.6 minutes because ``make crossings`` ran beside it
on four cores, so its time is no measure, and the CPU table below stands for the sorted tree.

CPU table
---------

Every bench and fault of CI, from ``signoff run`` of the seven configurations in ``.ci/run`` on a
clean clone of commit 66e24b5 (8 cores, nothing else running), with every leaf block extracted
in every bench of the filter. The filter's configuration started first and the unit tests, the
layout rules and the six smaller configurations (``signoff run -j 2``, one after another) ran
beside it. Minutes are wall time of each run on one core beside the others, read from the times
of the files in its run folder (first file written to last).

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Minutes a run
     - Core-minutes
     - Cores
   * - ``trim`` (four corners; count, trim, filter in both modes)
     - 4
     - 12.7 to 16.9
     - 57
     - 1 each
   * - ``psrr`` (ten mismatch samples at four corners)
     - 40
     - 0.5 to 2.2
     - 29
     - 1 each
   * - ``testsw_loop`` (the loop deck, then the small-signal deck)
     - 4
     - 3.2 to 4.2
     - 15
     - 1 each
   * - ``release`` (both modes)
     - 4
     - 2.9 to 3.5
     - 13
     - 1 each
   * - ``model`` (block runs, the networks alone, the model in Icarus in both modes, the filter's AC)
     - 4
     - 2.1 to 3.9
     - 12
     - 1 each
   * - ``thd_10m``
     - 4
     - 1.6 to 2.1
     - 7.8
     - 1 each
   * - ``comparator_tran``
     - 4
     - 1.8
     - 7.2
     - 1 each
   * - ``mode_switch``
     - 4
     - 1.1 to 2.4
     - 6.1
     - 1 each
   * - ``psrr_10m`` (ten mismatch samples at tt)
     - 10
     - 0.5 to 1.4
     - 6.1
     - 1 each
   * - ``stability`` (2 MHz mode, four corners; operating point once, then the sweeps)
     - 4
     - 0.7 to 3.2
     - 6.0
     - 1 each
   * - ``stability`` (10 MHz mode, four corners)
     - 4
     - 0.5 to 1.0
     - 2.9
     - 1 each
   * - ``counter``, ``counter_flow``
     - 2
     - 2.3 and 1.0
     - 3.3
     - 1, up to 2
   * - ``mode_ratio``
     - 4
     - 0.2 to 0.6
     - 1.7
     - 1 each
   * - ``power``, ``noise``
     - 2
     - 0.9 and 0.5
     - 1.4
     - 1 each
   * - ``model_opamp`` (the model's block deck alone)
     - 4
     - under 0.1
     - 0.2
     - 1 each
   * - fault ``tail_half`` (``make extracted`` in a copy, then ``model_opamp`` at four corners)
     - 4
     - 0.4 in all
     - 0.4
     - 1 each
   * - fault ``miller_zero_short`` (``make extracted`` in a copy, then ``stability`` at four corners, 2 MHz mode)
     - 4
     - 6.3 in all
     - about 6
     - 1 each
   * - faults ``branch_left_out`` and ``branch_gate_inverted`` (``make gds extracted`` in a copy, then ``mode_ratio`` at four corners)
     - 8
     - 2.3 and 2.7 in all
     - about 5
     - 1 each
   * - fault ``counter_rising_only`` (``make rtl`` in a copy, then ``counter``)
     - 1
     - 2.4
     - 2.4
     - 1
   * - ``signoff/capbank.toml``: DRC, LVS, extraction and LEF of nine banks, ``capbank_ac`` at four corners
     - 4 simulations
     - DRC 14 s, LVS 10 s, extraction 10 s, rows 20 s
     - about 1
     - 2
   * - ``signoff/network.toml``: DRC, LVS, extraction and LEF of five networks, ``network`` at four corners
     - 4 simulations
     - DRC 20 s, LVS 18 s, extraction 18 s, rows 97 s
     - about 3
     - 2
   * - ``signoff/opamp.toml``: DRC, LVS, extraction, LEF, ``opamp_ol`` and ``opamp_ol10`` at four corners and the layout fault
     - 8 simulations
     - DRC 15 s, LVS 2 s, extraction 2 s, rows 69 s, fault 6 s
     - about 2
     - 2
   * - ``signoff/bias.toml``: DRC, LVS, extraction, LEF, ``bias_alone`` at four corners
     - 4 simulations
     - DRC 40 s, LVS 1 s, extraction 1 s, rows 65 s
     - about 2
     - 2
   * - ``signoff/comparator.toml``: DRC, LVS, extraction, LEF, ``comparator_tran`` at four corners
     - 4 simulations
     - DRC 11 s, LVS 1 s, extraction 1 s, rows 268 s
     - about 8
     - 2
   * - ``signoff/testsw.toml``: DRC, LVS, extraction, LEF, ``testsw_ron`` at four corners
     - 4 simulations
     - DRC 14 s, LVS 2 s, extraction 2 s, rows 7 s
     - under 1
     - 2

The filter's rows took 21.5 minutes (1292 s) and its five faults 6.4 minutes (381 s); the whole
of ``.ci/run`` took 28.8 minutes (1728.6 s by ``time``) and ended 238 passed, 0 failed, with
SIGNOFF PASS for the seven configurations and an empty pending list. That is within the
30-minute aim with little to spare. With the support blocks as schematics and three
configurations fewer (commit df897dc) the same CI took 21.3 minutes: the filter's rows 18.3
minutes, the trim bench 13.2 to 16.5 minutes a corner and the faults 2.3 minutes. The extracted
support blocks made every bench of the filter 10 to 60 % slower, and the Miller-zero fault, whose
build now extracts them too, sets the fault phase again. Against the run of 9b3b2cd below
(52.9 minutes) the stability bench went from 35 to 9 core-minutes and the test-switch loop from
35 to 15; the failure log has the run of 3dc65ea in between (38.8 minutes).

The CPU table of the run of 9b3b2cd, when the networks were first drawn, follows.

Every bench and fault of CI, from ``signoff run`` of the four configurations in ``.ci/run`` on a
clean clone of commit 9b3b2cd (8 cores; one outside ``stability`` run of about 6 minutes on one
core overlapped the faults), with the op-amp and the five networks extracted in every bench of the
filter. Minutes are wall time of each run on one core beside the others, read from the times of the
files in its run folder (first file written to last).

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Minutes a run
     - Core-minutes
     - Cores
   * - ``trim`` (four corners; count, trim, filter in both modes)
     - 4
     - 10.0 to 13.5
     - 45
     - 1 each
   * - ``testsw_loop``
     - 4
     - 7.7 to 10.5
     - 35
     - 1 each
   * - ``stability`` (one mode a run, four corners each)
     - 8
     - 2.1 to 6.6
     - 35
     - 1 each
   * - ``psrr`` (ten mismatch samples at four corners)
     - 40
     - 0.3 to 1.3
     - 20
     - 1 each
   * - ``release`` (both modes)
     - 4
     - 2.3 to 2.8
     - 10
     - 1 each
   * - ``model`` (block runs, the networks alone, the model in Icarus in both modes, the filter's AC)
     - 4
     - 1.6 to 2.2
     - 7.7
     - 1 each
   * - ``comparator_tran``
     - 4
     - 1.3 to 1.4
     - 5.5
     - 1 each
   * - ``mode_switch``
     - 4
     - 0.7 to 2.8
     - 5.2
     - 1 each
   * - ``psrr_10m`` (ten mismatch samples at tt)
     - 10
     - 0.4 to 0.8
     - 5
     - 1 each
   * - ``thd_10m``
     - 4
     - 0.9 to 1.2
     - 4.4
     - 1 each
   * - ``power``, ``noise`` (both modes each), ``mode_ratio``
     - 6
     - 0.2 to 2.5
     - 4
     - 1 each
   * - ``counter``, ``counter_flow``
     - 2
     - 2.0 and 1.1
     - 3.1
     - 1, up to 2
   * - fault ``miller_zero_short`` (``make extracted`` in a copy, then ``stability`` at four corners, 2 MHz mode, one run at a time)
     - 4
     - 23.2 in all
     - about 23
     - 1
   * - fault ``tail_half`` (``make extracted`` in a copy, then ``model`` at four corners)
     - 4
     - 7.0 in all
     - about 8
     - 1 each
   * - faults ``branch_left_out`` and ``branch_gate_inverted`` (``make gds extracted`` in a copy, then ``mode_ratio`` at four corners)
     - 8
     - 1.9 in all each
     - about 4
     - 1 each
   * - fault ``counter_rising_only`` (``make rtl`` in a copy, then ``counter``)
     - 1
     - 1.9
     - 1.9
     - 1
   * - ``signoff/capbank.toml``: DRC, LVS and extraction of nine banks, ``capbank_ac`` at four corners
     - 4 simulations
     - under 0.1 (11 s in all)
     - 0.3
     - 1 to 4
   * - ``signoff/network.toml``: DRC, LVS and extraction of five networks, ``network`` at four corners
     - 4 simulations
     - under 0.6 (48 s in all)
     - 2
     - 1 to 4
   * - ``signoff/opamp.toml``: DRC, LVS, extraction, ``opamp_ol`` and ``opamp_ol10`` at four corners and the layout fault
     - 8 simulations
     - under 0.5 (39 s in all)
     - 1
     - 1 to 4

The filter's rows took 26.1 minutes (1567 s) and its five faults 23.2 minutes (1392 s); the whole of
``.ci/run`` took 52.9 minutes (52 min 53 s by ``time``) and ended 231 passed, 0 failed, with SIGNOFF
PASS for the four configurations. That is over the 30-minute aim, against 28.0 minutes on commit
e25dd86 before the networks were drawn. Two benches grew most. ``testsw_loop`` now carries the
networks of INT3 to INT5 (4.5 to 6.2 minutes a run before). ``stability`` loads each integrator
with its own network and the networks that read its output, seventeen extracted networks in one
deck, and ngspice solves the operating point again, through gmin stepping, before each of its twenty
AC sweeps (0.7 to 4.6 minutes a run before). The fault ``miller_zero_short`` reruns that bench at
four corners one after another and sets the length of the fault phase. After this run a version of the
deck that runs the differential injections of all five integrators in one pair of sweeps, and the
common-mode ones one integrator at a time, gave every margin equal to the CI run's at tt and ff_cold
in both modes (``signoff sim`` on one core each); batching the common-mode injections as well moved
those margins by up to 1.4 deg, because a common-mode injection moves vcm and the buffered far
ends. It saves eight of the twenty sweeps and was not taken into the project before a CI run of its
own, so the deck's cost is the next piece of work.

The CPU table of the circuit before the networks were drawn (commit e25dd86) follows.

Every bench and fault of CI, from ``signoff run`` of both configurations in ``.ci/run`` on a clean
clone of commit e25dd86 (8 cores, nothing else running, extracted op-amp in every bench of the
filter). Minutes are wall time of each run on one core beside the others, read from the times of
the files in its run folder (first file written to last); a run is one ngspice deck or one
command bench with all its decks and Icarus runs. Outside CI the rows name their own runs.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Minutes a run
     - Core-minutes
     - Cores
   * - ``trim`` (four corners; count, trim, filter in both modes)
     - 4
     - 12.9 to 16.4
     - 56
     - 1 each
   * - ``testsw_loop``
     - 4
     - 4.5 to 6.2
     - 22
     - 1 each
   * - ``psrr`` (ten mismatch samples at four corners)
     - 40
     - 0.3 to 0.8
     - 17
     - 1 each
   * - ``stability`` (one mode a run, four corners each)
     - 8
     - 0.7 to 4.6
     - 13
     - 1 each
   * - ``release`` (both modes)
     - 4
     - 2.1 to 2.7
     - 9.5
     - 1 each
   * - ``model`` (block runs, the model in Icarus in both modes, the filter's AC at code 14)
     - 4
     - 1.8 to 2.5
     - 8
     - 1 each
   * - ``comparator_tran``
     - 4
     - 1.4 to 1.5
     - 6
     - 1 each
   * - ``psrr_10m`` (ten mismatch samples at tt)
     - 10
     - 0.3 to 0.4
     - 4
     - 1 each
   * - ``thd_10m``
     - 4
     - 0.9 to 1.0
     - 4
     - 1 each
   * - ``mode_switch``
     - 4
     - 0.7 to 0.9
     - 3
     - 1 each
   * - ``mode_ratio``
     - 4
     - 0.1 to 0.6
     - 1.6
     - 1 each
   * - ``counter`` (testbench on the model and reset test in Icarus)
     - 1
     - 2.3
     - 2.3
     - 1
   * - ``counter_flow`` (stock OpenROAD flow)
     - 1
     - 1.3
     - 1.3
     - up to 2
   * - ``power``, ``noise`` (both modes each), ``capbank_ac``
     - 6
     - under 0.9
     - 1.2
     - 1 each
   * - fault ``tail_half`` (``make extracted`` in a copy, then ``model`` at four corners)
     - 4
     - 7.0 in all
     - about 12
     - 1 each
   * - fault ``miller_zero_short`` (``make extracted`` in a copy, then ``stability`` at four corners, 2 MHz mode)
     - 4
     - 5.5 in all
     - about 9
     - 1 each
   * - fault ``branch_gate_inverted`` (``mode_ratio`` at four corners in a copy)
     - 4
     - 1.7 in all
     - about 3
     - 1 each
   * - fault ``branch_left_out`` (``mode_ratio`` at four corners in a copy)
     - 4
     - 1.1 in all
     - about 2
     - 1 each
   * - fault ``counter_rising_only`` (``make rtl`` in a copy, then ``counter``)
     - 1
     - 1.9
     - 1.9
     - 1
   * - ``signoff/opamp.toml``: DRC, LVS, extraction, ``opamp_ol`` at four corners and the layout fault
     - 4 simulations
     - under 0.3
     - 0.5
     - 1 to 4
   * - Project tests (``tests/all.tcl``; timed on its own on commit 9ff7944, not apart in CI)
     - 1
     - 2.1
     - 3.0
     - 1 to 7
   * - Outside CI: ``make record-response`` (``trim`` at four corners; this time collected from the CI run's ``trim`` folders)
     - 4
     - 12.9 to 16.4
     - 56
     - 1 each
   * - Outside CI: ``make record-thd`` (nine tones at tt)
     - 9
     - 0.9 to 3.3
     - 13.5
     - 1 each, two at a time
   * - Outside CI: ``make record-thd-10m`` (four tones at tt)
     - 4
     - about 1
     - 4
     - 1 each
   * - Outside CI: ``make record-noise`` (collected from the CI run)
     - 1
     - 0.3
     - 0.3
     - 1
   * - Outside CI: ``make record-trim-range`` (model over the bank at four corners, commit 9ff7944)
     - 4
     - 17.0 in all
     - at most 51
     - 3
   * - Outside CI: ``make record-offset`` in either mode (30 samples at tt, rerun on commit 1cec62e)
     - 30
     - about 0.2
     - 6
     - 2
   * - Outside CI: ``release`` at ss_cold with the trim pins at code 4, in a copy (commit 31881a1)
     - 1
     - 2.2
     - 2.2
     - 1
   * - Outside CI: ``make crossings`` trim bench (four crossings, commit a07e0a4)
     - 4
     - 10.5 to 14.9
     - 51
     - 1 each

The filter's rows took 18.7 minutes (1119 s) and its five faults 7.1 minutes (426 s), and the
op-amp's sign-off under half a minute. The whole of ``.ci/run`` took 28.0 minutes (28 min 2 s by
``time``) and ended 200 passed, 0 failed, with SIGNOFF PASS for both configurations and an empty
pending list: inside the 30-minute aim. The ``trim`` bench sets the length of the row check (its
ff_cold corner took 16.4 minutes), and the faults run after the rows.

Two CI runs were made at the end of this work. The first, on commit 80b3522, took 30.3 minutes
(30 min 15 s) with the same figures to the last digit (every figure of the two report files is
equal): signoff starts each bench at its first row, the specification's rows first and then the
project's in file order, and ``testsw_loop`` (4.5 to 6.4 minutes a corner) was the last bench of
the file, so it started at 16 minutes and ran past the trim bench's end; the rows then took 20.6
minutes. Commit e25dd86 moved the project's rows of the longest benches (``testsw_loop``, then
``release`` and ``comparator_tran``) to the head of ``signoff/ladder.toml``, with no row, limit or
corner changed, and the second run above started the test-switch loop at 10.9 minutes. A third
run, on commit c2146a6 after the review's changes to docs and the trim script's comments, took
26.8 minutes (26 min 48 s) and ended 200 passed, 0 failed, SIGNOFF PASS for both, with every figure
equal to the second run's. Against the
run on commit 7dde773 (33.8 minutes) the savings were the shorter ``psrr`` decks (43 to 17
core-minutes), the count deck with KLU (the trim corners 12.9 to 20.5 minutes then, 12.9 to 16.4
now with every core busy), one mode a stability run (the fault ``miller_zero_short`` reruns only
the 2 MHz mode) and the order of the rows; no row, corner or sample was dropped to gain time. The
two ss corners still run the same count deck at 27 C, which one run could serve, and that is the
next saving to make. The earlier CPU tables (33.8 minutes on commit 7dde773; for the 2 MHz filter
alone 26.6 to 29 minutes on commits a9a7476, 6b7cd79 and d88aad2) are in the history of these run
records.

Simulating Magic's extraction unreduced (a device for each finger, 125 fingers in the layout of
that time, and about 400 wiring capacitors in each op-amp) ran the ``trim`` bench past its
40-minute time-out at tt. With the fingers merged
the ``stability`` bench took 4.8 minutes, and with the wiring capacitors under 0.1 fF left out as
well it took 0.8 minutes, against 0.5 on the schematic op-amp. The ``trim`` bench at tt then took
15.6 minutes extracted against 12.3 on the schematic (single runs beside other work).

Outside CI, ``make crossings`` took 15 minutes for the four ``trim`` runs side by side and 9 minutes
for the block benches in its run before the 10 MHz mode; in the run with both modes the trim bench
took 10.5 to 14.9 minutes a crossing on four cores (section "Crossings"). ``make trim-mismatch`` runs twelve ``trim`` samples and the four corners on eight cores.

Trim bench with the tester in XSPICE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench's count deck (27 C, code 14, test rising at 4 us, the window from 24 us to 124 us)
is the longest run of CI. In it the tester's 10 MHz clock was an analog pulse with 1 ns edges and
reset and start were ramps, all through an ``adc_bridge``. Each of the clock's four breakpoints
every 100 ns cut the next step to a tenth and the integration order to one, the ten
``dac_bridge`` outputs of the count set two more at every count, and the counter's 1 ns output
delay made d_cosim cut the analog step back at every count too. At tt the deck took 82,857
accepted and 25,871 rejected time points and 370,329 Newton iterations, 70 % of its time in
device loads (``rusage``). Its count deck now has:

- the clock, rst_n and start as a ``d_source`` file that the bench writes into the run folder,
  with their edges at the times at which the old analog sources crossed vdd / 2 (the clock rises
  at 50.5 ns and every 100 ns after), feeding the Icarus counter directly with no analog edges;
- the comparator output through its own ``adc_bridge`` as before (threshold vdd / 2, 0.1 ns);
- the count and ready read from the counter's digital nodes at the end, with no ``dac_bridge``,
  and a d_cosim output delay of 100 ns, longer than any step, so that a new count does not cut the
  analog step back (ready still comes 1.9 us before the end);
- the frame's ripple source, which is zero here, moved past the end by ``alter``, since its 1 ns
  edges were still breakpoints every 0.5 us;
- two saved vectors instead of fourteen, and ``rusage`` in the log;
- a maximum step of 4 ns in place of 10 ns.

The last item is needed for the count. Without the clock's breakpoints the loop's steps grew to
about 5 ns, and with the old 10 ns maximum the deck counted 443 at tt (failure log). Gear-2 slows a
sampled oscillation by about (2/9)(2 pi f h)^2, and the count rests on the loop's phase 120 us after
test rises, so runs of 34 us at tt and ff_cold measured the loop's half-period against the maximum
step and against a converged value (extrapolated from 1 ns and 0.5 ns at tt, from 2 ns and 1 ns at
ff_cold). The error is the half-period's, and the phase at the window's end is that error over
120 us.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt: error, phase at the end
     - ff_cold: error, phase at the end
     - Newton iterations, tt, 34 us
   * - old deck (analog clock, 10 ns)
     - 1.20e-3, 144 ns
     - 1.42e-3, 171 ns
     - 93,843
   * - XSPICE tester, 10 ns
     - 1.48e-3, 178 ns
     -
     - 77,433
   * - XSPICE tester, 4 ns (the bench)
     - 0.90e-3, 108 ns
     - 1.25e-3, 150 ns
     - 74,254
   * - XSPICE tester, 2 ns
     - 0.24e-3, 29 ns
     - 0.35e-3, 42 ns
     - 95,543
   * - XSPICE tester, 1 ns
     - 0.06e-3, 7 ns
     - 0.09e-3, 11 ns
     - 137,299

At 4 ns the loop is closer to the converged one than in the old deck at both corners (at ss it is
0.63e-3, 76 ns), and the deck is the cheapest of those measured. The whole bench was then run once
with ``signoff sim signoff/ladder.toml trim --corner tt,ss_cold,ss_hot,ff_cold -j 3 --out
build/runs/trim_after`` (three corners side by side, ff_cold after them, beside other work on the
machine). The figures before are those of ``make record-response`` (``doc/records/
response_figures.csv``, four corners side by side). Both runs simulate the extracted op-amp
(reduced by ``make extracted``) and the schematics of the bias block, trim banks, test switches and
comparator. Minutes are wall time from the times of the files in each corner's folder.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count, before / after
     - Code, before / after
     - f3dB (MHz), before / after
     - Minutes, before / after
   * - tt
     - 444 / 444
     - 14 / 14
     - 1.99453 / 1.99453
     - 18.5 / 10.7
   * - ss_cold
     - 367 / 367
     - 4 / 4
     - 2.03636 / 2.03636
     - 15.5 / 9.3
   * - ss_hot
     - 367 / 367
     - 4 / 4
     - 2.00481 / 2.00481
     - 15.1 / 9.1
   * - ff_cold
     - 546 / 547
     - 26 / 26
     - 2.02898 / 2.02898
     - 20.3 / 11.0

The codes are the same, so the filter deck is the same, and attenuation, passband gain and THD
agree to every digit the bench prints, as do start-up and, at tt and ss, the prediction. The count
at ff_cold moved by one. A full run of the old count deck at ff_cold, with its events printed, put
the 547th comparator edge 4.1 ns after the counter's last sampling edge (123.8508 us); the new deck
puts it 15.9 ns before it, and the converged loop, 150 ns faster at that point, about 166 ns before.
546 was an edge lost to the old deck's integration error, and 547 is the converged count. With it
the prediction at ff_cold reads 2.0138 MHz against 2.0101 before, and its error 0.75 % against
0.93 %. The loop amplitude, half the peak-to-peak swing of the saved points, moved by 0.007 % at
tt, 0.03 % at ss and 0.02 % at ff_cold (254.667, 328.641 and 187.354 mV), in each case towards the
value of the 1 ns runs (254.75 mV at tt), as the loop is now integrated more finely.

At the counted interval's ends the 4 ns deck leaves these edges nearest the sampling edges: at tt
66 ns before the end, at ss 84 ns after it, at ff_cold 16 ns before it. Moved by the remaining phase
error, the converged loop keeps 444, 367 and 547, but its 368th edge at ss falls only about 8 ns
after the end. A count of 368 would give code 5, so the ss code rests on the loop's phase to
about 10 ns over 120 us, 1e-4 of its frequency, which only steps of about 1 ns resolve, at one and
a half times the old deck's iterations.

Against the old deck the count deck takes 22 % fewer Newton iterations at tt (290,417 against
370,329) and 19 % fewer at ff_cold (345,537 against 426,675). A run of the old bench at tt on the
same day beside other work took 11.6 minutes (10.9 for the count deck), and the new bench 10.7
beside two other corners and other work, so wall times here depend on the machine's load. About 70
time points within 20 ns of each comparator edge, 60 % of all, are the analog comparator
switching, which the deck keeps. ngspice lowers trtol from 7 to 1 whenever a circuit has XSPICE
devices, and the count deck keeps that: with trtol 7 (``set xtrtol=7``) a 34 us run at 4 ns took
28 % fewer iterations (53,749) and moved the loop's frequency by only 4e-5, and at 2 ns it cost
what the bench costs now (73,956) with a quarter of its phase error. That would change the error
control, so it is not made here. ss_cold and ss_hot run the same count deck (27 C, the same process
and supply), which a bench shared between corners could run once.

Shorter PSRR runs and one mode a stability run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 7dde773 took 33.8 minutes, over the 30-minute aim. Two changes
after it, each checked at tt against that run's figures (commit f7a162f; runs of single benches
beside other work, so their seconds compare only roughly):

- ``psrr`` and ``psrr_10m`` ran 15 us and took the 1 MHz components from 10 to 15 us, with the
  2 ns step of ``tran 2n 15u`` as the maximum. They now run 10 us, take the same five periods from
  5 us, and step at most 5 ns. The deck of mismatch sample 1 at tt (from ``signoff sim signoff/ladder.toml
  psrr --corner tt --samples 2``) was rerun by ngspice in its run folder with each change:

  .. list-table::
     :header-rows: 1

     * - Deck of sample 1 at tt
       - psrr_db
       - Seconds
     * - 15 us, from 10 us, 2 ns (the old deck, through ``signoff sim`` beside one other run)
       - 65.896
       - about 55
     * - 10 us, from 5 us, 2 ns
       - 65.896
       - 36.7
     * - 10 us, from 5 us, at most 1 ns
       - 65.885
       - 81.4
     * - 10 us, from 5 us, at most 4 ns
       - 65.939
       - 35.2
     * - 10 us, from 5 us, at most 5 ns (the bench)
       - 65.951
       - 19.2
     * - 15 us, from 10 us, at most 5 ns
       - 65.950
       - 27.2

  The ripple's response has settled by 5 us (the same figure to 0.001 dB), and the 5 ns step
  moves the figure by 0.066 dB against 1 ns, against a spread of 2.4 dB sigma over the samples.
  The new ``psrr_10m`` deck gave 50.477 and 56.977 dB for samples 1 and 2 at tt, where the CI run
  gave 50.49 dB as the worst of ten.
- ``stability`` ran both modes in one deck, so the fault ``miller_zero_short``, which simulates the
  row stability_dm alone, reran the 10 MHz mode at four corners too. The deck now runs the mode of
  its parameter band10, and the 10 MHz rows set ``at = {band10 = 1}``. At tt the two runs gave
  67.311 and 55.625 deg (2 MHz) and 65.845 and 58.578 deg (10 MHz), the CI run's figures to the
  last digit it printed, in 1.4 minutes each side by side.

A maximum step of 4 ns in ``testsw_loop`` in place of 2 ns was tried at tt as well: it ran 248 s
against 300 s and moved the loop frequency by 0.07 % (2.2198 against 2.2214 MHz), so the bench
keeps 2 ns.

The trim bench's count deck, the critical path of CI, now sets ``.options klu`` (KLU in place of
ngspice's default sparse solver; the matrix factorisation was about a third of the deck's time).
At tt the count deck ran 736 s against 1270 s on one core beside other work, with the same count
(444), the same loop amplitude, time points within 0.01 % and the loop's last zero crossing within
0.1 ps. Its operating point passes through gmin stepping after a singular first matrix, to the same
state. ``signoff sim signoff/ladder.toml trim --corner ss_cold,ff_cold -j 2`` with KLU (commit
1cec62e plus that line, two cores beside a two-core offset record) then gave counts 367 and 547,
codes 5 and 26, f3dB 1.98699 and 2.03242 MHz, 10 MHz f3dB 10.0127 and 9.95193 MHz, THD -103.943
and -103.852 dB, attenuation 48.6066 and 48.4506 dB, start-up 2 and 0 us and loop amplitudes
328.097 and 189.995 mV, every figure of the CI run on commit 7dde773 to its last printed digit (the
prediction errors moved with the refitted X only). The count deck took 9.3 and 12.9 minutes there,
and the whole corner 10.5 and 14.6 minutes. The filter deck keeps the default solver: with KLU the
10 MHz mode's operating point after the reset settled in another state (passband gain -30.6 dB).

The 10 MHz mode, runs before CI
-------------------------------

The 10 MHz network was set at tt with ``mode_ratio``'s deck (the whole filter's AC in both modes
at code 14, transistors with the op-amp extracted) and a copy of its deck run by hand with one
parameter changed at a time. Its runs in order:

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Result
   * - First cut, tt
     - plain 1.5 times bias boost, ft10 = 170 MHz, 2 MHz leads less a little on INT2 to INT4
     - ratio 5.39, 1.3 dB peak at 7.5 MHz, 49.1 dB from 20 MHz
   * - ft10 = 220 MHz, then 10^13 (no predistortion), tt
     - as above
     - ratio 5.30 and 5.03, the peak unchanged (1.3 and 1.4 dB), so the peak is phase
   * - Inside the filter, tt
     - as above
     - the op-amps' gain times frequency read 111 MHz against 139 MHz into the 2 MHz load
   * - Leads about doubled, ft10 = 150 and 175 MHz, tt
     - as above
     - peak gone (within 0.03 dB of the 2 MHz shape), ratio 5.05 and 4.99
   * - Four corners, ft10 = 170 MHz
     - as above
     - ratio 5.001, 4.755, 4.951, 5.061 (tt, ss_cold, ss_hot, ff_cold); ff_cold needed the frame's
       nodesets
   * - Constant-gm reference in, tt
     - reference of the bias block (22 uA a sink at tt)
     - ratio 4.86 and a droop of 0.54 dB at 0.75 f3dB; the op-amps now read 146 MHz inside the
       filter, so the leads were too long
   * - Leads cut by 146/111, ft10 = 250 MHz, tt
     - as above
     - ratio 5.005, within 0.06 dB of the 2 MHz shape up to f3dB
   * - Four corners (``build/runs/mr_b4``)
     - as above, the circuit of CI
     - ratio 5.005, 4.963, 4.998, 4.992

Each other bench of the mode was then run at its corners once before the CI run, on the circuit
of CI: ``thd_10m`` (-79.9, -75.0, -75.1 and -83.7 dB at tt, ss_cold, ss_hot and ff_cold, 1.1
minutes a corner on two cores), ``stability`` (10 MHz worst 62.6 deg differential at ff_cold and
57.0 deg common mode at ss_hot), ``release`` (every copy recovered in both modes), ``mode_switch``
(outputs within 0.2 uV of their new values 5 us after each toggle), ``psrr_10m`` (50.5 dB worst of
ten samples at tt), ``trim`` at the four corners (every row met in both modes; 10 MHz f3dB 9.92 to
10.01 MHz, prediction within 1.14 %, 42.6 dB from 20 MHz at ff_cold), and ``model`` at the four
corners (10 MHz mode within 0.31 %). These figures were read from the runs' logs. The CI run's
figures are in the datasheet.

The trim script's K10 was fitted on the ``trim`` run at tt: 9.9975 MHz measured at code 14 over
the 2 MHz prediction of 1.99356 MHz from count 444 gives 5.015, so the 10 MHz prediction error at
tt is no independent check; the other three corners are.

Long records
------------

These records were made once outside CI on the circuit of this landing. Every run simulated the
extracted op-amp in all five integrators (Magic's extraction reduced by ``make extracted``, the
netlist ``build/extracted/opamp_reduced.spice``) and the schematics of the bias block, trim banks,
test switches and comparator. Each make target runs ``signoff sim`` into a folder under
``build/records`` and then ``doc/records/records.tcl``, which reads the run folders and writes small CSV
files to ``doc/records``. The first line of each file names the target that made it.

Response after trim
~~~~~~~~~~~~~~~~~~~

The records below were collected by ``doc/records/records.tcl response`` and ``noise`` from the run
folders of the CI run on commit e25dd86, whose ``trim`` and ``noise`` benches are the ones that
``make record-response`` and ``make record-noise`` run, so the figures are the CI run's. The
``trim`` bench now also writes the 10 MHz mode's response with the same code (``response_10m.csv``),
and the noise bench the 10 MHz mode's density (``noise_10m.csv``). Where the text of this section
gives older figures, it names their run.

``make record-response`` runs the trim bench at tt, ss_cold, ss_hot and ff_cold in one command
(``signoff sim signoff/ladder.toml trim --corner tt,ss_cold,ss_hot,ff_cold``). The bench's filter
deck writes its AC response (differential gain in dB, 100 points a decade from 10 kHz to 40 MHz)
with ``wrdata``, and ``response.csv`` keeps every third point. The bench's figures of the same run
are in ``response_figures.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count
     - Code
     - f3dB (MHz)
     - Prediction error
     - Attenuation
     - THD
     - Passband gain
     - 10 MHz f3dB (MHz)
     - 10 MHz attenuation
   * - tt
     - 444
     - 14
     - 1.9974
     - 0.19 %
     - 48.57 dB
     - -100.6 dB
     - -0.103 dB
     - 9.998
     - 45.79 dB
   * - ss_cold
     - 367
     - 4
     - 2.0325
     - 0.91 %
     - 48.60 dB
     - -104.1 dB
     - -0.089 dB
     - 10.260
     - 48.05 dB
   * - ss_hot
     - 367
     - 4
     - 2.0041
     - 0.49 %
     - 48.61 dB
     - -97.1 dB
     - -0.095 dB
     - 10.159
     - 47.95 dB
   * - ff_cold
     - 547
     - 27
     - 2.0024
     - 0.64 %
     - 48.45 dB
     - -103.8 dB
     - -0.114 dB
     - 9.791
     - 42.43 dB

Every row of the trim bench was met in both modes. The record before (the CI run on commit
7dde773, law with X and no count term) had f3dB 1.9974, 1.9870, 1.9590 and 2.0324 MHz at codes
14, 5, 5 and 26, with prediction errors of 0.19, 0.35, 1.07 and 1.25 %; the older one, on the
circuit before the 10 MHz mode with the bank's law alone, 1.9945, 2.0364, 2.0048 and 2.0290 MHz at
codes 14, 4, 4 and 26. With the count term the ss corners trim to code 4 and ff_cold to code 27.
The tt figures are those of commit 7dde773's run in the 2 MHz mode, and in the 10 MHz mode within
0.0002 % (the filter deck's rshunt).

Shape against the ideal response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``shape_tt.csv`` compares the tt response of the CI run on commit 7dde773 with the ideal leapfrog
of the synthesis script (the state equations at a 2.000 MHz f3dB). The measured gain is taken
relative to its own value at 100 kHz. The older record (the circuit before the 10 MHz mode) gave
f3dB 1.9945 MHz and a largest deviation of 0.095 dB, and the text below the table is from it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, extracted op-amp
     - Ideal
   * - f3dB
     - 1.9974 MHz
     - 2.0000 MHz
   * - Gain at 1 MHz
     - +0.034 dB
     - -0.002 dB
   * - Gain at 1.5 MHz
     - -0.067 dB
     - -0.165 dB
   * - Gain at 2 MHz
     - -3.045 dB
     - -3.010 dB
   * - Largest deviation from the ideal up to 2 MHz
     - 0.116 dB
     -
   * - Least attenuation from 4 MHz
     - 48.57 dB
     - 48.00 dB
   * - First notch
     - 3.933 MHz, 69 dB down
     - 3.951 MHz

In the older record the passband was slightly flatter than the ideal one. The gain rises to +0.033 dB near 1.18 MHz and
lies up to 0.095 dB above the ideal near 1.7 MHz. The trim error does not explain this,
since the ideal moved to the measured f3dB deviates by 0.111 dB, so the shape itself differs. We have
not traced the difference to a block. Both notches are low, by 0.44 % and 0.70 % against the ideal
at 2 MHz and by 0.17 % and 0.43 % against the ideal moved to 1.9945 MHz. A notch's frequency is the
vertex of a parabola through the three points around the least gain in power, and its depth is that
of the deepest grid point, so the true notch is deeper.

Output noise density
~~~~~~~~~~~~~~~~~~~~

``make record-noise`` runs the noise bench through ``signoff sim signoff/ladder.toml noise --corner
tt``. The row's ``at = {temp = 85}`` applies there too (the deck of the run has ``.temp 85``). The
bench writes ``onoise_spectrum`` with ``wrdata``, so ``noise.csv`` has the differential output noise
density at code 14 on the bench's own sweep, 40 points a decade from 10 Hz to 1.995 MHz, the last
point of that grid below 2 MHz. The record does not reach 40 MHz, since the bench's sweep was left
as it is. The integrated figure was 167.56 uV, the same to ten digits as the deck without the
``wrdata`` line gave when it was run again in the same folder.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Density (nV/rtHz)
   * - 10 Hz
     - 10026
   * - 100 Hz
     - 3171
   * - 1 kHz
     - 1006
   * - 10 kHz
     - 327
   * - 100 kHz
     - 129
   * - 500 kHz
     - 94
   * - 1 MHz
     - 92
   * - 1.995 MHz
     - 98

Flicker noise sets the density up to about 100 kHz (it falls by a factor of 3.2 a decade) and
carries 35 % of the noise power from 10 Hz to 2 MHz, as the trapezoidal sum of the record gives.
Above it the density stays between 92 and 98 nV/rtHz up to the band edge.

THD on the transistors
~~~~~~~~~~~~~~~~~~~~~~

``make record-thd`` runs nine command benches of ``benches/records.toml``, which includes the
sign-off configuration and adds one bench for each tone (``benches/thd_bench.tcl FREQUENCY
AMPLITUDE``), through ``signoff sim benches/records.toml ... --corner tt``. Each bench sets the
filter to code 14, the code that the tt trim gave in the response run, and runs an operating point
and a transient of the bench frame. The tone's amplitude is given in V peak differential. The
record starts after at least 6 us, rounded up to whole periods, and is at least 8 us and two whole
periods long. The step is at most 2.5 ns and at least 800 points a period. THD is taken from
harmonics 2 to 7 by ``waveform::thd_db``. The first and second halves of every window gave the same
THD within 0.01 dB, so every tone had settled.

.. list-table::
   :header-rows: 1

   * - Tone at 500 kHz
     - Output fundamental
     - THD
   * - 0.15 V
     - 0.148 V
     - -113.9 dB
   * - 0.3 V
     - 0.297 V
     - -100.7 dB
   * - 0.45 V
     - 0.445 V
     - -90.7 dB
   * - 0.6 V
     - 0.593 V
     - -76.0 dB

.. list-table::
   :header-rows: 1

   * - Tone at 0.3 V
     - Gain
     - THD
   * - 100 kHz
     - -0.103 dB
     - -110.3 dB
   * - 300 kHz
     - -0.101 dB
     - -105.6 dB
   * - 500 kHz
     - -0.096 dB
     - -100.7 dB
   * - 1 MHz
     - -0.075 dB
     - -94.5 dB
   * - 1.5 MHz
     - -0.184 dB
     - -93.1 dB
   * - 1.9 MHz
     - -1.986 dB
     - -94.8 dB

The 500 kHz tone at 0.3 V is the trim bench's own case and gave -100.7 dB as the trim bench did at
tt. THD grows by about 13 dB for each doubling of the amplitude up to 0.3 V and faster beyond,
reaching -76.0 dB at 0.6 V peak, which is twice the full scale. Against frequency it grows up to
1 MHz and then stays between -93 and -95 dB. From 1 MHz the harmonics fall at 2 MHz and above, where the filter
attenuates them, so these figures say less about the op-amps' own linearity.

Every record took the time below (wall minutes, beside other work on the same machine). The four
``trim`` runs ran side by side on four cores, and the THD benches two at a time.

.. list-table::
   :header-rows: 1

   * - Record
     - Runs
     - Wall minutes of the target
     - Cores
   * - ``make record-response``
     - 4
     - 20.4
     - 4
   * - ``make record-noise``
     - 1
     - 0.1
     - 1
   * - ``make record-thd``
     - 9
     - 7.7
     - 2


Trim law on the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-trim-law`` runs ``doc/records/trim_law_fit.tcl`` (bench ``trim_law`` of
``benches/records.toml``) at tt: an operating point and an AC run of the whole filter at each of the
32 codes (the model bench's filter deck, with the operating point started near vcm), and the
least-squares fit of X in f3dB ~ 1 / (bank(code) + X), where bank(code) = 0.725806 + code/56 is the
trim script's bank law. ``trim_law.csv`` holds f3dB at every code, the bank law alone and the law
with X, each scaled from code 14.

The fit gives X = -0.017848 of the bank's unit (1.9 % of bank(14)). The bank law alone was
-0.62 % off at code 0 and +0.44 % at code 31; with X the law stays within 0.02 % of the
transistors at every code. X is negative: f3dB moves with the code a little more than the bank's
capacitance does, which no parasitic capacitance in parallel with the bank would give, so X stands
for the op-amps and the lead resistors together and is a fitted figure, not a capacitor. The bank
itself follows its law within 0.06 % (``bank_law``). The trim script takes X as ``bank_extra``.
That first run (32 AC runs on one core, 5.4 minutes) was made on branch ``trimlaw`` on the circuit
of commit 331fdef, before the 10 MHz network existed.

The 10 MHz branches and lead segments add switch capacitance at every summing node and bank, so
the fit was made again on the circuit of commit f7a162f (``make record-trim-law``, 4.3 minutes on
one core beside other work). It gives X = -0.020552: the bank law alone is -0.74 % off at code 0
and +0.51 % at code 31, the old X -0.10 % at code 0, and the new X within 0.01 % at every code
(``trim_law.csv`` now holds this run). The trim script takes the new X. It moves no code that the
CI run's corners chose (counts 444, 367 and 547 still give 14, 5 and 26), and moves the limits of
``tests/trim.test`` at code 31 from 612/613 to 613/614.

With the five networks drawn and extracted (commit 58de2ad, ft10 of 274 MHz) the fit was made a
third time (``make record-trim-law``, 3.5 minutes on one core beside other work). It gives
X = -0.016551: the bank law alone is up to 0.61 % off and the fitted law within 0.04 % at every
code (``trim_law.csv`` now holds this run). The trim script takes it, with K = 0.8946 and
K10 = 5.001 from the trim bench at tt on the same circuit, and the limits of ``tests/trim.test``
move to 608/609 at code 31 and 320/319 at code 0 (614/615 and 316/315 in the 10 MHz mode).

Trim over the bank through the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-trim-range`` runs ``benches/trim_range.tcl`` through ``signoff sim
benches/model_records.toml`` at the four corners. At each corner it makes the model bench's block
runs twice, at the corner and at 27 C (the extracted op-amp, every ladder resistor and every trim
bank), runs the real-number model in test mode at 27 C for the count at ten codes, and finds the
model's -3 dB frequency at the corner at all 32 codes. The trim script then turns the code-14 count
into a code, and its prediction is set against the model at every code. ``trim_range.csv`` holds
the table, and every figure in it comes from the model.

The table below is from the run of ``make record-trim-range RECORD_JOBS=3`` on commit 9ff7944,
whose trim script multiplies the 2 MHz prediction by the count term (count / 444)^0.033 (17.0
minutes on three cores beside two single-core trim runs). The model is that of commit eb79770,
whose summing nodes carry the test switches' and the banks' capacitance and whose lead is a base and
a segment; its f3dB at every code is the same as in the runs before on that commit, so only the
prediction and the chosen code moved. The last column gives the two runs before: with X refitted
on the circuit with the 10 MHz network and no count term (commit 5c87c7f, 17.2 minutes), and with
the X of the 2 MHz circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count at 27 C (model)
     - Code
     - Model f3dB at that code
     - Prediction error there
     - f3dB, code 0 to 31
     - Prediction error over the bank (without the count term; with the X of the 2 MHz circuit)
   * - tt
     - 445
     - 14
     - 1.999 MHz
     - -0.07 %
     - 2.713 to 1.516 MHz
     - -0.23 to +0.01 % (-0.23 to +0.00 %; -0.33 to +0.07 %)
   * - ss_cold
     - 369
     - 5
     - 1.984 MHz
     - -0.20 %
     - 2.234 to 1.255 MHz
     - -0.43 to -0.14 % (+0.18 to +0.47 %; +0.25 to +0.37 %)
   * - ss_hot
     - 369
     - 5
     - 1.965 MHz
     - +0.75 %
     - 2.215 to 1.238 MHz
     - +0.68 to +0.92 % (+1.29 to +1.53 %; +1.19 to +1.60 %)
   * - ff_cold
     - 547
     - 27
     - 2.001 MHz
     - -0.58 %
     - 3.376 to 1.887 MHz
     - -0.79 to -0.57 % (-1.47 to -1.26 %; -1.57 to -1.19 %)

With the count term the prediction through the model stays within 1 % over the whole bank at all
four corners, which is the repair's aim, met at the third recorded attempt. The model's count of
369 at the ss corners still picks code 5, where the transistors' 367 now picks code 4; at ff_cold
547 picks code 27 in both.

The attempts, in order:

1. The fixed term X alone, fitted at tt on the transistors of the 2 MHz circuit: within 1 % at
   tt, ss_cold and ff_cold, 1.60 % at ss_hot. After the model gained the summing nodes' switch and
   bank capacitance, ff_cold rose to -1.57 % as well.
2. X refitted on the circuit with the 10 MHz network (commit 5c87c7f): tt within 0.23 %, ss_hot
   up to 1.53 % and ff_cold down to -1.47 %.
3. The count term (commit 9ff7944), below: within 1 % at the four corners.

The record before, on branch ``trimlaw`` with the trim script of commit 2499772 and the model of
that time, explained the remainder at code 14 as follows. The count is taken at 27 C, and the
filter at ss_hot runs at 85 C, where the model's f3dB at code 14 lies 1.36 % below ss_cold's (the
rppd drift and the op-amps' GBW drift of the prediction budget), and the model counts 369 at the
ss corners where the transistors count 367, which adds 0.5 %. No law of the code alone can move
that, since the script knows no temperature. It took 14.3 minutes on two cores.

A law with a process term was then weighed by arithmetic alone, with no new simulation: the
prediction multiplied by (count / 444)^b, 444 being the tt count at which k was set, applied to
the model's record above and to the transistors' four corners of the CI run on commit 7dde773
(counts 444, 367, 367 and 547, codes 14, 5, 5 and 26), with the refitted X. The figures are
prediction errors; tt does not move (count 444 or 445).

.. list-table::
   :header-rows: 1

   * - b
     - Model over the bank: ss_cold, ss_hot, ff_cold
     - Transistors at their codes: ss_cold, ss_hot, ff_cold
   * - 0 (the law)
     - +0.18 to +0.47, +1.29 to +1.53, -1.47 to -1.26 %
     - -0.29, +1.13, -1.30 %
   * - 0.025 (least worst on the transistors)
     - -0.28 to +0.00, +0.83 to +1.07, -0.95 to -0.74 %
     - -0.77, +0.65, -0.78 %
   * - 0.033 (least worst on both)
     - -0.43 to -0.14, +0.68 to +0.92, -0.79 to -0.57 %
     - -0.92, +0.50, -0.62 %

A term of 0.030 to 0.036 would hold both within 1 %. It was not taken into the trim script at
first (commit 1cec62e): the four sign-off corners move the passives and the transistors together
(wcs passives with ss, bcs with ff), so the count might stand in for the op-amps' speed there only
by that correlation, and a part whose transistors and passives lean the other way would then be
corrected the wrong way. The term would also be fitted on the same four points that check it.

The trim bench at the four crossings (section "Crossings", commit a07e0a4, law without the term)
then put parts with the other pairings to the test; none of them had been used to choose b. Their
signed prediction errors, and those that the term with b = 0.033 gives at the same codes:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Count
     - Code
     - Error without the term
     - With b = 0.033
   * - ff_hot_low (ff, typical passives, 85 C, 1.08 V)
     - 444
     - 14
     - +1.04 %
     - +1.04 %
   * - ss_hot_bcs (ss, bcs passives, 85 C, 1.08 V)
     - 545
     - 26
     - +0.02 %
     - +0.70 %
   * - ff_wcs (ff, wcs passives, 27 C, 1.32 V)
     - 368
     - 5
     - +0.43 %
     - -0.19 %
   * - ss_cold_bcs (ss, bcs passives, -40 C, 1.08 V)
     - 545
     - 26
     - -1.45 %
     - -0.78 %

Slow transistors with bcs passives count high and run faster than the law predicts, as ff_cold
does, so the error follows the passives and the count rather than the transistors, and the term
corrects it the right way. The term with b = 0.033, the value weighed before the crossings, went
into the trim script's 2 MHz prediction (commit 9ff7944). The 10 MHz prediction keeps the law
without it: on the 10 MHz network the CI run on commit 7dde773 gave -0.83 % at ss_cold and
+1.14 % at ff_cold, which the term would move to -1.44 and +1.82 %. With the term the script
trims ff_wcs's count of 368 to code 4, and the crossing's trim bench rerun on commit 9ff7944
(its filter deck still without ``rshunt``) gave f3dB 2.0234 MHz against a prediction
of 2.0197 MHz (-0.18 %), and 10.197 MHz in the 10 MHz mode against 10.192 MHz (-0.05 %). The
record above then met the 1 % aim at the four corners. What no law of the count removes is the
temperature: ff_hot_low at 85 C counts 444 like tt and runs 1.04 % slower than predicted.

Output offset
~~~~~~~~~~~~~

``make record-offset`` runs the deck ``benches/offset.sp`` (bench ``offset`` of
``benches/records.toml``) through ``signoff sim ... --corner tt --samples 30``, which draws 30
mismatch samples with the fixed seeds 1 to 30 and loads the kit's ``_mismatch`` model sections. The
deck is an operating point of the whole filter in the bench frame ``benches/ip_frame.spice`` at
code 14, filter mode, no tone and no DC kick, so both inputs sit at the IP's own vcm through the
200 Ohm drivers. It prints the differential output offset (voutp - voutn), the output common mode
and vcm. ``doc/records/offset_table.tcl`` collects the samples into ``offset.csv`` (mean, sample sigma
and worst absolute offset of each mode) and refuses a sample whose operating point came only from the
transient fallback. The mode is a parameter of the frame: ``make record-offset MODE=10m`` sets
``bw10mode = 1`` with ``--at``; the table keeps each mode's row.

The record in ``offset.csv`` was made on the circuit with the 10 MHz branches and the constant-gm
bias (written in commit d5540c4), and rerun on commit 1cec62e, whose circuit is the same, by ``make
record-offset MODE=2m RECORD_JOBS=2`` and ``MODE=10m`` in turn (3.1 and 3.0 minutes on two cores,
schematic of the filter with the extracted op-amp). The rerun gave every figure of the file to its
last digit:

.. list-table::
   :header-rows: 1

   * - Mode
     - Samples
     - Offset, mean
     - Offset, sigma
     - Worst absolute offset
     - Output common mode, mean
     - Output common mode, sigma
   * - 2 MHz
     - 30 at tt
     - -0.77 mV
     - 7.94 mV
     - 17.21 mV
     - 0.4030 V
     - 10.3 mV
   * - 10 MHz
     - 30 at tt
     - -0.78 mV
     - 8.34 mV
     - 17.94 mV
     - 0.4031 V
     - 10.3 mV

The output common mode follows vcm, whose own mean over the samples is 0.4024 V. The first record
of the 2 MHz mode, made on branch ``trimlaw`` (commit 2499772) before the branches and the reference
were added, gave a sigma of 6.68 mV and a worst of 14.06 mV: every added device changes the
mismatch draws, so the samples differ.
