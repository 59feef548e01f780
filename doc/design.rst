Design notes
============

The synthesis figures come from ``make synth``. Circuit figures come from the bench named beside
each, and say which blocks in them were extracted layouts; the bias, the test switches and the
comparator are always schematics. "The sign-off run" is ``signoff run signoff/ladder.toml`` on this
landing, which simulates the extracted op-amp in all five positions and the five extracted
integrator networks with their banks.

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

The integrator networks drawn
-----------------------------

The passives that set every time constant are drawn too. The ladder top holds five op-amps, five
networks ``net1`` to ``net5`` (``circuits/network.spice``), the test switches, the bias and the
comparator, and the estimated wiring between them. A network holds everything that ends on one
integrator's summing nodes or its output lead: both sides of its input resistors with their 10 MHz
branches, its lead resistor and lead segment, its integrating bank and the feedforward banks into
it. R43 and the termination R55 stay in the test switches, which open them in test mode, and
their branches sit in net4 and net5. The Ca53 bank sits in net5 with its far plates on the ports
``f5p`` and ``f5n``, since the test switches open it and tie it to vcm in test mode. The regroup
changed no device: at tt, before any bank was resized, the trim bench counted 444 and measured
1.9972 MHz (1.997 in the sign-off run of commit e25dd86), stability gave 67.32 and 55.62 deg
(67.31 and 55.63), and noise 167.90 uV, all with schematic networks and the extracted op-amp.

A GDS cell has one set of sizes, so each network and each of the nine banks (``capbank_c1`` to
``c5``, ``capbank_a13``, ``a31``, ``a35`` and ``a53``) is a fixed subcircuit. ``tclsh
circuits/network_sizes.tcl`` types both files out from the synthesis (``scripts/synth.tcl``), the
10 MHz predistortion and the lead values, and ``tests/synth.test`` checks that the committed files
are what it writes. Lengths and plate sides sit on a 5 nm grid and finger widths on 10 nm. Every
resistor is one straight piece with its own pair of heads, so no segment rule is needed.
``layout/capbank.py`` and ``layout/network.py`` read their sizes and nets from these files, which
keeps the netlist, the layout and the derivation together, and LVS checks the last step.

**Plate orientation.** A cmim's first terminal is its top plate. The fixed part c0 has its bottom
plate (Metal5) on a, the driven side, so that the plate's capacitance to substrate (45 to 127 fF on
the lead nodes below) stays off the summing node. The binary units keep their top plate on a,
because a unit with its top plate on its switch node left that node hanging on the kit's 55 mOhm
plate resistor while the switch was off, and the filter's operating point went singular (failure
log).

**Couplings of the drawn banks.** Magic finds capacitance that the kit's cap model does not hold:
about 48 aF per um of c0's edge from a to b, 27 aF per um of each unit's edge from a to its switch
node n, and 0.11 fF per um of switch width (plus 0.1 fF) from b to n across the switch's strips. The a-to-b
coupling may be partly the plate-edge fringe that the model's 40 aF/um edge term already counts;
that was not checked, and the sizes follow the extraction, which the benches simulate. An
off switch leaves its b-to-n coupling in series with the unit, which adds it to the fixed part and
takes it from the step. On the first extraction the law C(code)/C(14) was off by 0.56 % at ff_cold,
mostly in capbank_a13, whose couplings were 2.3 % of Cnom. The generator now sizes each plate for
these couplings, and ``signoff run signoff/capbank.toml`` finds the law within 0.30 % and C(14)
within 0.33 % of its target at tt on the extracted cells. INT1 and INT5 carry their own loss
resistors R11 and R55, whose off 10 MHz branch couples the output to the summing node through the
same switch strips (11 to 12 fF, 0.5 % of the bank), so capbank_c1 and capbank_c5 have their fixed
part smaller by that too.

**Floorplan.** From the bottom a network has a Metal2 bus of its inputs, a row of vertical 1 um
resistors, the two summing tracks on Metal2 at a 2 um pitch, the row of branch switches and lead
shunts, the control and code bus, and the integrating bank pair with the p bank mirrored. The p and
n halves of each resistor sit side by side between their two branches, with a dummy at each end
(both ends on vss, so LVS and ``make extracted`` drop them). Each branch switch sits at its
summing-node end with its drain strips on the track. The feedforward pairs are placed beside the
resistor row, close to the summing tracks. Every port and the nets l and k of the lead and bank are
labelled, so the flat extraction keeps their names for the model bench and for probing.

=======  ==============  ==========
network  size (um)       area (um2)
=======  ==============  ==========
net1     305.7 x 168.4   51,477
net2     335.5 x 204.8   68,722
net3     422.5 x 200.3   84,640
net4     317.1 x 190.8   60,506
net5     367.7 x 145.0   53,317
=======  ==============  ==========

Wiring capacitance on the labelled nets, from Magic's extraction of commit df897dc with the
widened branch switches (fF, every capacitor on the net summed; gp and gn were 44.6 to 91.1 fF
before):

=======  ====  ====  =====  =====  ====  ====
network  gp    gn    l p    l n    k p   k n
=======  ====  ====  =====  =====  ====  ====
net1     115.1 115.2 61.1   61.1   46.3  46.3
net2     59.6  61.8  101.7  101.7  73.5  73.5
net3     110.2 109.0 126.6  126.9  91.2  91.2
net4     60.3  64.1  94.7   94.7   67.7  67.7
net5     70.8  75.0  62.5   62.5   47.4  47.4
=======  ====  ====  =====  =====  ====  ====

Before the switches were widened about 11 to 14 fF of each summing node was its coupling to the
source strips of the branch switches, and 3 to 9 fF coupled gp to gn. The summing tracks at a 1 um pitch first coupled gp3 to
gn3 by 33 fF; the 2 um pitch and the feedforward pairs beside the resistor row brought it to 9 fF.
gn sits 2.2 to 4.2 fF above gp on net2, net4 and net5, about 0.1 % of the summing node, because
its track is the upper one.

``signoff run signoff/network.toml`` judges each network alone (``benches/network_bench.tcl``):
every input's resistance in both modes and every bank at code 14 against the derivation at tt, and
at the four corners p against n and, in the 10 MHz mode, main against branch. On the benches of
the filter every network is Magic's extraction with fingers merged, shorted dummies dropped and
wiring capacitors under 0.1 fF left out (``make extracted``).

**Refit on the drawn circuit.** With all five networks extracted and before any refit the tt
figures were 444 counts (443 on the first extraction), f3dB 1.9859 MHz at code 14 and a mode
ratio of 5.022. The fixed term of the trim law came out -0.016551 over the 32 codes (``make
record-trim-law``), K 0.8946 and K10 5.001, and ft10 went from 250 to 274 MHz to bring the mode
ratio back to 5.001. The lead segments were fitted so that the 10 MHz response lies within
0.06 dB of the 2 MHz response scaled in frequency up to f3dB; on the drawn circuit it lies within
0.042 dB, so they stood.

**Branch switches widened.** The drawn branches' Ron read 10.9 kOhm um at ss_cold, not the
8.6 kOhm um taken from the test switches, and main against branch moved 2.62 % at the ss_cold_bcs
crossing against the 2 % budget. The switches are now sized for 1.5 % of their branch at ss_cold
on the measured figure (114 to 210 um, 1.69 times wider), and the refit was made again at tt
(``signoff sim`` of each bench at tt, extracted networks and op-amp): ft10 278 MHz for a mode
ratio of 5.0002, the lead segments of INT1 to INT4 lengthened by their added capacitance (513,
99, 65 and 104 Ohm) with INT5's kept at 242 Ohm for its loop margin, so the 10 MHz response lies
within 0.036 dB of the scaled 2 MHz response up to f3dB; then the trim bench counted 444 and
measured 1.9795 MHz and 9.8981 MHz at code 14, which set K = 0.8917 and K10 = 5.000, and ``make
record-trim-law`` set X = -0.014133. Main against branch then moved 1.66 % at ss_cold_bcs, and
stability_dm_10m at ff_cold was 61.01 deg (61.27 before). The three tries are in the failure log.
The count term's exponent is not refitted: at tt the count has one value.
Its cause is the op-amps' excess phase against the ladder's speed, which grows as RC shrinks
because iref, not the ladder, sets wt in the 2 MHz mode, and which the loop of two integrators
feels less than the fifth-order filter. The crossings are its independent check (run records,
"Crossings").

The extraction took stability_dm_10m at ff_cold from 62.6 to 61.24 deg (``signoff sim`` at
ff_cold on commit 5aa597a), so the summing-node capacitance was weighed there first, as planned.

The support blocks drawn
------------------------

The bias, the comparator and the test switches are drawn as the op-amp is, one script each in
``layout/`` with the kit's PCells and straight wires, and each has a configuration of its own with
DRC, LVS, its LEF and rows on the block alone. The filter's benches simulate all three from
Magic's extraction, reduced as ``make extracted`` does for the op-amp.

**Bias.** The mirror devices are split into single 4 um fingers and placed in one row, mirrored
about its middle with a dummy at each end, so every sink and reference shares the row's gradient;
the constant-gm reference's NMOS side sits in the centre, since the 10 MHz sinks copy it. Each
cascode stands above its mirror device. xmr1 and xmr2 sit side by side in the same orientation,
each in a well of its own (vdd and rs). The rows on the bias alone (``benches/bias_alone.sp``, the
bias under five op-amps and the comparator as schematics) had their limits set from the
schematic's spread at the four corners before the drawing: the sinks within 2 % of that spread,
the mode levels within 1 uV, the reference's start-up by 7.5 us and the mode switch within 70 ns.
The first layout missed the mode switch at ss_cold (74.2 ns), from nco's 82 fF of wiring; with
nco's switches beside the cascodes the bus carries 33.8 fF and the switch takes 63.5 ns (53.3 ns
on the schematic). The block carries 765 fF of wiring.

**Comparator.** The input pair is interdigitated A B B A between dummies in a well of its own on
the tail, the tail and the bias diode are matched in the supply's well, and the mirror sits
between dummies. About 20 fF of wiring on each of o1, o2 and tail doubles the propagation delays
(rise 4.3 to 7.2 ns and fall 2.5 to 5.3 ns at tt), which costs the shorter output phase under
1 ns: it stays at least 176.6 ns against 150.

**Test switches.** Each series switch has its drain strips on the summing-node side, R4 and RT
sit with their p and n halves side by side, the sixteen -Rneg segments are interleaved p and n,
and each limiter PMOS has a well of its own on the opposite output. The extraction finds 1007 fF
of wiring, balanced within 0.4 fF between the sides (s4 27.8 and 28.1 fF, s5 54.6 and 54.8 fF, x5
58.5 and 58.6 fF). The Ron rows on the block alone hold vcm at 0.45 V, above the 0.361 to
0.444 V that the bias gives over the corners, since Ron rises steeply with vcm at ss_cold.

Bias and the 10 MHz mode's reference
------------------------------------

The bias block sinks 20 uA from each op-amp's ib pin through cascoded NMOS mirrors of the bench
reference current iref, sinks the comparator's 20 uA in test mode, and makes vcm from 20 uA into 20
kOhm. For the 10 MHz mode it also makes en10 = bw10 and not test (with en10b), and it holds a
constant-gm reference that biases the five op-amps while en10 is high. The five op-amp sinks keep
their devices; only their gates move, on two buses that transmission gates connect to the iref
mirror (en10 low) or to the reference (en10 high). No current flows in a gate, so in the 2 MHz mode
the sinks carry exactly the current they did: 20.22 uA at tt in ``bias_modes``, and on commit
06d6b84 ``stability``, ``comparator_tran``, ``testsw_loop`` and ``opamp_ol`` of
``signoff/opamp.toml`` give the same figures as before to the last digit printed (least margins 65.4
and 54.9 deg, 110.42 MHz at ss_hot). The comparator sink and vcm stay on iref in both modes.

The reference is a beta multiplier: a PMOS of the input pair's type and length (13.5u/0.5u) as a
diode, four of it with a 6.75 kOhm rppd in their source, and an NMOS mirror that is the iref
diode and one sink again at half width. The loop holds Vsg1 - Vsg2 = I R, so the reference
device's gm is k/R, and the sinks copy its current 2:1 into the op-amps, whose input devices then
run at the reference device's current density (0.81 uA/um at tt). The pair's gm, and with it
wt = gm/Cc, therefore follows 1/(R_rppd C_cmim) over process and temperature as the ladder's
1/RC does. The diode must sit on the device without the resistor: on the other one the loop
gain at the operating point is 1 + gm R and the point is unstable (failure log).

Its level is set by the op-amp, not by the power budget. The op-amp's cascode gate is ib/4 into
40 kOhm, so more bias lowers the input pair's drain while raising its source by less, and the
unity-gain frequency peaks near 24 uA (164 MHz at tt, 124 MHz at ss_hot into the INT5 load) and
falls beyond: at 30 uA, the 1.5 times that the plan asked for, it is 128 MHz at tt with 57 dB.
The reference gives 22.0 uA a sink at tt (1.09 times the 2 MHz mode), 14.6 at ss_cold, 22.4 at
ss_hot and 20.7 at ff_cold, which keeps ss_hot below its peak where it still tracks.
``opamp_ol10`` (extracted op-amp, schematic bias, four corners, ``signoff sim`` on commit
06d6b84) measures one op-amp on each mode's bias into the 10 MHz mode's INT5 load (R55 and R45
with their R/4 branches, 2.2 kOhm per side, ADC and feedforward capacitors) and its DC gain into
INT2's load (1.76 kOhm per side), and the tracking figure wt R C with a 20k ladder rppd and a
Miller cmim measured at the corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink, uA
     - Unity gain, MHz
     - wt R C, 10 MHz mode
     - wt R C, 2 MHz bias
     - GBW at 10 MHz R C, 10 MHz mode / 2 MHz bias
     - DC gain INT5 / INT2 load, dB
   * - tt
     - 22.0
     - 150.6
     - 22.35 (1.000)
     - 21.05 (1.000)
     - 22.23 / 21.65
     - 63.0 / 61.9
   * - ss_cold
     - 14.6
     - 125.7
     - 22.33 (0.999)
     - 33.11 (1.573)
     - 22.18 / 26.61
     - 69.1 / 67.9
   * - ss_hot
     - 22.4
     - 114.4
     - 20.76 (0.929)
     - 19.36 (0.920)
     - 21.17 / 20.45
     - 61.0 / 59.8
   * - ff_cold
     - 20.7
     - 199.3
     - 23.73 (1.062)
     - 23.41 (1.112)
     - 23.15 / 23.02
     - 65.8 / 64.7

Normalised by the passives, wt spreads 0.93 to 1.06 of its tt value in the 10 MHz mode against
0.92 to 1.57 on the 2 MHz mode's bias, and the gain-bandwidth in the band (``|A| f`` at 10 MHz, which
is the wt in eps) 0.95 to 1.04 against 0.95 to 1.23. The raw unity-gain frequency still spans 114
to 199 MHz, because 1/RC itself moves from 0.82 to 1.25 of tt. What remains is the op-amp's own
tail mirror: its tail sits 0.14 V (ss_cold) to 0.53 V (ff_cold) below vdd, so the pair gets 4.0 to
4.63 times the sink current against 4.43 at tt, which the reference cannot see. By the plan's
sensitivity (f3dB falls about 0.36 eps) a 7 % low wt at ss_hot moves f3dB by about 0.9 % with
eps = 0.34, inside the 2.5 % allocated to the eps spread. In the 10 MHz mode the open-loop phase
margin is 71 to 80 deg, and in a private copy of ``stability`` with bw10 high and an R/4 branch
beside every leapfrog resistor (with 0.26 pF of switch per 5 kOhm at the summing node, no
predistortion, 2 MHz lead resistors) the least margins are 67.9 deg differential (INT5, ff_cold)
and 56.5 deg common mode (INT5, ss_hot).

The reference runs in both modes. A bw10 toggle then only moves the two buses: in
``bias_modes`` the sinks are within 1 % of their new value 57 ns after either edge at every
corner, and the start-up lies outside the 5 us mode switch. Start-up happens once, from the
supply, whatever bw10 says. It costs the 2 MHz mode the reference's 2 x 11 uA: 7.04 mW at tt
against 7.01 (a private copy of the ladder with the new bias in ``power``; 7.63 mW in the 10 MHz
mode, limit 12). Noise at tt and 85 C stays 167.56 uV, the release bench passes at the four
corners in both modes, and three mismatch samples of ``psrr`` at tt give at least 60.8 dB against
61.4 dB before (the same private copy; the added devices change every mismatch draw, so the
samples do not pair up).

Start-up: while rn is low a long PMOS holds sn high and a small NMOS pulls the diode node down,
which turns the loop on; once the reference runs sn sits 6 to 15 mV above vss. In ``bias_modes``
(extracted op-amp, schematic bias, ``signoff sim`` at four corners on commit dca70ab; supply 0 to
vdd in 10 us, iref 5 us after the supply, five op-amps and the comparator as loads, 5 pF on each of
en10 and en10b) the reference reaches 90 % of its value at 5.9 to 7.3 us, when vdd is 0.74 to 0.79
V, and lies within 1 % of it from 9.3 to 9.5 us on, before the ramp ends, with en10 high and with
en10 low at all four corners; with en10 high the op-amps are biased before iref arrives. In these
runs the reference also starts without the kick (in weak inversion its loop gain is the width ratio,
4), so the kick was shown on its own: with 0.5 uA drawn from the reference's diode node to hold it
off, the reference stays at 0.25 nA at ss_cold without the kick and starts with it (design runs in
build/design, not kept). en10 and en10b swing to within 0.1 uV of either rail and settle within 1 %
in 11 to 24 ns into 5 pF.

The 10 MHz network
------------------

We make the ladder five times faster by its conductances, not its capacitors. Every resistor has
a branch in parallel (``branch``: an rppd and an NMOS switch at the summing-node end, where the
source sits near vcm), and en10 closes all of them at once. A second trim bank of one fifth would
need units below the kit's smallest cmim and would raise kT/C noise, so the banks stay as they are
and one code serves both modes.

A five times faster ladder on the same op-amps runs every integrator slow by
eps_i = SumG_i/(C_i wt), which no lead resistor touches. The branches into integrator i therefore
bring each resistor to R/m_i with m_i = 5 (1 + eps_i) at tt. Since SumG_i itself grows with m_i,
eps_i = 5 a_i/(1 - 5 a_i), where a_i is the same ratio over the 2 MHz network. The ladder top
computes m_i from the op-amps' speed ft10, which we fitted on the whole filter at tt so that the
mode ratio at code 14 is 5.00 (ft10 = 250 MHz; the op-amps' unity gain inside the filter reads
146 MHz, and the leads, set for phase, lift each integrator's gain near the band edge). This
gives eps_i from 0.04 (INT3) to 0.25 (INT1). What is left over corners is the spread of wt, which
the constant-gm reference takes out: over the four corners the mode ratio at code 14 lies at 4.96
to 5.01 (``mode_ratio`` at the four corners, transistors with the op-amp extracted, run before the
CI run).

The switches are sized for 1.5 % of their branch at ss_cold (10.9 kOhm um there, measured on the
drawn branches), which puts 114 to 210 um on a branch and up to about 1.6 pF on a summing node. That capacitance and the op-amps'
speed into the heavier load set the lag term (1 + Csum/C + Rlead SumG)/wt, and with the 2 MHz
leads the first cut peaked 1.3 dB at the band edge. Each integrator has a lead segment
(``leadseg``) between its bank and the summing node, which the 2 MHz mode shorts with a 100 um
NMOS. The base resistor is shorter by that switch's 17.6 Ohm at tt, so the 2 MHz mode keeps its
lead. The segments (393, 88, 58, 89 and 242 Ohm) were set at tt, where the 10 MHz response lies
within 0.06 dB of the 2 MHz response scaled by the mode ratio up to f3dB; with the widened
switches they are 513, 99, 65, 104 and 242 Ohm (below, "Refit on the drawn circuit").

In the 2 MHz mode the open branches and the segments' shunts add their junctions to the summing
nodes. The 2 MHz rows take that up: at tt and code 14 f3dB moved from 1.9945 to 1.9974 MHz and the
phase margins stay above 65 deg differential and 54 deg common mode.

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
law bank(code) = 0.725806 + code/56 and a fixed term X = -0.020552 fitted at tt on the transistors
over all 32 codes (``make record-trim-law``, on the circuit with the 10 MHz network): the op-amps,
lead resistors and branch switches make f3dB move with the code a little more than the bank does,
0.74 % at code 0 and 0.51 % at code 31 against the bank's law alone. Across process and
passives the filter's f3dB moves a little more than the count does: parts with bcs passives count
high and run faster than the law predicts, whether their transistors are fast (ff_cold) or slow
(the crossing ss_cold_bcs), and a part with wcs passives at 27 C (the crossing ff_wcs) runs
slower. The 2 MHz prediction is therefore the law times (count / 444)^b,
with b = 0.033 and 444 the tt count at which 0.898 was set, so tt does not move. b was weighed on
the model over the bank and on the transistors at the sign-off corners, and then met four
crossings that were not used to choose it (run records, "Trim over the bank through the model").
The 10 MHz prediction, K10 = 5.015 times the law, leaves the term out, since on the 10 MHz network
it made the ss_cold and ff_cold predictions worse. The trim script picks the code whose predicted
f3dB is nearest the target, and refuses a part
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

The sign-off run with the extracted op-amp on commit e25dd86 gives at most 0.91 % (ss_cold, code
4), and 1.20 % in the 10 MHz mode (ff_cold). K was fitted on the tt run, so the tt figure is no
independent check of the prediction. The count term's exponent was weighed on the other three
corners of the CI run on commit 7dde773 and on the model, so those corners are no fully
independent check of it; the four crossings, not used to choose it, gave at most 1.04 % with it
(run records, "Trim over the bank through the model"). Before the 10 MHz mode the sign-off run
gave at most 0.95 % (ss_cold). In the mismatch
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

The counter goes through the stock OpenROAD flow for the kit (``benches/counter_flow.tcl``,
``flow/counter``) with a 100 ns clock, both the slow and the fast library, a 5 % derate on every
path and a 0.1 ns hold margin. A hook after the final report writes each corner's worst paths, and
the bench takes the worst setup and hold slack over both.
