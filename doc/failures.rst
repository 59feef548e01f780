Failure log
===========

Each entry is a failure met while the design was built, with its cause and the fix that went in.

Op-amp and bias
---------------

DC gain of 49 dB in the first op-amp
   The sg13_lv NMOS reaches a gm/gds of only 20 to 30 near 0.4 V of Vds, and the filter loads each
   output with about 10 kOhm. Both sides of the first stage were cascoded and the second-stage NMOS
   was lengthened to 0.4 um, which gives 69.8 dB at tt and 67.9 dB at ss_hot (``opamp_ol``).

INT5 phase margin of 51.5 deg with a 0.33 kOhm Miller zero resistor
   The 2 pF ADC load and INT5's low feedback factor put the second pole too close. The zero resistor
   went to 0.97 kOhm with 1.18 pF, for at least 63.5 deg at every corner. A larger resistor moves the
   worst case to INT3.

Common-mode margin read 10 deg too high
   Injecting the test signal at the vcm pin overstated the CM loop margin, because the CMFB tail
   cannot follow vcm at high frequency. The loop is now broken at a 1 kOhm resistor between the
   sense node and the CMFB gate, with current injected at each end.

Outputs latched high after a start from vss at ss_cold
   With the outputs and virtual grounds near vdd, the PMOS input pairs were off and nothing pulled
   the first stage up. Small PMOS devices gated by vcm beside each input device keep the first stage
   biased, and every case of the ``release`` bench now recovers within 0.2 us.

MOS hold switches in the release bench could not hold the outputs at vdd
   The start-up devices turn the second stage fully on, so 100 um switches held the outputs at only
   0.46 V. The bench holds them through 1 Ohm switches driven by sources with 10 ns edges.

Starved PMOS reference branch at ss_cold
   A 10 kOhm cascode resistor (or a long NMOS cascode in the sink) left the PMOS reference branch's
   sink out of saturation at ss_cold. The resistor went back to 7.5 kOhm with 8/0.5 um devices.

Half again as much bias made the op-amp slower
   The 10 MHz mode's plan asked for 1.5 times the 2 MHz mode's sink current. With ideal sinks into
   the INT5 load the extracted op-amp's unity-gain frequency peaks near 24 uA (164 MHz at tt,
   124 MHz at ss_hot) and at 30 uA falls to 128 MHz with 57 dB at tt: its cascode gate is ib/4
   into 40 kOhm, so the input pair's drain rises with the bias faster than its source, and the pair
   runs out of drain-source voltage (0.08 V at 30 uA). The op-amp is signed off, so the
   constant-gm reference sets 22.0 uA at tt, where ss_hot still lies below its peak and tracks,
   and neither the reference nor the fallback boost can buy the wt that the plan expected.

Constant-gm reference with its diode on the wrong device
   A version with the diode on the device that carries the rppd, and the other device feeding
   the mirror, settled at 2.6 uA with the start-up device half on at tt and ran to 96 uA at
   ff_cold. Its loop gain at the operating point is 1 + gm R, so that point is unstable. The diode
   is on the device without the rppd, where the loop gain is 1 / (1 + gm R).

A start-up check that could not fail
   In every supply ramp the reference started at the same moment with and without its start-up
   device, even with a 1 ms ramp: in weak inversion its loop gain is the width ratio, 4, so the
   zero state is unstable in the model. The start-up is now shown against 0.5 uA drawn from the
   reference's diode node: without it the reference stays at 0.25 nA at ss_cold, with it it starts.

Open-loop AC at ss_hot that depended on unrelated elements
   With the 1 F coupling capacitors of ``opamp_load.spice``, the gain of the op-amp on an ideal
   20 uA sink rose to 110 dB at 300 MHz at ss_hot, and its unity-gain frequency read 97.2 MHz in
   one deck and 111.9 MHz after a resistor elsewhere was added; the same measure of the unchanged
   2 MHz bias in a deck of its own found no crossing at tt and ss_cold. The sparse solver's pivots
   are the cause: ``.options pivrel=0.1`` (or 1 mF coupling) gives 111.9 MHz whatever else is in the
   deck. The new ``opamp_ol10`` uses 1 mF, pivrel 0.1 and the gain against the op-amp's own input.
   ``opamp_load.spice`` keeps its method, since the rows that read it (``model_opamp_ugf``,
   ``unity_gain``) are signed off on it; ``opamp_ol`` still gives 110.42 MHz at ss_hot with the new
   bias, but the model bench's block deck should be checked once the ladder wires the new bias.

Trim bank, test switches and comparator
---------------------------------------

Wide spread of the test-loop amplitude
   The first limiter, a PMOS with its well on its own output and its gate on half the opposite
   output, set 0.059 V per side at ff, 27 C and 0.21 V at ss_cold, because its onset followed the
   PMOS threshold. Its well now sits on the opposite output (forward body bias that grows with the
   swing) and its gate on 0.82 of it, which narrows the spread to 0.076 to 0.195 V per side. This is
   still wider than the 0.10 to 0.15 V that was aimed for, and stays inside the linear swing.

Unequal comparator delays
   With the gain-stage NMOS at exactly twice the load's width, the stage tripped early on a falling
   input and the delays were 5.1 and 3.5 ns. A 2.75 um device gives 3.77 and 3.68 ns at tt. The gain
   stage later went, because the comparator must be a differential pair into two inverters (next
   entries).

Parked comparator drew 51 uA
   With the gain stage gone, the parking device pulls the pair's output high. That node then acted
   as the source of the inn device, and current ran backwards through the pair into the mirror. An
   NMOS under the mirror now opens with the pull-up, and the idle current is 0.2 to 1.7 nA
   (``comparator_tran`` at the four corners, schematic).

Inverter threshold far from the mirror's balance point
   A 1 um NMOS over a 2 um PMOS first inverter tripped well above the level at which the mirror
   balances, so at ff_cold the rise came 7.5 ns late and the fall 3.8 ns early, and the shorter output
   phase at 2.8 MHz was 167 ns. An NMOS of 4 um over a PMOS of 0.5 um gives 3.5 and 2.3 ns and at
   least 176.8 ns at every corner.

Pull of the limiter read against a limited loop
   The tester's 0.1 V kick starts the loop near its final amplitude, so the first periods that the
   loop bench took as the linear reference were already limited and the pull read near zero by
   construction. The bench now compares against a second copy of the loop started with a 5 mV kick,
   which stays far below the limiter's onset.

``>`` in an ngspice control section redirects output
   ``let x = a > b`` wrote files named after its operands and made the comparator bench's chatter
   count meaningless. The benches use ``gt`` and ``lt``.

Loop bench measures
   ``.meas ... when par('...')`` failed with "no such vector", and ``.param`` values are not seen
   inside ``.control``. The loop bench measures in the control section from B-source nodes, and its
   frequency window was widened to 13 us so that 20 periods at 1.86 MHz (ss_cold) fit.

Layout and extraction
---------------------

PMOS fingers of 40 um drew a tenth of the current
   The first layout had 68 fingers of up to 40 um, and ``opamp_ol`` drew 0.243 mA instead of
   2.45 mA, on the schematic too. The kit's PMOS model loses current per width on fingers wider
   than about 14 um (1.75 uA/um at 14 um, 1.17 at 20 um and 0.07 at 40 um, single fingers at tt).
   PMOS fingers are now 16 um or less, with one finger width across each mirror.

DRC errors on via3 landings and the bus
   162 V3.c1 errors and one M4.b error, because the Metal3 columns ended at the via3 centre and the
   vdd and vss tracks were 0.2 um apart. Each column now runs 0.2 um past its via and the bus pitch
   is 1.3 um.

Unity-gain frequency of 108.8 MHz at ss_hot, extracted
   The new fingering cost about 3 MHz on the schematic, and wiring and junctions about 2 more. The
   wells and tracks were reordered, drains are taken at the finger tops and the pair and cascodes
   use 10 um fingers, which gives 110.4 MHz against the 110 MHz floor.

Trim bench over 40 minutes with the extracted op-amp
   Magic gives each of the 141 fingers a device of its own, and the count deck alone ran past the
   bench's 40-minute time-out at tt. Merging the fingers of each transistor was not enough: the
   ``stability`` bench still took 4 min 46 s against 32 s on the schematic. About 150 wiring
   capacitors under 0.1 fF, 0.5 % of the 1063 fF in all, made the operating point and every
   analysis several times slower. ``layout/reduce_netlist.tcl`` merges the fingers and leaves
   those capacitors out, and the benches simulate its netlist. The ``stability`` bench then takes
   49 s and the trim bench 15.6 minutes at tt.

Counter and trim
----------------

A missing counter image passed silently
   When ``counter.vvp`` is missing, ngspice exits 0 and only warns ("mismatched XSPICE/co-simulator
   input counts: 4/0"), and the count reads 0. The counter test and the trim bench search the log
   for that message and for any error, and require every figure.

A control vector named ``ready`` printed four values
   It collides with the digital node of the same name. The vector was renamed ``ready_end``.

Count fell to 443 when the tester's clock became digital
   With the clock, reset and start as XSPICE events and the old 10 ns maximum step, the trim
   bench counted 443 at tt instead of 444. The old analog clock's breakpoints, four every 100 ns,
   had been keeping the time steps short; without them the loop's steps grew to about 5 ns, and
   Gear-2 ran the 2.2 MHz loop a further 2.8e-4 slow, which moved the edge at the window's end
   35 ns later, past the counter's last sampling edge. The count deck now holds the step to 4 ns,
   which leaves the loop 0.90e-3 slow against a converged run (0.5 ns steps) where the old deck's
   was 1.20e-3 slow, and counts 444 again (run records, CPU table).

Trim constant from the prototype
   With K = 0.883 from sqrt(L4 C5*) the first whole-circuit run at tt counted 444, chose code 13
   and measured 2.028 MHz against a prediction of 1.993 MHz (1.7 %), because the op-amps' excess
   phase moves the loop and the filter apart. K was refitted to 0.898 from that run, and the trim
   tests were recomputed for it.

Benches and measurements
------------------------

A failed sign-off counted as passed in make test
   The test target piped ``signoff run`` into ``tee`` without ``pipefail``, so the pipe's status was
   tee's and a run that ended SIGNOFF FAIL would still have been counted as passed. The recipe now
   sets ``pipefail``, and it calls the layout rule script directly instead of a recursive make, which
   ``make -n test`` had run in full.

Stability operating point from zero at ss_cold
   With the five integrators in one deck, gmin and source stepping failed in 10 of the 20 AC runs at
   ss_cold, and ngspice fell back to a transient operating point without saying so in the figures.
   The outputs and summing nodes now start near vcm (0.4 V).

Whole-filter release held its own supply down
   Holding the ten outputs of a whole filter at its own vdd drew about 0.18 A through the supply's
   1 Ohm and brought vdd down to 1.02 V. The high hold rail now sits ahead of the 1 Ohm.

Vectors made after an analysis belong to its plot
   A control loop that ran one AC analysis for each trim code could not read its own results after
   the second analysis, because ``let`` writes into the plot that is current. The bank bench keeps
   its results in the ``const`` plot and reads each analysis through ``$curplot``.

Transients ran twice in batch mode
   ngspice in batch mode runs a deck's ``.tran`` card and then the control section's ``run`` again,
   and the second pass failed its parameter measures. The analyses now live in the control section
   only.

THD read 0.15 dB wrong on a known signal
   Rounding put the last sample a hair past the end of the whole-period window, so the correlation
   covered one step less than whole periods and the fundamental leaked into the harmonics. The window
   now keeps samples within a millionth of a period of either end.

Differential margin under 60 deg at the code that ff_cold trims to
   The stability bench holds every network's trim pins at code 14, but ff_cold's count trims to
   code 26, whose larger banks cost phase at each loop's crossover. With the pins at code 26 in a
   copy of the deck (``signoff sim`` at ff_cold, commit 3bfe1af, extracted, once per mode outside
   CI) the worst differential margin is 59.10 deg (INT3) in the 2 MHz mode, against 62.08 deg at
   code 14, and 57.49 deg (INT5) in the 10 MHz mode, against 60.79 deg, where INT5's crossover
   moves from 86.2 to 87.6 MHz. Not mended yet: the bench is to run at each corner's trimmed code,
   and the compensation to hold 60 deg there.

Model, counter flow and records
-------------------------------

Block-run figures split by ngspice's notes
   At ss_hot the block runs needed gmin stepping, and ngspice's note about it landed in the middle
   of a figure line, because stdout and stderr shared one log file. The command benches now write
   ngspice's stderr to a file of its own and search both for errors.

Tail fault refused by the extraction's LVS
   The first version of the tail fault tied the second tail half's drain to vdd in the layout only,
   and ``signoff extract`` stops on an LVS mismatch before it extracts. The patch now ties that half
   off in the schematic too, as a designer who meant it would, so the extraction runs and the op-amp
   loses half its tail current.

First-order test of the -3 dB meter 0.25 % off
   The meter takes the gain against 100 kHz, where a 1.99 MHz first-order section is already
   0.011 dB down, so its -3.0103 dB point lies 0.25 % above the corner frequency. The test now
   expects fc sqrt(1 + 2 (100 kHz / fc)^2), which the meter meets within 0.01 %.

Trim-range record read the trim script's message as the code
   The record took the trim script's stderr with its stdout, so the code read "14" followed by the
   script's message. Its stderr now goes to a log of its own and the code must be a whole number.

Trim-law fit fell back to a transient operating point at code 13
   The first run of ``make record-trim-law`` used the model bench's filter deck at every code, and
   at tt and code 13 dynamic gmin, true gmin and source stepping all failed from zero, so ngspice
   found the operating point only through its transient fallback, which the bench refuses. The
   fit's deck now starts the outputs, the integrator outputs and the summing nodes near vcm with
   ``.nodeset``, as the stability bench does, and every code converges by gmin stepping (code 13
   gave the same f3dB to six digits either way). The offset deck starts the same way.

Trim prediction through the model stays above 1 % at ss_hot
   The fixed term of the trim law was meant to bring the prediction within 1 % of the model at every
   code and corner. It took the slope out (under 0.07 % from code 0 to 31 at tt, ss_hot and
   ff_cold), but at ss_hot the prediction is 1.60 % off already at code 14, where the law is 1 for
   any term: the count is taken at 27 C, the filter's f3dB falls 1.36 % from ss_cold to ss_hot, and
   the model counts 369 where the transistors count 367. No law of the code alone can reach it; it
   stays within the prediction row's 3 %, and is recorded in the run records. A term in the count
   later brought it within 1 % (see "Trim-range record over 1 % at ss_hot and ff_cold after the
   model changed" below).

Hand arithmetic of the 10 MHz trim tests picked the farther code
   For count 549 at 10 MHz the first test expected code 27 (9.921 MHz, -0.79 %) though code 26
   (10.072 MHz, +0.72 %) lies nearer, and the script rightly printed 26. The test expects 26, and a
   TARGET off the design ratio (9.8 MHz, code 15) was added so that a test tells the 10 MHz mode's
   arithmetic from the 2 MHz mode's.

Counter flow added 101 hold buffers
   A 0.5 ns clock uncertainty that also applied to hold, plus a 0.2 ns hold margin, made the stock
   flow's repair add 101 buffers. The SDC now gives 0.5 ns for setup and 0.1 ns for hold with a
   0.1 ns hold margin, and the routed counter has 27 repair buffers.

No slack for each corner in the stock flow's reports
   The finish report gives one merged setup figure, and this OpenSTA's ``report_worst_slack`` takes
   no corner. A hook after the final report writes ``report_checks`` for each corner, and the flow
   bench takes the worst of both.

Noise density record found no spectrum
   Right after ``noise`` the current plot is ``noise2``, which holds only the integrated figures, so
   ``wrdata`` of ``onoise_spectrum`` found nothing. The bench now writes
   ``noise1.onoise_spectrum``.

Noise record refused a sweep that stops short of 2 MHz
   ngspice's ``.noise`` sweep ends at 1.995 MHz, the last grid point below the stop frequency, while
   the AC sweep reaches its stop. The record's collector now asks for at least 1.9 MHz.

Notch depth from a parabola was meaningless
   On a synthetic response the vertex of a parabola through three grid points gave a depth far
   below the true one. The depth now comes from the deepest grid point, and only the notch
   frequency from the parabola.

Response record's collector missing after a rename
   The collector script was renamed while the four-corner trim run of ``make record-response`` was
   running, so the target's second step failed. The collector was run by hand on the same run
   folder, and the target names the new script.

Model's -3 dB search lost the crossing at ff_cold, code 0
   The trim-range record's first run stopped at ff_cold, because bcs passives at code 0 put the
   model's f3dB at 3.35 MHz, above the meter's bracket of 1 to 3 MHz, and the meter rightly refused
   to report a figure. The bracket is now 0.8 to 4 MHz, which holds f3dB at every code and corner
   while the response stays far below -3 dB up to 4 MHz.

10 MHz mode
-----------

Passband peaking of 1.3 dB in the first 10 MHz network
   The first cut kept the 2 MHz mode's lead resistors, less a little for INT2 to INT4, and peaked
   1.3 dB at 7.5 MHz (tt, ``mode_ratio``'s deck with the AC sweep of both modes). The peaking did
   not move with the predistortion, so it was phase, not gain. Inside the filter the op-amps'
   unity gain read 111 MHz into the 10 MHz mode's loads, against 139 MHz into the 2 MHz load, and
   the branch switches add up to 1 pF on a summing node, so the lag term about doubles. Each
   integrator now has a lead segment of its own that the 2 MHz mode shorts, which brings every
   lead to about twice the 2 MHz value. The 10 MHz response at tt then lies within 0.03 dB of the
   2 MHz response scaled by five up to 0.9 f3dB.

Operating point of the 10 MHz mode failed at ff_cold
   Gmin and source stepping both failed, and the transient fallback stopped on a time step too
   small. The bench frame now gives the ten outputs and ten summing nodes a nodeset at 0.4 V, after
   which source stepping converges at every corner.

Planted branch gate on the wrong polarity slipped past the mode ratio
   With both R21 branches switched by en10b, the 2 MHz mode gains a branch and the 10 MHz mode
   loses one, and ``mode_ratio``'s deck gave a ratio of 4.83 at tt, inside 4.75 to 5.25, because
   both modes' f3dB moved down together. The passband gain moved to +4.4 dB and -9.9 dB. The
   fault stays, and the short deck's passband gain in the 10 MHz mode is now a row of its own
   (``mode_gain_10m``), which catches it. A branch pair left out (R34) moves the ratio to 3.87 at
   tt, and ``mode_ratio`` catches that one.
Model bench stopped on the bias block's new ports
   Since the 10 MHz first cut the bias block has bw10, en10 and en10b, while
   ``benches/opamp_load.spice`` still gave it the old port list, so ngspice stopped on too few
   nodes and the model bench (and ``opamp_ol``) gave no figure at all. The load deck now ties bw10
   low and gives en10 and en10b nodes of their own.

Extra elements moved the op-amp's unity-gain figure
   The first 10 MHz block runs sat in the same deck as the op-amp's open loop into the INT5 load,
   and its unity-gain frequency at tt read 126.4 MHz instead of 149.6 MHz. The 1 kH and 1 F of that
   loop lose accuracy in a larger matrix (with 1 H and 1 mF the gain at 150 MHz stayed at -0.02 dB
   with or without the extra elements). The new runs are decks of their own, and the old deck is unchanged,
   which matters because ``model_opamp_ugf`` has almost no margin at ss_hot.

Test switches measured single-ended
   Driving one side of the test switches gave a real part of 1/17.63 kOhm at 10 MHz against
   1/17.91 kOhm at DC, because the signal reached the switches' shared gate, whose inverter is weak.
   Driven differentially, as in the filter, the resistance stays at 17.91 kOhm and the capacitance
   reads 397 fF, so the node deck drives them differentially.

A model of 30 states ran four times slower
   Giving every op-amp its zero, second pole and output impedance in both modes made each step
   cost four times as much (20 s against 5 s for 20,000 steps in test mode), and the counter's
   testbench would have run about four times as long. The 2 MHz and test modes kept their 15
   states, where the extra detail moved f3dB by under 0.05 %, and the 10 MHz mode alone has 35.

Bank's switch side lumped into the summing node
   With the integrating bank's own capacitance (136 to 457 fF at tt) put on the summing node, the
   10 MHz f3dB at tt came out 0.6 % high; placed between bank and lead segment, where it is, it came
   out 0.1 % high (Python check on the tt block runs). It is now a node of its own.

``solve`` is a keyword
   Icarus refused the model's task ``solve``, a SystemVerilog keyword from constraint blocks. It is
   called ``substitute``.

10 MHz operating point at ss_cold fell into a dead state on the bias stand-in
   At ss_cold the frame's nodesets make gmin and source stepping fail in the 10 MHz mode, and the
   transient fallback ends with vcm, the outputs and en10 near 0 V, a gain of -24.6 dB and an
   f3dB of 0.31 MHz. ``mode_ratio`` at ss_cold reads 0.187 on today's design for the same reason.
   We tried nodesets of 0.42 and 0.44 V and on the outputs or the summing nodes alone (all fell
   back), an ``alter`` of bw10 from the 2 MHz operating point (fell back), and a DC sweep of bw10
   from 0 to 1, which reached the right point but the AC analysis after it solves again from the
   start. Without the nodesets source stepping converges at ss_cold (7.852 MHz), but ff_cold then
   needs the transient fallback. The model bench refuses that fallback in the 10 MHz deck and
   printed no 10 MHz error at ss_cold. This was on the plain bias boost that stood in for the
   reference. With the constant-gm reference the same nodesets converge at every corner, and the
   model bench's 10 MHz deck at ss_cold gives 8.2095 MHz on the transistors (model within 0.31 %).

Op-amp open loop read numerical noise at ss_cold after the bias block grew
   With the constant-gm reference in the bias block, the model bench's open loop of the op-amp
   (DC feedback through 1 kH, signal through 1 F) gave a gain that rose again above 1 MHz to
   135 dB at ss_cold, so no unity-gain crossing was found, and the 10 MHz op-amp fit failed at
   ff_cold. The matrix is badly conditioned by those elements, and the default pivot threshold
   picked poor pivots. The load deck and the 10 MHz op-amp deck now set pivrel = 0.1, which gives
   198.5 MHz at ss_cold as before and leaves the op-amp configuration's rows unchanged (110.42 MHz
   and 67.36 dB at ss_hot).

Trim-range record over 1 % at ss_hot and ff_cold after the model changed
   The repair of the trim law aimed at a prediction within 1 % of the model over the whole bank at
   the four corners. Its first record met that at three corners (ss_hot stayed at 1.6 % from the
   count's 27 C). After the model gained the test switches' and banks' capacitance on its summing
   nodes, ``make record-trim-range`` gave -1.57 % at ff_cold, code 0, as well. The model agrees with
   the transistors there (1.22 % against 1.25 % at code 26), so the fixed term fitted at tt does not
   follow the fast corner. Not fixed; the prediction row (3 %) is met at every corner.
   A second attempt refitted X at tt on the transistors with the 10 MHz network (-0.020552), which
   brought tt within 0.23 % but left ss_hot at 1.53 % and ff_cold at -1.47 %. A process term
   (count / 444)^b, weighed by arithmetic (run records, "Trim over the bank through the model"),
   would hold the model and the transistors' four corners within 1 % for b of 0.030 to 0.036, but
   only through the sign-off corners' pairing of slow passives with slow transistors, and it would
   be fitted on the points that check it. It was not taken into the script.
   The crossing run that followed (trim bench at ff_hot_low, ss_hot_bcs, ff_wcs and ss_cold_bcs,
   commit a07e0a4) answered that objection: at ss_cold_bcs, slow transistors with bcs passives,
   the count was 545 and the filter ran 1.45 % faster than predicted, as at ff_cold, so the error
   follows the passives and the count, not the transistors. The third attempt took the term with
   b = 0.033, the value weighed before the crossings, into the 2 MHz prediction. ``make
   record-trim-range`` then gave -0.23 to +0.01 % at tt, -0.43 to -0.14 % at ss_cold, +0.68 to
   +0.92 % at ss_hot and -0.79 to -0.57 % at ff_cold: within 1 % at the four corners. Met.

Trim bench's filter fell back to a transient operating point at ss_cold, code 4
   With the count term the ss corners' count of 367 trims to code 4, and the trim bench at
   ss_cold stopped: the 2 MHz operating point failed gmin and source stepping and fell back to a
   transient one, in a state with a passband gain of -24.6 dB, while the 10 MHz mode's converged.
   Code 5 converged, and code 4 differs from it only in bank bit 0. The default solver, KLU,
   pivrel = 0.1 and a nodeset of every bank's switched plates near vcm all gave the same fallback.
   The filter deck now sets ``rshunt = 1e12`` (1 TOhm from every node to ground), and source
   stepping finds the operating point; at code 5 it moved f3dB by 0.0005 % and the 10 MHz f3dB
   by 0.0012 %. To tell the fallback's state from a latch of the circuit, the release deck was run
   once at ss_cold in a copy with its trim pins at code 4 (``signoff sim signoff/ladder.toml release
   --corner ss_cold``, schematic blocks with the extracted op-amp): from the supply ramp, from either
   rail and after a late iref every output settled at vcm within 0.18 us in both modes, so the
   wrong state belongs to the fallback and not to the circuit.

CI 15 seconds over its 30 minutes after the CPU work
   The clean-clone CI run of commit 80b3522 took 30 min 15 s (200 passed, 0 failed). Signoff
   starts each bench at its first row, and the test-switch loop's rows stood last in the
   configuration, so its four runs of 4.5 to 6.4 minutes started at 16 minutes, after most of the
   trim bench, and the rows took 20.6 minutes. The project's rows of the longest benches now stand
   first; the run of commit e25dd86 took 28 min 2 s with every figure the same.

The drawn networks and banks
----------------------------

Operating point singular with a unit's top plate on its switch node
   The first fixed banks put every cmim's top plate (the kit's first terminal, behind its 55 mOhm
   plate resistor) on the summing side. A unit's switch node n then hung on that resistor alone
   while its switch was off, and the filter's operating point at tt went singular, failed gmin and
   source stepping, and fell back to a transient one with the supply at zero (``mode_ratio`` gave a
   gain of -18.6 dB). The units' top plates went back on a; c0, which sits on b and never floats,
   kept its bottom plate on a.

Bank law 0.56 % off on the first extracted banks
   Magic finds couplings beside the kit's cap model: a to b along c0's edge, a to n along each
   unit's, and b to n along each switch's strips, which an off switch adds to the fixed part. In
   ``signoff run signoff/capbank.toml`` the law missed 0.5 % at tt (0.53 %) and ff_cold (0.56 %),
   worst in capbank_a13, where the couplings are 2.3 % of Cnom. The generator now sizes every
   plate for them (48 aF/um, 27 aF/um, 0.11 fF/um of switch plus 0.1 fF), and the law holds within
   0.30 %.

Integrating banks of INT1 and INT5 0.55 % high in their networks
   The network bench found capbank_c1 and capbank_c5 0.55 % and 0.49 % above the derivation at tt,
   although the cells alone were within 0.01 %. The off 10 MHz branch of each integrator's own loss
   resistor (R11, R55) couples its output to the summing node through the switch's strips, 11 to
   12 fF in parallel with the bank. Their fixed parts are now smaller by that coupling, and every
   bank lies within 0.34 % of the derivation.

Model 1.23 % off after the networks were drawn
   The model bench took its banks from the bank cells alone, which the coupling fix above had made
   smaller than the banks that the networks hold, and the model ran 1.2 % fast at tt. It now takes
   each bank from a run of the networks in the netlist that signoff hands it, which brought the
   error to 0.73 % (``signoff sim signoff/ladder.toml model --corner tt`` on commit 58de2ad). The
   rest is not traced; the l-node capacitance and the off branches' couplings from other outputs
   into each summing node are not in the model.

Network layout: lead nodes shorted to en10, a stale bank in net5
   In the first drawing of net1 the via stack on the 5.935 um lead resistor's head overlapped the
   en10 track, and LVS found l1p and l1n on en10; en10 now runs above the tallest lead part. net5's
   extraction once failed on its cmim areas because ``circuits/capbank.spice`` had been regenerated
   after the GDS was built; the network GDS rule now depends on the bank netlist.

A planted branch fault stopped applying, then failed LVS
   Refitting ft10 rewrote the branch lengths in ``circuits/network.spice``, and both 10 MHz fault
   patches no longer applied; ``tests/ladder_netlist.test`` now checks that every patch applies.
   With the R34 branches left out, the layout script also dropped the R34 pair, since it grouped a
   main pair by its branch, and the extraction no longer matched the netlist. A main pair with no
   branch is now drawn on its own, and the fault's layout passes DRC and LVS.

Branch-to-main ratio 2.62 % at the ss_cold_bcs crossing
   The branch switches were sized for 2 % Ron at ss_cold from the test switches' 8.6 kOhm um.
   The drawn branches read 10.9 kOhm um there (6.2 times tt, from the branch's scale against its
   main resistor in ``signoff sim signoff/network.toml network``), and with slow cold transistors
   and low bcs resistors Ron is a larger share still: ``network_branch_ratio`` gave 2.62 % against
   2 % at ss_cold_bcs (``make crossings`` on commit 805ade0) and 1.85 % at ss_cold. The switches
   are now sized for 1.5 % at ss_cold on the measured 10.9 kOhm um, 1.69 times wider (114 to
   210 um), which gave 1.66 % at ss_cold_bcs (``signoff sim benches/crossings_networks.toml
   network --corner ss_cold_bcs``, extracted networks). Their capacitance on the summing nodes
   then needed a refit, in three tries, each at tt and at ff_cold with ``signoff sim``:

   - ft10 alone, 274 to 333 MHz, brought the mode ratio from 5.042 back to 5.002, but the 10 MHz
     response left the 2 MHz response scaled in frequency by 0.134 dB below f3dB (0.043 dB
     before): the extra lag peaks the band edge, which no speed term undoes.
   - Each lead segment lengthened by its added capacitance, dCsum / (wt C^2) with 3 fF per um of
     switch and the in-filter 146 MHz (393, 88, 58, 89, 242 to 513, 99, 65, 104, 322 Ohm), gave
     0.024 dB and 4.9997 at ft10 268 MHz, but stability_dm_10m fell to 59.40 deg at ff_cold
     (limit 60): INT5's lead raises its feedback at high frequency, 0.02 deg per Ohm.
   - INT5's segment kept at 242 Ohm and the other four lengthened, with ft10 at 278 MHz: mode
     ratio 5.0002 and 0.036 dB at tt, stability_dm_10m 61.01 deg at ff_cold (61.27 before).
     This is the circuit now.

Test-switch loop past 30 minutes at the ff_wcs crossing
   With the drawn networks in the loop the deck's operating point needed source stepping, and every
   transient step then cost twelve times the tt run's (92 s for the first microsecond against
   7.8 s), because the default pivot threshold left the matrix reordered at every step; signoff
   stopped the run at 30 minutes. ``benches/testsw_loop.sp`` now sets ``pivrel=0.1``, which took
   the first microsecond to 8.6 s, and the four sign-off corners give the same figures as before.

Mode ratio 0.19 at the ss_cold_bcs crossing
   The 10 MHz operating point of ``mode_ratio`` failed gmin and source stepping on the drawn
   networks and fell back to a transient one, in a state with -29.7 dB of passband gain. The deck
   now sets ``rshunt = 1e12`` as the trim bench's filter deck does, and gives 5.020 there and 4.960
   to 5.001 at the sign-off corners.

CI at 52.9 minutes with the networks drawn
   The clean-clone run of commit 9b3b2cd passed (231 passed, 0 failed) but took 52.9 minutes, over
   the 30-minute aim. The stability deck carries seventeen extracted networks and solves its
   operating point again before each of its twenty AC sweeps, and the fault ``miller_zero_short``
   reruns it at four corners one after another (23.2 minutes). The stability bench now solves the
   operating point once and hands it to its sweeps as nodesets, with the differential injections
   of all five integrators in one pair of sweeps (1.3 minutes for both modes at tt against about
   9), and the test-switch bench runs its large-signal loop and its small-signal copy as two decks
   (4.7 minutes at tt against 11.1). The next two entries finish the work.

A planted fault's build lost the kit's PCell module
   In the clean-clone CI run of commit 3dc65ea the fault ``miller_zero_short`` failed in its
   build: KLayout stopped on a FileNotFoundError for ``/tmp/via_stack_code_pre.py`` while drawing
   the op-amp. The kit's PCell library writes each preprocessed module to one fixed name in the
   temporary folder and deletes it once loaded, and signoff starts the faults' builds at the same
   moment. Every KLayout run of the Makefile now has a temporary folder of its own under
   ``build/tmp``.

CI at 38.8 minutes after the branch switches were widened
   The same run took 38.8 minutes. The trim bench took 17.5 to 22.5 minutes a corner against 10.0
   to 13.5 in the run of 9b3b2cd. The widened switches did not cause it, since the first 16 us of
   the count deck took 83 s on the old circuit and 86 s on the new one alone (and 92 to 120 s with
   eight copies at once). The smaller configurations had started beside the filter, each on all
   eight cores, so the count decks shared the machine with two to three times as many runs in
   their first minutes. The fault ``tail_half`` reran the whole model bench at each corner, 3.5 to
   6 minutes with the halved op-amp, and set the fault phase at 10.4 minutes. The 10 MHz supply
   rejection and loop margins, started last, ran 2.5 minutes past every other row. Now the
   op-amp's rows come from the model's block deck as a bench of their own (10 s a corner, same
   figures), the smaller configurations run on two cores beside the filter, and the 10 MHz rows
   that ran last lead the filter's own rows. The clean-clone run of commit df897dc took 21.3
   minutes (232 passed, 0 failed).

The support blocks drawn
------------------------

Test switches' summing tracks across the whole block
   The first test-switch layout ran every labelled track the full width of the block, and the
   summing nodes coupled to each other by 17 to 18 fF (s4n to s5p, s4p to s4n). Only the bus
   ports now run the full width, and the summing tracks stop at their drains.

Test loop outputs loaded unequally
   x5p carried 73 fF and x5n 89 fF on the first extraction, from neighbouring tracks and links at
   a 1 um pitch. The bus order is now vdd, x5p, x5n, vss with the links at 2.5 um, which gives
   58.5 and 58.6 fF.

Via4 enclosure at track ends
   DRC failed V4.c1 where three Via4 sat at the end of a metal4 track in the test switches. Every
   track now runs 1 um past its last column.

Switch Ron read through the wiring of another path
   The first block-alone Ron deck also drove the feedforward switch, about 0.5 mA into the same
   summing-node wiring, whose drop read as 236 Ohm on the termination switch in a trial with
   resistance extracted. The feedforward inputs now sit on the copy of vcm.

Series wiring of the test switches' resistors
   The same trial found 42 Ohm of wiring in series with R4 and 70 Ohm with RT, mostly via stacks
   at 9 Ohm each. Metal2 now runs from each resistor's top straight to a strap over its switch's
   source, with doubled vias, which gives 25 and 34 Ohm (0.14 and 0.17 % of the resistors). The
   sign-off extracts capacitance only, so no row sees this.

Block-alone Ron at an optimistic vcm
   The test switches' own Ron deck first held vcm at 0.40 V, which gave 0.140 % at ss_cold. The
   bias block's vcm reads 0.433 V at ss_cold and 0.444 V at ss_hot in the test loop (CI run of
   df897dc), and Ron rises steeply with it at ss_cold (0.452 % at 0.48 V). The deck now holds
   0.45 V at every corner, above all of them, and gives 0.267 %.

Test switches' parameters on the extraction
   The ladder, the stability deck, the test-switch frame and the model bench passed r4 and rt to
   the test switches, which the extraction does not take (ngspice stops on a parameter count
   mismatch). The values they passed were the subcircuit's own, which the layout draws, so every
   instance now uses them, and a unit test holds them to the synthesis.

Bias reference probe lost on the extraction
   The bias bench read the reference current from a device (``@n...xmr1...[ids]``), which the
   extraction renumbers. The bias's own deck reads the drop across the reference's rppd (vdd to
   rs) instead.

Bias mode switch 74.2 ns at ss_cold on the first layout
   The first drawn bias missed its mode-switch row (at most 70 ns, set from the schematic's 53.3
   ns) at ss_cold. Removing the extracted capacitors one net at a time in a copy of that run
   showed nco's 82 fF as the cause, since its switches sat at the far end of the row and nco ran
   along both halves of the bus. Its switches now sit next to the cascodes, with free tracks
   either side of nco, which carries 33.8 fF, and the row reads 63.5 ns.
