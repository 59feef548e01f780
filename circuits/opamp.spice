* opamp: fully differential two-stage Miller op-amp with resistive CMFB

.subckt opamp inp inn outp outn vcm ib vdd vss

* bias input
* 20 uA sunk by the bias block. This 16u/0.5u diode is the unit of every PMOS
* source below.
xmb ib ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* tail, 10 units for 200 uA
xmt tail ib vdd vdd sg13_lv_pmos w=160u l=0.5u ng=40 as=31.6p ad=30.4p ps=184u pd=175u

* input pair
* 90 uA each at gm/Id 15 (tt). Headroom at ss_cold, 1.08 V:
* vcm 0.433 + Vsg 0.508 + Vdsat(tail) 0.128 = 1.069 V.
* Bodies sit on the tail to remove the body effect from Vsg.
xm1a da inp tail tail sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
xm1b db inn tail tail sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=140u pd=129u

* start-up helpers
* One tenth of the pair, about 9 uA each in normal operation. If the inputs are
* pulled near vdd the pair turns off and the whole tail flows here into the
* first stage, which drives the second stage on and brings the outputs back.
xmha da vcm tail tail sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmhb db vcm tail tail sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* input cascodes
* Short and as wide as the pair. The lv NMOS loads leave too little gain in the
* first stage, so we cascode both sides to reach 60 dB into the filter's 10k loads.
xm2a o1a pcas da tail sg13_lv_pmos w=120u l=0.3u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
xm2b o1b pcas db tail sg13_lv_pmos w=120u l=0.3u ng=24 as=24.3p ad=22.8p ps=140u pd=129u

* cascode gate, 5 uA into 40k, 0.5 pF to ground
* About vcm/2, so it scales with vcm over the resistor corners and keeps both the
* pair and the cascode saturated from ss_cold to ff_cold.
xmpb pcas ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpb pcas vss vss rppd w=1u l=154.5u
xcpb pcas vss cap_cmim w=18u l=18u

* first-stage loads, 100 uA each, gates from the CMFB amplifier
* Moderate inversion (Vdsat 0.15) so that load and cascode fit under the second
* stage's Vgs of 0.37 V at ff_cold.
xm3ca o1a cmx ya vss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xm3cb o1b cmx yb vss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xm3a ya cmb vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xm3b yb cmb vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* second stage
* 420 uA each. Vdsat 0.17 at ss_hot stays under vcm - 0.25 V.
xm5a outp o1a vss vss sg13_lv_nmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xm5b outn o1b vss vss sg13_lv_nmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
* 20 units
xm6a outp ib vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80 as=62p ad=60.8p ps=359u pd=350u
xm6b outn ib vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80 as=62p ad=60.8p ps=359u pd=350u

* Miller compensation
* 1.18 pF sets GBW to 125 MHz at ss_hot. The 0.97k puts the zero in the left
* half plane near 170 MHz, which we tuned for phase margin in the INT5 and INT3
* loops over the four corners.
xcca ccaz o1a cap_cmim w=28u l=28u
xrza outp ccaz vss rppd w=1u l=3.5u
xccb ccbz o1b cap_cmim w=28u l=28u
xrzb outn ccbz vss rppd w=1u l=3.5u

* output common-mode sense
* 196k per side loads the 10k filter nodes by 5%. The 150 fF across each resistor
* keeps the sense node fast against the CMFB gate.
xrsa outp cms vss rppd w=0.5u l=385u
xrsb outn cms vss rppd w=0.5u l=385u
xcsa outp cms cap_cmim w=10u l=10u
xcsb outn cms cap_cmim w=10u l=10u

* CMFB amplifier
* The 1k gate resistor lets the stability testbench split the CM loop at the
* gate by current injection at cms and cmg. Both node names must survive into
* the extracted netlist.
xmct ctail ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xrg cms cmg vss rppd w=1u l=3.6u
* 50 uA each, wide for headroom at ss_cold like the main pair
xmc1 cmx cmg ctail ctail sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
xmc2 cmy vcm ctail ctail sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* load reference, half of each load and cascode
* The 3.7k lifts the cascode gate by 0.18 V over the diode, the same trick as
* in the bias block. The vcm side is a copy so that both CMFB drains match.
xrc1 cmx cmb vss rppd w=1u l=14u
xmdc1 cmb cmx xd1 vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmd1 xd1 cmb vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xrc2 cmy cmc vss rppd w=1u l=14u
xmdc2 cmc cmy xd2 vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmd2 xd2 cmc vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

.ends opamp
