* celadon-ladder top: fifth-order inverse Chebyshev leapfrog, fully differential active-RC

* Component values per side from scripts/synth.tcl (R* = 20k, f3dB = 2 MHz, capacitors at code 14).
* Integrator i has summing nodes gp<i> (op-amp inn, fed back from y<i>p; INT5's outputs are voutp and voutn) and gn<i> (op-amp inp).
* A straight pair (yp into gp, yn into gn) integrates with a minus sign, a crossed pair with a plus,
* so every negative resistor of the leapfrog is a crossing.

.subckt ladder vinp vinn voutp voutn vcm trim4 trim3 trim2 trim1 trim0 test bw10 iref cmp_out vdd vss
+ r1in=19.71k r11=20.00k r12=21.67k r21=18.46k r23=27.03k r32=14.80k r34=22.20k
+ r43=18.01k r45=24.25k r54=16.49k r55=20.00k
+ cnom_cint1=2.4073p cnom_cint2=5.9423p cnom_cint3=8.4641p cnom_cint4=5.2281p cnom_cint5=2.4769p
+ cnom_ca13=0.1871p cnom_ca31=0.4011p cnom_ca35=0.6054p cnom_ca53=1.0973p
+ rlead1=420 rlead2=170 rlead3=120 rlead4=195 rlead5=410
+ ft10=250e6 rsource=200
+ lead10_1=393 lead10_2=88 lead10_3=58 lead10_4=89 lead10_5=242

* bias and common mode
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test bw10 en10 en10b vdd vss bias

* integrators
xop1 gn1 gp1 y1p y1n vcm ib1 vdd vss opamp
xop2 gn2 gp2 y2p y2n vcm ib2 vdd vss opamp
xop3 gn3 gp3 y3p y3n vcm ib3 vdd vss opamp
xop4 gn4 gp4 y4p y4n vcm ib4 vdd vss opamp
xop5 gn5 gp5 voutp voutn vcm ib5 vdd vss opamp

* lead resistors in two parts, the base and a segment that the 2 MHz mode shorts
* The 10 MHz mode needs 1.5 to 2 times the lead, because the branch switches add up to 1 pF
* to a summing node and the lag term grows with it. Set at tt, where the 10 MHz response
* then lies within 0.06 dB of the 2 MHz response scaled in frequency up to f3dB.
* The base takes up the shunt's Ron at tt (17.6 ohm) so that the 2 MHz mode keeps its lead.
.param ronlead=17.6
.param base1={rlead1 - lead10_1*ronlead/(lead10_1 + ronlead)}
.param base2={rlead2 - lead10_2*ronlead/(lead10_2 + ronlead)}
.param base3={rlead3 - lead10_3*ronlead/(lead10_3 + ronlead)}
.param base4={rlead4 - lead10_4*ronlead/(lead10_4 + ronlead)}
.param base5={rlead5 - lead10_5*ronlead/(lead10_5 + ronlead)}

* integrating banks behind phase-lead resistors
* The lead rppd is 4 um wide, so its head resistance (about 17 ohm) is small against its value.
xl1p y1p l1p vss rppd w=4u l={(base1 - 17.5) / 6.5e7}
xl1n y1n l1n vss rppd w=4u l={(base1 - 17.5) / 6.5e7}
xc1p l1p k1p trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint1}
xc1n l1n k1n trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint1}
xl2p y2p l2p vss rppd w=4u l={(base2 - 17.5) / 6.5e7}
xl2n y2n l2n vss rppd w=4u l={(base2 - 17.5) / 6.5e7}
xc2p l2p k2p trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint2}
xc2n l2n k2n trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint2}
xl3p y3p l3p vss rppd w=4u l={(base3 - 17.5) / 6.5e7}
xl3n y3n l3n vss rppd w=4u l={(base3 - 17.5) / 6.5e7}
xc3p l3p k3p trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint3}
xc3n l3n k3n trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint3}
xl4p y4p l4p vss rppd w=4u l={(base4 - 17.5) / 6.5e7}
xl4n y4n l4n vss rppd w=4u l={(base4 - 17.5) / 6.5e7}
xc4p l4p k4p trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint4}
xc4n l4n k4n trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint4}
xl5p voutp l5p vss rppd w=4u l={(base5 - 17.5) / 6.5e7}
xl5n voutn l5n vss rppd w=4u l={(base5 - 17.5) / 6.5e7}
xc5p l5p k5p trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint5}
xc5n l5n k5n trim0 trim1 trim2 trim3 trim4 vss capbank cnom={cnom_cint5}

* lead segments between bank and summing node
xs1p k1p gp1 en10b vss leadseg r={lead10_1}
xs1n k1n gn1 en10b vss leadseg r={lead10_1}
xs2p k2p gp2 en10b vss leadseg r={lead10_2}
xs2n k2n gn2 en10b vss leadseg r={lead10_2}
xs3p k3p gp3 en10b vss leadseg r={lead10_3}
xs3n k3n gn3 en10b vss leadseg r={lead10_3}
xs4p k4p gp4 en10b vss leadseg r={lead10_4}
xs4n k4n gn4 en10b vss leadseg r={lead10_4}
xs5p k5p gp5 en10b vss leadseg r={lead10_5}
xs5n k5n gn5 en10b vss leadseg r={lead10_5}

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

* 10 MHz branches
* In parallel every resistor into integrator i falls to R/m_i with m_i = 5 (1 + eps_i), where
* eps_i = SumG_i/(C_i wt) is how far the op-amp slows that integrator at tt. SumG_i is the
* 10 MHz mode's, so eps_i = 5 a_i/(1 - 5 a_i) with a_i the same ratio over the 2 MHz network.
* ft10 is fitted at tt so that the mode ratio at code 14 comes out at 5. It lies above the
* op-amps' unity gain inside the filter (146 MHz), because the lead resistors, set for phase,
* also lift each integrator's gain near the band edge.
* The input branch also takes up the 200 ohm source that the passband gain is specified with.
.param wt10={6.2832*ft10}
.param m1={5/(1 - 5*(1/r1in + 1/r11 + 1/r12)/(0.975806*cnom_cint1*wt10))}
.param m2={5/(1 - 5*(1/r21 + 1/r23)/(0.975806*cnom_cint2*wt10))}
.param m3={5/(1 - 5*(1/r32 + 1/r34)/(0.975806*cnom_cint3*wt10))}
.param m4={5/(1 - 5*(1/r43 + 1/r45)/(0.975806*cnom_cint4*wt10))}
.param m5={5/(1 - 5*(1/r54 + 1/r55)/(0.975806*cnom_cint5*wt10))}
.param rb1in={1/(1/(r1in/m1 - rsource) - 1/r1in)}

xb1inp vinp gn1 en10 vss branch r={rb1in}
xb1inn vinn gp1 en10 vss branch r={rb1in}
xb11p y1p gp1 en10 vss branch r={r11/(m1 - 1)}
xb11n y1n gn1 en10 vss branch r={r11/(m1 - 1)}
xb12p y2p gp1 en10 vss branch r={r12/(m1 - 1)}
xb12n y2n gn1 en10 vss branch r={r12/(m1 - 1)}
xb21p y1p gn2 en10 vss branch r={r21/(m2 - 1)}
xb21n y1n gp2 en10 vss branch r={r21/(m2 - 1)}
xb23p y3p gp2 en10 vss branch r={r23/(m2 - 1)}
xb23n y3n gn2 en10 vss branch r={r23/(m2 - 1)}
xb32p y2p gn3 en10 vss branch r={r32/(m3 - 1)}
xb32n y2n gp3 en10 vss branch r={r32/(m3 - 1)}
xb34p y4p gp3 en10 vss branch r={r34/(m3 - 1)}
xb34n y4n gn3 en10 vss branch r={r34/(m3 - 1)}
xb43p y3p gn4 en10 vss branch r={r43/(m4 - 1)}
xb43n y3n gp4 en10 vss branch r={r43/(m4 - 1)}
xb45p voutp gp4 en10 vss branch r={r45/(m4 - 1)}
xb45n voutn gn4 en10 vss branch r={r45/(m4 - 1)}
xb54p y4p gn5 en10 vss branch r={r54/(m5 - 1)}
xb54n y4n gp5 en10 vss branch r={r54/(m5 - 1)}
xb55p voutp gp5 en10 vss branch r={r55/(m5 - 1)}
xb55n voutn gn5 en10 vss branch r={r55/(m5 - 1)}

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
