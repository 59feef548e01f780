* celadon-ladder top: fifth-order inverse Chebyshev leapfrog, fully differential active-RC

* Integrator i has summing nodes gp<i> (op-amp inn, fed back from y<i>p; INT5's outputs are voutp and voutn) and gn<i> (op-amp inp).
* A straight pair (yp into gp, yn into gn) integrates with a minus sign, a crossed pair with a plus,
* so every negative resistor of the leapfrog is a crossing. The passives of each integrator are its
* network (circuits/network.spice), with sizes from the synthesis.

.subckt ladder vinp vinn voutp voutn vcm trim4 trim3 trim2 trim1 trim0 test bw10 iref cmp_out vdd vss

* bias and common mode
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test bw10 en10 en10b vdd vss bias

* integrators
xop1 gn1 gp1 y1p y1n vcm ib1 vdd vss opamp
xop2 gn2 gp2 y2p y2n vcm ib2 vdd vss opamp
xop3 gn3 gp3 y3p y3n vcm ib3 vdd vss opamp
xop4 gn4 gp4 y4p y4n vcm ib4 vdd vss opamp
xop5 gn5 gp5 voutp voutn vcm ib5 vdd vss opamp

* networks
xnet1 vinp vinn y1p y1n y2p y2n y3p y3n gp1 gn1 trim0 trim1 trim2 trim3 trim4 en10 en10b vss net1
xnet2 y1p y1n y2p y2n y3p y3n gp2 gn2 trim0 trim1 trim2 trim3 trim4 en10 en10b vss net2
xnet3 y1p y1n y2p y2n y3p y3n y4p y4n voutp voutn gp3 gn3 trim0 trim1 trim2 trim3 trim4 en10 en10b vss net3
xnet4 y3p y3n y4p y4n voutp voutn gp4 gn4 trim0 trim1 trim2 trim3 trim4 en10 en10b vss net4
xnet5 y3p y3n y4p y4n voutp voutn gp5 gn5 f5p f5n trim0 trim1 trim2 trim3 trim4 en10 en10b vss net5

* test mode: INT4 and INT5 become a loop; R43 and the termination R55 sit in the switches
xtest y3p y3n gn4 gp4 f5p f5n gp5 gn5 voutp voutn test vcm vdd vss testsw

* oscillator readout
xcmp voutp voutn cmp_out ibc vdd vss comparator

* Estimated wiring between the blocks until the top is drawn: 50 fF on each output, which runs
* to up to four networks, and 20 fF on each summing node between its network and op-amp.
xw1p y1p vss cparasitic c=50f
xw1n y1n vss cparasitic c=50f
xw2p y2p vss cparasitic c=50f
xw2n y2n vss cparasitic c=50f
xw3p y3p vss cparasitic c=50f
xw3n y3n vss cparasitic c=50f
xw4p y4p vss cparasitic c=50f
xw4n y4n vss cparasitic c=50f
xw5p voutp vss cparasitic c=50f
xw5n voutn vss cparasitic c=50f
xg1p gp1 vss cparasitic c=20f
xg1n gn1 vss cparasitic c=20f
xg2p gp2 vss cparasitic c=20f
xg2n gn2 vss cparasitic c=20f
xg3p gp3 vss cparasitic c=20f
xg3n gn3 vss cparasitic c=20f
xg4p gp4 vss cparasitic c=20f
xg4n gn4 vss cparasitic c=20f
xg5p gp5 vss cparasitic c=20f
xg5n gn5 vss cparasitic c=20f
.ends ladder
