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

Review of the first complete circuit
------------------------------------

A later reading of the specification, the plan and the landed circuits and benches found the cases
below, before the op-amp was drawn. Each changed the circuit, a bench or the way the filter is
simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ``stability`` bench broke only INT5, but INT3 and INT4 have the largest integrating
       capacitors and so the highest feedback factors, and INT3 limits the Miller zero.
     - serious
     - The bench breaks the differential and the common-mode loop of each of the five integrators in
       its own network and loads, prints every margin, and gives the worst of the five as
       ``pm_dm_deg`` and ``pm_cm_deg``.
     - Rows ``stability_dm`` and ``stability_cm`` at the four corners.
   * - The ``release`` bench held and released a copy of INT4 and INT5 with its own bias, while the
       latch is worst for INT1, whose inputs sit nearest vdd.
     - serious
     - Three whole filters in their bench frame (vcm, input driver, loads) have all ten op-amp outputs
       held at vdd, at vss, or held while iref starts 5 us late, and are released.
     - Rows ``release_high``, ``release_low`` and ``release_late_iref`` at the four corners.
   * - The comparator had a class-A gain stage between its pair and its inverters, which is not the
       specified topology.
     - serious
     - A PMOS pair with a mirror load drives the first inverter directly. An NMOS under the mirror
       opens when the comparator is parked, so it draws no current in filter mode.
     - Rows ``comparator_phase`` (shorter output phase above 150 ns at 2.8 MHz), ``comparator_edges``,
       ``comparator_parked`` and ``comparator_idle`` at the four corners.
   * - ``opamp_ol``, ``capbank_ac``, ``comparator_tran`` and ``testsw_loop`` carried figures that the
       design notes quoted, yet no configuration ran them.
     - minor
     - Each is a bench of a configuration with rows of its own. The op-amp's bench is in
       ``signoff/opamp.toml``.
     - Rows ``dc_gain`` and ``unity_gain`` of the op-amp, the ``bank_*``, ``comparator_*`` and
       ``testsw_*`` rows.
   * - The trim script took counts above the counter's full scale of 1023.
     - minor
     - Such a count is refused with exit status 2 and a message that names the full scale.
     - ``tests/trim.test`` (1023 taken, 1024 and 5000 refused).
   * - The extracted op-amp can multiply the cost of the whole-circuit benches, because Magic gives
       every finger a device of its own, while the trim bench already took about 15 minutes a corner.
     - serious
     - We timed the benches as soon as LVS matched. Fingers stay at 16 um or less (the kit's PMOS
       model loses current on wider fingers), so the drawn op-amp has 141 of them. The benches
       simulate Magic's extraction with each transistor's fingers merged and the wiring capacitors
       under 0.1 fF left out, which keeps 99.5 % of the wiring capacitance. A CPU table of every bench
       and fault is kept in the run records.
     - ``tests/reduce_netlist.test``, the CPU table in the run records, CI's time.
   * - A fault reruns its row at every corner and sample after all other checks, so a fault aimed at
       the trim or psrr rows costs a whole-filter transient for each corner and sample.
     - serious
     - The circuit fault (Miller zero resistors drawn 0.5 um long) is caught by the AC-only
       ``stability`` bench, and the layout fault (a missing drain via) by LVS in the op-amp's own
       configuration. The model and the transistors move together under a circuit fault, so the
       model bench prints the op-amp's unity-gain frequency and DC gain that it took, bounded by
       the op-amp's budget (110 MHz and 60 dB), and a tail of five units instead of ten is caught
       there.
     - The ``[[fault]]`` entries ``miller_zero_short``, ``tail_half`` and the op-amp's
       ``layout_drain_via``; rows ``model_opamp_ugf`` and ``model_opamp_gain``.
   * - Letting a row met on the schematic go pending after extraction would weaken it.
     - serious
     - Every row is simulated with the extracted op-amp in all five positions and must still be met.
     - CI.
   * - Crossings run on the schematic op-amp miss the circuit that is signed off.
     - serious
     - The crossings were run after the op-amp went back into the filter.
     - The crossing records in the run records.
   * - The trim bank spanned exactly 25.00 % either way at tt and a little less at the cap corners,
       because the kit's cap corners scale a cmim's area term and not its edge term.
     - serious
     - Steps of Cnom/56 give 27.6 % either way, with C(14) and the synthesised values unchanged, and
       the trim script's law follows the bank.
     - Rows ``bank_range``, ``bank_step``, ``bank_monotonic`` and ``bank_law`` at the four corners.
   * - The locked counter rows read ``counter.failures`` and ``counter.unknown_outputs``, so both
       figures must come from one bench named ``counter``.
     - minor
     - One command bench runs the self-checking bench around the model and the Icarus reset test,
       and prints both figures.
     - Rows ``counter_bench`` and ``counter_reset``.
   * - A comparator delay-match row would guard nothing, because a count of both edges does not
       depend on the duty cycle. What matters is that each output phase outlasts a clock period.
     - minor
     - No delay-match row. The shorter output phase must stay above 150 ns at the fastest loop
       (2.8 MHz, the bcs case at code 14).
     - Row ``comparator_phase`` at the four corners.
   * - The datasheet's plots of the response at the four corners and of the noise density had no
       record to be drawn from.
     - minor
     - Both are long records (``make record-response`` and ``make record-noise``), kept in the run
       records, and the datasheet's plots are drawn from them.
     - The long records in the run records.
   * - The trim script scaled f3dB by the bank's law alone, so the prediction through the model
       moved by 1.0 to 1.1 % from code 0 to code 31 and reached 2.05 % at ss_hot, code 31, and
       -1.45 % at ff_cold, code 0.
     - serious
     - A fixed term X in f3dB ~ 1 / (bank(code) + X), fitted at tt on the transistors over all 32
       codes (X = -0.017848, within 0.02 % at every code; refitted to -0.020552 on the circuit with
       the 10 MHz network, within 0.01 %). That left ss_hot at 1.53 % and ff_cold at -1.47 %, and
       a term in the count, (count / 444)^0.033 on the 2 MHz prediction, brought every code at the
       four corners within 1 % of the model (third recorded attempt, run records); the four
       crossings, not used to choose it, hold within 1.04 %.
     - ``make record-trim-law`` (``trim_law.csv``), ``make record-trim-range`` (``trim_range.csv``),
       ``tests/trim.test`` (codes of the tt, bcs and wcs counts and the limits at codes 0 and 31
       under the new law, with the count term), the trim bench at the crossings.
   * - A start held high while rst_n was released opened a window at the first clock, because the
       counter's last-start flop reset to 0, so the datasheet asked the tester to keep start low
       through reset.
     - minor
     - start is edge-only: the flop now holds "start was low at the last clock" and resets to 0, so a
       window opens only after the counter has seen start low, and the datasheet says so.
     - ``model/counter_tb.sv`` case ``start_high_through_reset`` and the window after it (rows
       ``counter_bench``); the old counter fails that case.
   * - The locked stability rows said "each integrator" while the benches print the worst of the
       five, the figure the corners were worked on.
     - minor
     - The lock names the worst of the five integrators. The project's copy was refreshed from the
       lock, and ``signoff lock`` passes.
     - The ``lock`` check of ``signoff run``.
   * - The datasheet gave no DC offset.
     - minor
     - ``make record-offset`` runs 30 fixed-seed mismatch samples of the whole filter's operating
       point at tt in either mode, and the datasheet gives mean and sigma.
     - ``make record-offset`` and ``make record-offset MODE=10m`` (``offset.csv``).
   * - The op-amp's unity gain stood only 0.4 % over its row at ss_hot, so any change to the op-amp
       or its bias could break it.
     - minor
     - The op-amp is unchanged, and the 10 MHz bias moves only the gates of the sinks' mirrors, so
       the 2 MHz mode's sinks are the devices and voltages of before.
     - Rows ``unity_gain`` (op-amp configuration) and ``model_opamp_ugf`` at the four corners.
   * - With A = wt/s a ladder five times faster runs each integrator slow by eps = SumG/(C wt), up
       to 0.45 on INT1 at ss_hot. No lead resistor acts on it, and the count, made in the 2 MHz
       network, never sees it.
     - serious
     - Each integrator's branches are predistorted by (1 + eps_i) at tt, and in the 10 MHz mode the
       op-amps run from a constant-gm reference on an rppd, so wt follows the ladder's RC. The
       reference runs in both modes and has a start-up device.
     - Rows ``mode_ratio`` (4.96 to 5.01 at the four corners before CI), ``f3db_10m`` and
       ``prediction_10m``. The release rows in the 10 MHz mode show the reference's start-up from
       a supply ramp.
   * - The lag term (1 + Csum/C + Rlead SumG)/wt grows in the 10 MHz mode, and the branch switches
       add capacitance to every summing node, so the 2 MHz leads leave the band edge peaked.
     - serious
     - A lead segment for each integrator that the 2 MHz mode shorts. The branch switches have
       2 % Ron at ss_cold, and each branch is drawn shorter by its Ron at tt. With the 2 MHz leads
       alone the first cut peaked 1.3 dB, as the failure log records.
     - Rows ``attenuation_10m``, ``stability_dm_10m``, ``stability_cm_10m`` and ``f3db_10m``.
   * - prediction_10m and mode_ratio were tighter than their own allocations.
     - serious
     - prediction_10m is 5 % and mode_ratio 4.75 to 5.25, and f3db_10m stays at 8 %.
     - The rows as set in ``signoff/ladder.toml``.
   * - CI went past 30 minutes, because the trim bench already took 12.8 to 17.7 minutes a corner
       before any row of the 10 MHz mode was added.
     - serious
     - The trim bench's count was made cheaper first with its figures unchanged. Only the 10 MHz
       AC after trim stays inside it, and the 10 MHz tone, mode ratio, supply rejection and mode
       switch are short decks of their own. The count deck then took KLU, the supply-rejection
       decks a shorter window, the stability bench one mode a run, and the longest benches' rows
       the head of the configuration.
     - The CPU table in the run records and CI's time on a clean clone (28.0 minutes on commit
       e25dd86).
   * - A single-pole op-amp model measured into the 2 MHz load would miss 3 % in the 10 MHz mode.
     - serious
     - The model takes the op-amp into each mode's load, and the summing nodes with the branches on.
     - Row ``model_10m`` at the four corners.

Review of the drawing plan
--------------------------

The plan for drawing the core was read against the circuits, the sign-off configurations, the
layout script, the netlist reduction and the model bench before any of it was drawn, and the cases
below changed it. The repairs of the same work come after them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI had 2 to 3 minutes to spare, the configurations run one after another, and the networks'
       segments and dummies would enter the trim bench unmerged.
     - serious
     - The trim bench was timed at tt with net5 alone extracted, before the other four went into the
       filter (9.9 minutes against 9.5 with schematic networks, single runs beside other work). ``make extracted`` merges fingers, drops
       shorted dummy resistors and wiring capacitors under 0.1 fF, and every resistor is one piece.
       The bank and network configurations run short rows on their blocks alone.
     - The CPU table in the run records; CI's time on a clean clone.
   * - A net5 with only summing-node ports would wire the Ca53 bank to the summing node and leave V3
       feeding INT5 in test mode.
     - serious
     - f5p and f5n are ports of net5 and reach the test switches.
     - ``tests/ladder_netlist.test`` (ladder-1.1); the trim bench's prediction and start-up rows and
       ``testsw_loop`` at the four corners.
   * - Cutting a resistor into 20 um units adds a pair of heads each, 1.05 to 1.29 % high against a
       0.5 % row, and a branch is too short to share a unit with its main resistor.
     - serious
     - Every resistor is one straight piece with its own heads, and each branch is drawn beside its
       main resistor; the lengths come from the generator with the heads of that piece.
     - Row ``network_resistance`` at tt (0.11 % worst); ``network_branch_ratio`` at the four corners.
   * - The 10 MHz faults patch ladder lines that move into the networks, and a schematic-only patch
       no longer reaches a bench that simulates the extraction.
     - serious
     - Each patches ``circuits/network.spice``, from which the layout script draws, and builds
       with ``make gds extracted``.
     - Both ``[[fault]]`` entries; ``tests/ladder_netlist.test`` (ladder-2.1, every patch applies).
   * - The model bench read the ladder's instances, which the regroup removes, and a flat
       extraction keeps only labelled names.
     - serious
     - The model bench reads the networks' fixed sizes, takes each bank from a run of the networks in
       the netlist that signoff hands it and the labelled nets' wiring from that netlist; the
       summing, lead and bank nodes are labelled.
     - Rows ``model``, ``model_10m``, ``model_opamp_ugf`` and ``model_opamp_gain`` at the four
       corners; ``tests/model.test`` (model-5.1, 5.2).
   * - The constant-gm devices cannot share a well, since xmr1's body is vdd and xmr2's is its source.
     - minor
     - Side by side in the same orientation, xmr1 in a well on vdd and xmr2 in a well on rs
       (``layout/bias.py``).
     - The bias's DRC and LVS (``signoff/bias.toml``).
   * - The MIM orientation is no layout-only choice, since LVS takes the top plate first.
     - minor
     - The generator writes the orientation and the layout script reads it: c0's bottom plate on a,
       the units' top plates on a.
     - The banks' and networks' LVS (``signoff/capbank.toml``, ``signoff/network.toml``).
   * - opamp_ol10 and bias_modes stood in the filter's configuration with no row, so the 10 MHz
       bias's tracking was shown only by hand.
     - minor
     - Row ``tracking_10m`` in the op-amp's configuration (wt R C within 10 % of its tt value of
       21.83); bias_modes went to ``make bias-modes`` until the bias was drawn, and now gives the
       bias's own rows (``benches/bias_alone.sp`` in ``signoff/bias.toml``).
     - Row ``tracking_10m`` at the four corners; the eleven rows of ``signoff/bias.toml``.
   * - The count term of the trim law was an exponent weighed on corner runs with no cause named.
     - minor
     - Its cause is named (the op-amps' excess phase against the ladder's speed while iref sets wt),
       K, the fixed term and K10 are refitted at tt on the drawn circuit, and the exponent, which
       tt cannot fit, is checked at the crossings.
     - Rows ``prediction`` and ``prediction_10m``; the trim bench at the crossings.
   * - The branch switches' Ron budget came from the test switches (8.6 kOhm um at ss_cold), but
       the drawn branches read 10.9 kOhm um, and main against branch moved 2.62 % at the
       ss_cold_bcs crossing against 2 %.
     - serious
     - The switches are sized for 1.5 % of their branch at ss_cold on the measured figure, and the
       lead segments of INT1 to INT4, ft10, K, K10 and X were refitted at tt (design notes, "Refit
       on the drawn circuit").
     - Row ``network_branch_ratio`` at the four corners (1.08 % worst) and at the ss_cold_bcs
       crossing (1.66 %); rows ``stability_dm_10m`` and ``mode_ratio`` at the four corners.
   * - With the networks drawn CI took 52.9 minutes, over its 30-minute aim.
     - serious
     - The stability bench solves its operating point once, the test-switch loop runs as two
       decks, the op-amp rows that the planted op-amp fault reruns come from a deck of their own,
       and the smaller configurations run beside the filter on two cores.
     - The CPU table in the run records (21.3 minutes on a clean clone of df897dc).
   * - The 10 MHz margins were claimed at the trimmed code, but at ff_cold's code 26 INT5's
       differential margin is under 60 deg.
     - minor
     - README and datasheet state code 14 and the miss.
     - None; the stability bench holds code 14.
