* comparator: continuous-time, for the test-mode oscillator

.subckt comparator inp inn out ib vdd vss

* bias diode, 20 uA sunk by the bias block in test mode only
xmb ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* enable, derived from the bias itself because there is no test pin here.
* With no current in ib the mirror is off and the rppd holds en low, which parks both gain stages.
xmen en ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xren en vss vss rppd w=0.5u l=389u
xenbn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 20 uA tail, bodies on the tail to keep Vsg low at 1.08 V
xmt tail ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm1 o1a inn tail tail sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm2 o1 inp tail tail sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* mirror load
xm3 o1a o1a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 o1 o1a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage, 20 uA up. M6 is a little under twice the load width, which
* trades about 1 mV of static input offset for equal rise and fall delays.
xm6 o2 o1 vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xm7 o2 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* parking in filter mode: o1 low, o2 high, out high
xpk1 o1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpk2 o2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
xi1n o3 o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p o3 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n out o3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p out o3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends comparator
