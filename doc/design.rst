Design notes
============

The synthesis figures come from ``make synth``. Circuit figures come from the bench named beside
each, and say whether the op-amp in them was the schematic or the extracted layout; the other
blocks are always schematics. "The sign-off run" is ``signoff run signoff/ladder.toml`` on this
landing, which simulates the extracted op-amp in all five positions.

Prototype
---------

The filter starts from a fifth-order inverse Chebyshev low-pass with 48 dB of stopband from 1.879
times its -3 dB frequency, realised as a doubly terminated LC ladder (Rs = Rt = 1): shunt C1, series
L2 parallel to C2, shunt C3, series L4 parallel to C4, shunt C5. ``scripts/synth.tcl`` computes the
poles in closed form, forms the input admittance (E + s^5) / (E - s^5) and extracts the elements by
zero shifting, the 6.39 MHz zero first so that the 3.95 MHz zero lands in the L4 branch. With the
-3 dB point moved to 1 rad/s this gives C1 0.5232, C2 0.0672, L2 1.4573, C3 1.8088, C4 0.1999,
L4 1.2822 and C5 0.4076, which is the first ordering of the plan. ``make synth`` prints these values
and every component below, and ``tests/synth.test`` checks them.

Leapfrog
--------

Each reactive element becomes an inverting integrator. The node voltages V1, V3 and V5 are kept,
and the inductor currents are scaled by R* into V2 = R* I2 and V4 = R* I4, as in Higher Order Filter
Realization (lecture notes), section "Normalize". The bridging capacitors C2 and C4 become
feedforward capacitors into the neighbouring integrators (the same notes, section "Transmission
Zeros"), so the integrating capacitors are C1* = C1 + C2, C3* = C2 + C3 + C4 and C5* = C4 + C5.

In a fully differential integrator a straight pair of input resistors integrates with a minus
sign and a crossed pair with a plus sign. Every sign of the state equations is therefore a choice
of wiring, and the ladder's negative resistors cost nothing. The outputs are then scaled so that
each one peaks at the output level over frequency (equal swing), and V5 is doubled to remove the
6 dB of the terminations. The scales are 1.014, 1.099, 1.485, 1.649 and 2.000.

The impedance level R* = 20 kOhm was chosen for the plan's resistor-noise allocation of about
110 uV rms. The ``noise`` bench of the sign-off run gives 167.6 uV rms in all, extracted op-amps included
(differential, 10 Hz to 2 MHz, tt, 85 C). Per side, at code 14:

.. list-table::
   :header-rows: 1

   * - Integrator
     - Integrating C
     - Inputs
   * - INT1
     - 2.349 pF
     - input 19.71k (crossed), own loss 20.00k, V2 21.67k, V3 feedforward 0.183 pF (crossed)
   * - INT2
     - 5.799 pF
     - V1 18.46k (crossed), V3 27.03k
   * - INT3
     - 8.259 pF
     - V2 14.80k (crossed), V4 22.20k, V1 0.391 pF and V5 0.591 pF feedforward (crossed)
   * - INT4
     - 5.102 pF
     - V3 18.01k (crossed, opened in test mode), V5 24.25k
   * - INT5
     - 2.417 pF
     - V4 16.49k (crossed), own loss 20.00k and V3 feedforward 1.071 pF (crossed), both opened in
       test mode

Every capacitor is a ``capbank`` with C(code) = Cnom (0.725806 + code/56), so the whole response
scales with one code. The steps of Cnom/56 give the bank 27.6 % of range either way around
mid-scale (the mean of codes 15 and 16) in steps of 1.78 %. We first had steps of Cnom/62, which
span exactly 25 % at tt and a little less at the cap corners, because the kit's cap corners scale
the area term of a cmim and not its edge term. The fixed part keeps C(14) at 0.975806 Cnom, so the
synthesised values did not move. In ``capbank_ac`` (schematic, three banks from 0.19 to 8.5 pF,
every code) the range is at least 27.58 %, the largest step 1.82 % and the ratio C(code)/C(14)
follows the trim script's law within 0.06 % at every corner.

A phase-lead rppd in series with each integrating capacitor (R C = 0.99 ns, from the op-amp's
161 MHz GBW at tt in ``opamp_ol`` on the first schematic) cancels most of the op-amps' excess phase.
The ideal-op-amp ladder gives 2.000 MHz and 48.0 dB (``make synth``), and the filter at tt with the
extracted op-amp gives 1.995 MHz at code 14 and 48.6 dB (``trim`` bench of the sign-off run).

Op-amp
------

The op-amp is a two-stage Miller amplifier with a PMOS input pair, cascoded first stage and a
resistive common-mode sense. The common-mode voltage is 0.40 V at tt, low enough for the PMOS pair
at ss_cold and 1.08 V (0.433 + 0.508 + 0.128 = 1.069 V) and for the NMOS switches that sit on the
virtual grounds. Drawn and extracted it reaches 69.5 dB and 146 MHz at tt, and 67.4 dB and
110.4 MHz at ss_hot, into the INT5 load (``opamp_ol`` in ``signoff run signoff/opamp.toml``). The
``stability`` bench breaks the differential and the common-mode loop of each of the five
integrators in its own network. In the sign-off run the least differential margin is 65.4 deg
(ff_cold) and the least common-mode margin 54.9 deg (ss_hot). On the schematic INT5 had the least
common-mode margin at every corner, and INT5 or INT3 the least differential margin at every corner
but ss_cold, where INT2 did. Two small PMOS devices gated by vcm beside the input pair keep the first
stage biased when both inputs sit near vdd, so the filter recovers from a start with every output
at a rail.

Op-amp layout
-------------

The op-amp is drawn by ``layout/opamp.py`` with the kit's PCells, and ``make gds`` writes it to
``build/gds/opamp.gds``. Every transistor sits in one row. The input pair, its start-up helpers and
its cascodes share the tail's n-well, placed symmetrically about the well's centre (cascode, pair,
helpers, then the mirror image) with a dummy at each end. The CMFB pair has a well of its own on
ctail, arranged the same way. The PMOS mirrors use 16 um fingers throughout, because the kit's PMOS
model loses current per width on wider fingers (see the failure log), and each NMOS load shares its
finger width with its reference. Above the row runs a Metal4 bus with one track for each net, and
above the bus sit the passives: the cascode-gate resistor and capacitor, the CMFB resistors, the
sense resistors in ten segments each, and the Miller capacitors with their zero resistors mirrored
about the centre. Every port and the probed nets cms and cmg are labelled on Metal4.

The block is about 29,200 um2 with 141 fingers, dummies included. ``signoff run signoff/opamp.toml``
judges its DRC in the kit's deck, its LVS and its open-loop rows on Magic's extraction
(capacitance only). Our own script (``make layout-rules``) measures LU.b and the wide-metal spacing
rules on the same GDS. Its wide-metal check does not shield a line by its own edge, so it also flags
two wide Metal1 lines 0.20 um apart, which the kit's deck passes in our tests.

Magic gives each finger a device of its own. For the filter's benches ``make extracted`` merges the
fingers of each transistor and leaves out wiring capacitors under 0.1 fF (0.5 % of about 1060 fF),
because those tiny capacitors made every whole-filter analysis several times slower. The result,
``build/extracted/opamp_reduced.spice``, is the op-amp that every bench of ``signoff/ladder.toml``
simulates.

Test loop and trim
------------------

With test high, INT4 loses its input from INT3, and INT5 loses its termination and the INT3
feedforward. A crossed rppd of 490 kOhm per side in eight segments gives the INT4-INT5 loop a net Q
near -16 (from the growth rate in a scratch copy of ``testsw_loop`` with the limiter tied off), and a PMOS limiter across INT5
holds the amplitude at 0.04 to 0.21 V per side (``testsw_loop`` over the corners and crossings,
extracted op-amp). The loop
runs at f3dB / sqrt(L4 C5*) = 1.133 f3dB. The comparator squares it and the counter counts both
edges in 100 us, so f3dB(14) = K count / 200 us. K is 0.883 in the prototype and 0.898 with the
transistors, which also absorbs the loop's own excess phase.

The comparator is a PMOS differential pair with a mirror load, whose output drives two inverters.
With no bias current in filter mode its pair output is pulled high and an NMOS under the mirror
opens, so the output is parked high and the comparator draws under 2 nA at the four corners (25 nA
at ff, 1.08 V and 85 C, a crossing). On a 2.8 MHz sine of
90 mV per side, faster and smaller than the fastest loop (ff_cold counts 546 edges, a 2.73 MHz
loop), its shorter output phase is at least 176.8 ns, so the counter's two-flop synchroniser sees
every edge (``comparator_tran``, schematic, four corners).

The trim script scales f3dB(14) to each code by (bank(14) + X) / (bank(code) + X), with the bank's
law bank(code) = 0.725806 + code/56 and a fixed term X = -0.017848 fitted at tt on the transistors
over all 32 codes (``make record-trim-law``): the op-amps and lead resistors make f3dB move with the
code a little more than the bank does, 0.62 % at code 0 and 0.44 % at code 31 against the bank's law
alone. The trim script picks the code whose predicted f3dB is nearest the target, and refuses a part
(exit status 2) unless that prediction lies within 4.5 % of the target. The 8 % limit less the 3 %
allowed for the prediction leaves that much, so a refused part is one that the code could not
bring inside the limit with certainty.

Prediction budget
-----------------

The count is taken at 27 C and code 14, and f3dB is measured at the corner with the chosen code,
so the prediction carries every difference between the loop and the filter.

.. list-table::
   :header-rows: 1

   * - Term
     - Allocation
   * - Count resolution, both edges, 367 counts at wcs
     - 0.3 %
   * - rppd drift from 27 C to -40 or 85 C
     - 1.1 %
   * - Excess phase of loop and filter, including GBW drift over temperature
     - 0.8 %
   * - Switch on-resistance
     - 0.3 %
   * - Limiter frequency pull
     - 0.3 %
   * - Local mismatch between INT4 and INT5 and the other integrators
     - 0.2 %
   * - Total
     - 3.0 %, limit 3 %

The sign-off run with the extracted op-amp gives at most 0.95 % (ss_cold). K was fitted on the tt run, so the tt
figure is no independent check of the prediction, while the other three corners are. In the mismatch
record on the schematic op-amp (three fixed-seed samples at each corner) mismatch moved the measured f3dB by at most 0.1 %
and the count by one step, and the worst prediction error was 0.94 %. The same record on the
extracted op-amp gives at most 1.07 % (ss_cold), so the resistors and capacitors keep their sizes. Three samples a corner show the size of the term, not its tail.

Real-number model
-----------------

``model/ladder_model.sv`` is the filter in event-driven SystemVerilog with real numbers, for a
system simulation around the IP and for the counter's testbench. In the 2 MHz mode it holds
fifteen states in differential units: the voltage on each trimmed capacitor, each op-amp output
and each summing node. The task ``derive`` is the leapfrog written out, one line per summing node,
with the same straight and crossed couplings as ``circuits/ladder.spice``. Each op-amp is a single
pole set by its DC gain and unity-gain frequency into its load, each integrator has its lead
(the base resistor plus the segment that the 2 MHz mode shunts) in series with its capacitor,
every trimmed capacitor follows the bank's law from its value at code 14, and the input resistor
is driven through the frame's 200 ohm source. In test mode INT4 loses its input, INT5 loses its
termination and feedforward and gains the crossed 490 kOhm, and a Van der Pol conductance stands
in for the limiter, sized so that it cancels the negative resistor at the given amplitude. The
comparator is the sign of the output.

Because the equations are linear, the model writes them as C dx/dt = G x + B u, reads G and B
column by column from unit probes of ``derive``, solves through the LU factors of C (the
feedforward capacitors couple an output with a summing node) and steps the result exactly, with
the matrix exponential over one step and the input held. That keeps the summing nodes, whose
time constants are a few picoseconds, stable at any step, so the -3 dB measurement runs at 5 ns
and the counter's testbench at 2 ns. The limiter is added once a step.

Each summing node carries everything that hangs on it, each measured alone at vcm: the op-amp's
input, 20 fF of estimated wiring, the ladder resistors' own capacitance, the 10 MHz branches in
the state of the mode, the lead segment's end, what the feedforward banks add on their switch side
besides their coupling, and on INT4 and INT5 the test switches (400 and 600 fF at tt, which the
first model left out). The integrating bank's switch side and the segment's other end form a node
of their own between bank and segment. In the 2 MHz mode the shunted segment (about 16 ohm) joins
that node to the summing node.

The 10 MHz mode
~~~~~~~~~~~~~~~

The ``bw10`` input switches the model as ``en10`` switches the circuit: bw10 high and test low.
Every ladder resistor then gets its branch in parallel, each lead gets its open segment, the
summing nodes take their capacitance with the branches on, and the model grows to 35 states. The
op-amp can no longer be a single pole measured into one load, because each integrator's load is
now 1.5 to 3 kOhm per side and differs from the others. Instead each op-amp is its open-circuit
gain behind its output impedance:

    A(s) = A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)),    Zout(s) = Ro + Rx / (1 + s/wx)

It drives an output node of 50 fF of wiring (plus the frame's 2 pF ADC load on vout), so every
load, including the neighbours' branches, is applied in the model and the second pole that Ro
makes with the load comes out by itself. By Thevenin's theorem this is exact for any linear load,
and only the two fits are approximations. We checked what each part is worth with a short AC
solution of the same equations in Python on the tt block runs (an exploration, not kept in the
project): the zero and second pole moved the 10 MHz f3dB by 1.5 %, the low-frequency part of Zout
by 0.3 %, and the node behind each bank by 0.5 %. The 2 MHz mode keeps its single pole, since
there the same details moved f3dB by under 0.05 %, and so the counter's testbench keeps its speed
(1.4 minutes).

The ``model`` bench takes the 10 MHz parameters from block runs at the corner, in decks of their
own:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - ``RB1IN`` to ``RB55``
     - each branch alone, both ends at vcm from a bias block in the 10 MHz mode, gate high; the
       real part of the admittance at 10 MHz, so the switch's Ron is included
   * - ``RSEG1_10M`` to ``RSEG5_10M``, ``RSEG1`` to ``RSEG5``
     - each lead segment alone, shunt open and closed
   * - ``CSUM*``, ``CK*`` in each mode
     - the imaginary part of every element's admittance at 10 MHz from the node's end, as above;
       the test switches driven differentially, since their shared gate sees no differential
       signal
   * - ``OPAMP_*_10M``
     - one op-amp open loop with no load in the bias block's 10 MHz mode: A0 and Ro + Rx at
       1 kHz, wx from Zout at 1 MHz, the unity-gain frequency at 10 MHz, Ro at 20 MHz, and the zero
       and second pole from the complex gain at 50 MHz (``model::opamp_fit``); the input
       capacitance at 10 MHz
   * - ``OPAMP_GAIN_DB``, ``OPAMP_UGF_HZ``, ``RLEAD1`` to ``RLEAD5``, the banks
     - unchanged from the 2 MHz runs: the op-amp into the INT5 load, the resistors at DC

The op-amp figures come from whatever bias block the netlist holds, so the constant-gm reference
will be picked up when it replaces the plain boost. The transistors' 10 MHz f3dB comes from a deck
of its own, the frame with ``bw10mode=1``. The model runs at 2 ns there, since the held input
moved the 10 MHz figure by 0.13 % at 5 ns and by 0.02 % at 2 ns (tt, against 1 ns).

The model and the transistors move together under most circuit slips, so the model rows alone
cannot catch them. The bench therefore prints the op-amp's figures that it took, held by the op-amp's
own budget of 110 MHz and 60 dB into the INT5 load, and the planted tail fault (five units instead of
ten) drops the unity-gain frequency to 63.9 to 116.7 MHz, under 110 MHz at three corners, while the
model still agrees with the transistors within 0.30 % at every corner (the fault's run in the CI
sign-off of commit a9a7476, before the 10 MHz mode). The deck that measures the op-amp into the
INT5 load is unchanged, so ``model_opamp_ugf`` reads the same 112.5 MHz at ss_hot.

The run ``build/runs/model_final`` (all four corners, extracted op-amp, the other blocks from
their schematics, the plain 10 MHz boost of today's bias block) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 MHz model / transistors (MHz)
     - Error
     - 10 MHz model / transistors (MHz)
     - Error
   * - tt
     - 1.9996 / 1.9976
     - 0.10 %
     - 9.9970 / 9.9907
     - 0.06 %
   * - ss_cold
     - 1.6489 / 1.6514
     - 0.15 %
     - 7.8945 / none
     - not measured
   * - ss_hot
     - 1.6319 / 1.6278
     - 0.26 %
     - 8.0806 / 8.0598
     - 0.26 %
   * - ff_cold
     - 2.4892 / 2.4893
     - 0.003 %
     - 12.597 / 12.594
     - 0.02 %

At ss_cold the transistors' 10 MHz operating point converges only through the transient
fallback, into a state with every node near zero, so the bench prints no 10 MHz error there and
``model_10m`` fails at that corner (see the failure log). A deck without the frame's nodeset
reached the operating point by source stepping and gave 7.852 MHz, 0.54 % under the model's
figure. Over the whole bank the model shows how the trim behaves (``make record-trim-range`` in
the run records, made before the 10 MHz mode).

Counter
-------

``rtl/counter.sv`` synchronises the comparator in two flops and counts both edges of the
synchronised signal for exactly 1000 cycles after start rises, then asserts ready. Its testbench
(``model/counter_tb.sv``) runs it against the model in test mode with design values
(``model/nominal_parameters.svh``) at codes 0, 14 and 31, and compares each count with twice the
loop frequency that the bench measures from the model's zero crossings over the same 100 us. It also
resets the counter in the middle of a window, starts it a second time, and feeds it a square wave
whose edges fall exactly on the clock's rising edges. The reset test holds rst_n low with unknown and
toggling inputs and checks every output bit for x or z. start is edge-only: its flop holds "start
was low at the last clock" and resets to 0, so a window opens only after the counter has seen start
low since reset, and a start held high through reset opens nothing until it falls and rises again
(a case of the testbench). A comparator that is high when rst_n is released passes the synchroniser
in three clocks and would count as one edge in a window opened within them; the tester starts 20 us
after test rises.

The counter goes through the stock OpenROAD flow for the kit (``scripts/counter_flow.tcl``,
``flow/counter``) with a 100 ns clock, both the slow and the fast library, a 5 % derate on every
path and a 0.1 ns hold margin. A hook after the final report writes each corner's worst paths, and
the bench takes the worst setup and hold slack over both.
