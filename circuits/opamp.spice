* opamp: fully differential two-stage Miller op-amp with resistive CMFB

.subckt opamp inp inn outp outn vcm ib vdd vss

* bias input
* 20 uA sunk by the bias block. This 16u/0.5u diode is the unit of every PMOS
* source below, and every finger of that mirror is 16 um wide like it. Junction
* figures follow the drawn fingers, where each group of fingers has its own
* diffusion with two end strips.
xmb ib ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* tail, 10 units for 200 uA
xmt tail ib vdd vdd sg13_lv_pmos w=160u l=0.5u ng=10 as=35.2p ad=35.2p ps=196u pd=196u

* input pair
* 90 uA each at gm/Id 15 (tt). Headroom at ss_cold, 1.08 V:
* vcm 0.433 + Vsg 0.508 + Vdsat(tail) 0.128 = 1.069 V.
* Bodies sit on the tail to remove the body effect from Vsg.
xm1a da inp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as=28.8p ad=22.8p ps=166u pd=125u
xm1b db inn tail tail sg13_lv_pmos w=120u l=0.5u ng=12 as=28.8p ad=22.8p ps=166u pd=125u

* start-up helpers
* One tenth of the pair, about 9 uA each in normal operation. If the inputs are
* pulled near vdd the pair turns off and the whole tail flows here into the
* first stage, which drives the second stage on and brings the outputs back.
xmha da vcm tail tail sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.4u pd=25.4u
xmhb db vcm tail tail sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.4u pd=25.4u

* input cascodes
* Short and as wide as the pair. The lv NMOS loads leave too little gain in the
* first stage, so we cascode both sides to reach 60 dB into the filter's 10k loads.
xm2a o1a pcas da tail sg13_lv_pmos w=120u l=0.3u ng=12 as=28.8p ad=22.8p ps=166u pd=125u
xm2b o1b pcas db tail sg13_lv_pmos w=120u l=0.3u ng=12 as=28.8p ad=22.8p ps=166u pd=125u

* cascode gate, 5 uA into 40k, 0.5 pF to ground
* About vcm/2, so it scales with vcm over the resistor corners and keeps both the
* pair and the cascode saturated from ss_cold to ff_cold.
xmpb pcas ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpb pcas vss vss rppd w=1u l=154.5u
xcpb pcas vss cap_cmim w=18u l=18u

* first-stage loads, 100 uA each, gates from the CMFB amplifier
* Moderate inversion (Vdsat 0.15) so that load and cascode fit under the second
* stage's Vgs of 0.37 V at ff_cold.
xm3ca o1a cmx ya vss sg13_lv_nmos w=48u l=0.5u ng=2 as=16.3p ad=16.3p ps=97.4u pd=97.4u
xm3cb o1b cmx yb vss sg13_lv_nmos w=48u l=0.5u ng=2 as=16.3p ad=16.3p ps=97.4u pd=97.4u
xm3a ya cmb vss vss sg13_lv_nmos w=32u l=0.5u ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u
xm3b yb cmb vss vss sg13_lv_nmos w=32u l=0.5u ng=2 as=10.9p ad=10.9p ps=65.4u pd=65.4u

* second stage
* 420 uA each. Vdsat 0.17 at ss_hot stays under vcm - 0.25 V.
xm5a outp o1a vss vss sg13_lv_nmos w=80u l=0.4u ng=4 as=27.2p ad=15.2p ps=163u pd=81.5u
xm5b outn o1b vss vss sg13_lv_nmos w=80u l=0.4u ng=4 as=27.2p ad=15.2p ps=163u pd=81.5u
* 20 units
xm6a outp ib vdd vdd sg13_lv_pmos w=320u l=0.5u ng=20 as=70.4p ad=70.4p ps=393u pd=393u
xm6b outn ib vdd vdd sg13_lv_pmos w=320u l=0.5u ng=20 as=70.4p ad=70.4p ps=393u pd=393u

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
xmct ctail ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=5 as=17.6p ad=17.6p ps=98.2u pd=98.2u
xrg cms cmg vss rppd w=1u l=3.6u
* 50 uA each, wide for headroom at ss_cold like the main pair
xmc1 cmx cmg ctail ctail sg13_lv_pmos w=60u l=0.3u ng=4 as=20.4p ad=11.4p ps=123u pd=61.5u
xmc2 cmy vcm ctail ctail sg13_lv_pmos w=60u l=0.3u ng=4 as=20.4p ad=11.4p ps=123u pd=61.5u

* load reference, half of each load and cascode
* The 3.7k lifts the cascode gate by 0.18 V over the diode, the same trick as
* in the bias block. The vcm side is a copy so that both CMFB drains match.
xrc1 cmx cmb vss rppd w=1u l=14u
xmdc1 cmb cmx xd1 vss sg13_lv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.7u pd=48.7u
xmd1 xd1 cmb vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xrc2 cmy cmc vss rppd w=1u l=14u
xmdc2 cmc cmy xd2 vss sg13_lv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.7u pd=48.7u
xmd2 xd2 cmc vss vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

.ends opamp
