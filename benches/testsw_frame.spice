* The test switches' bench frame: the INT4/INT5 loop as a subcircuit, the supply and test.
* Included by the two decks of the test-switch bench, the loop as the tester starts it and its
* small-signal copy, which run apart so that each takes the time steps of its own waveform.

* A deck sets vdd before including this file.

* The INT4/INT5 loop with its own bias, loads and test switches. The tester's
* 0.1 V kick starts it near its final amplitude; a kick of 5 mV keeps the limiter
* off for the first periods and so gives the linear loop frequency.
.subckt loop vdd vss test vcm x5p x5n kick=0.1
* bias, unused sinks parked on the supply
iref vdd iref dc 20u
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test vss en10 en10b vdd vss bias
vpark1 ib1 vdd 0
vpark2 ib2 vdd 0
vpark3 ib3 vdd 0

* INT3 outputs: the differential kick, held until test rises
vkick kick 0 dc {kick} pwl(0 {kick} 4u {kick} 4.001u 0)
by3p y3p 0 v = v(vcm) + v(kick) / 2
by3n y3n 0 v = v(vcm) - v(kick) / 2

* INT4 and INT5 at code 14, in their networks
xop4 gn4 gp4 y4p y4n vcm ib4 vdd vss opamp
xnet4 y3p y3n y4p y4n x5p x5n gp4 gn4 vss vdd vdd vdd vss en10 en10b vss net4
xop5 gn5 gp5 x5p x5n vcm ib5 vdd vss opamp
xnet5 y3p y3n y4p y4n x5p x5n gp5 gn5 f5p f5n vss vdd vdd vdd vss en10 en10b vss net5

* loads outside the loop: INT3's network with its virtual ground (a buffered copy of vcm),
* the ADC, the comparator and wire
efar far 0 vcm 0 1
xnet3 far far far far y3p y3n y4p y4n x5p x5n far far vss vdd vdd vdd vss en10 en10b vss net3
cadcp x5p 0 2p
cadcn x5n 0 2p
xcmp x5p x5n cmp_out ibc vdd vss comparator
ccmp cmp_out 0 5f
xw4p y4p vss cparasitic c=50f
xw4n y4n vss cparasitic c=50f
xw5p x5p vss cparasitic c=50f
xw5n x5n vss cparasitic c=50f
xg4p gp4 vss cparasitic c=20f
xg4n gn4 vss cparasitic c=20f
xg5p gp5 vss cparasitic c=20f
xg5n gn5 vss cparasitic c=20f

* device under test
xtest y3p y3n gn4 gp4 f5p f5n gp5 gn5 x5p x5n test vcm vdd vss testsw
.ends loop

* supply ramp through 1 ohm and 1 nH
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0

* test rises at 4 us with a 1 ns edge
vtestin testin 0 dc 0 pwl(0 0 4u 0 4.001u 1)
btest test 0 v = v(vdd) * v(testin)
