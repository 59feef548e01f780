* celadon-ladder top: fifth-order inverse Chebyshev leapfrog, fully differential active-RC

* Component values per side from scripts/synth.tcl (R* = 20k, f3dB = 2 MHz, capacitors at code 14).
* Integrator i has summing nodes gp<i> (op-amp inn, fed back from y<i>p; INT5's outputs are voutp and voutn) and gn<i> (op-amp inp).
* A straight pair (yp into gp, yn into gn) integrates with a minus sign, a crossed pair with a plus,
* so every negative resistor of the leapfrog is a crossing.

.subckt ladder vinp vinn voutp voutn vcm trim4 trim3 trim2 trim1 trim0 test iref cmp_out vdd vss
+ r1in=19.71k r11=20.00k r12=21.67k r21=18.46k r23=27.03k r32=14.80k r34=22.20k
+ r43=18.01k r45=24.25k r54=16.49k r55=20.00k
+ cnom_cint1=2.4073p cnom_cint2=5.9423p cnom_cint3=8.4641p cnom_cint4=5.2281p cnom_cint5=2.4769p
+ cnom_ca13=0.1871p cnom_ca31=0.4011p cnom_ca35=0.6054p cnom_ca53=1.0973p
+ rlead1=420 rlead2=170 rlead3=120 rlead4=195 rlead5=410

* bias and common mode
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test vdd vss bias

* integrators
xop1 gn1 gp1 y1p y1n vcm ib1 vdd vss opamp
xop2 gn2 gp2 y2p y2n vcm ib2 vdd vss opamp
xop3 gn3 gp3 y3p y3n vcm ib3 vdd vss opamp
xop4 gn4 gp4 y4p y4n vcm ib4 vdd vss opamp
xop5 gn5 gp5 voutp voutn vcm ib5 vdd vss opamp

* integrating banks behind phase-lead resistors
* The lead rppd is 4 um wide, so its head resistance (about 17 ohm) is small against its value.
xl1p y1p l1p vss rppd w=4u l={(rlead1 - 17.5) / 6.5e7}
xl1n y1n l1n vss rppd w=4u l={(rlead1 - 17.5) / 6.5e7}
xc1p l1p gp1 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint1}
xc1n l1n gn1 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint1}
xl2p y2p l2p vss rppd w=4u l={(rlead2 - 17.5) / 6.5e7}
xl2n y2n l2n vss rppd w=4u l={(rlead2 - 17.5) / 6.5e7}
xc2p l2p gp2 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint2}
xc2n l2n gn2 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint2}
xl3p y3p l3p vss rppd w=4u l={(rlead3 - 17.5) / 6.5e7}
xl3n y3n l3n vss rppd w=4u l={(rlead3 - 17.5) / 6.5e7}
xc3p l3p gp3 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint3}
xc3n l3n gn3 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint3}
xl4p y4p l4p vss rppd w=4u l={(rlead4 - 17.5) / 6.5e7}
xl4n y4n l4n vss rppd w=4u l={(rlead4 - 17.5) / 6.5e7}
xc4p l4p gp4 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint4}
xc4n l4n gn4 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint4}
xl5p voutp l5p vss rppd w=4u l={(rlead5 - 17.5) / 6.5e7}
xl5n voutn l5n vss rppd w=4u l={(rlead5 - 17.5) / 6.5e7}
xc5p l5p gp5 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint5}
xc5n l5n gn5 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint5}

* INT1: input (crossed), own loss and V2 (straight), V3 feedforward (crossed)
* Every ladder resistor is 1 um wide; l = (R - 70) / 256.9 ohm/um was fitted to the kit's rppd at typ.
xr1inp vinp gn1 vss rppd w=1u l={(r1in - 70) / 2.569e8}
xr1inn vinn gp1 vss rppd w=1u l={(r1in - 70) / 2.569e8}
xr11p y1p gp1 vss rppd w=1u l={(r11 - 70) / 2.569e8}
xr11n y1n gn1 vss rppd w=1u l={(r11 - 70) / 2.569e8}
xr12p y2p gp1 vss rppd w=1u l={(r12 - 70) / 2.569e8}
xr12n y2n gn1 vss rppd w=1u l={(r12 - 70) / 2.569e8}
xa13p y3p gn1 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca13}
xa13n y3n gp1 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca13}

* INT2: V1 (crossed), V3 (straight)
xr21p y1p gn2 vss rppd w=1u l={(r21 - 70) / 2.569e8}
xr21n y1n gp2 vss rppd w=1u l={(r21 - 70) / 2.569e8}
xr23p y3p gp2 vss rppd w=1u l={(r23 - 70) / 2.569e8}
xr23n y3n gn2 vss rppd w=1u l={(r23 - 70) / 2.569e8}

* INT3: V2 (crossed), V4 (straight), V1 and V5 feedforward (crossed)
xr32p y2p gn3 vss rppd w=1u l={(r32 - 70) / 2.569e8}
xr32n y2n gp3 vss rppd w=1u l={(r32 - 70) / 2.569e8}
xr34p y4p gp3 vss rppd w=1u l={(r34 - 70) / 2.569e8}
xr34n y4n gn3 vss rppd w=1u l={(r34 - 70) / 2.569e8}
xa31p y1p gn3 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca31}
xa31n y1n gp3 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca31}
xa35p voutp gn3 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca35}
xa35n voutn gp3 trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca35}

* INT4: V3 through the test switches (crossed), V5 (straight)
xr45p voutp gp4 vss rppd w=1u l={(r45 - 70) / 2.569e8}
xr45n voutn gn4 vss rppd w=1u l={(r45 - 70) / 2.569e8}

* INT5: V4 (crossed); termination and V3 feedforward (crossed) through the test switches
xr54p y4p gn5 vss rppd w=1u l={(r54 - 70) / 2.569e8}
xr54n y4n gp5 vss rppd w=1u l={(r54 - 70) / 2.569e8}
xa53p y3n f5p trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca53}
xa53n y3p f5n trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_ca53}

* test mode: INT4 and INT5 become a loop
xtest y3p y3n gn4 gp4 f5p f5n gp5 gn5 voutp voutn test vcm vdd vss testsw r4={r43} rt={r55}

* oscillator readout
xcmp voutp voutn cmp_out ibc vdd vss comparator

* estimated wire load until the core is drawn: 50 fF on outputs, 20 fF on summing nodes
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
