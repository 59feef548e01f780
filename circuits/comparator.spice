* comparator: continuous-time, a differential pair into two inverters

.subckt comparator inp inn out ib vdd vss

* bias diode, 20 uA sunk by the bias block in test mode only
xmb ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* enable, derived from the bias itself because there is no test pin here.
* With no current in ib the mirror is off and the rppd holds en low, which parks the pair's output high.
xmen en ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xren en vss vss rppd w=0.5u l=389u

* input pair, 20 uA tail, bodies on the tail to keep Vsg low at 1.08 V
* inp sits on the diode side, so the pair's output and out both rise with inp.
xmt tail ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm1 o1a inp tail tail sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm2 o1 inn tail tail sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* mirror load
xm3 o1a o1a foot vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 o1 o1a foot vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* parking in filter mode: o1 high, out high
* The footer must open with the pull-up. Otherwise the pull-up feeds the pair
* backwards (o1 acts as the source of the inn device) and 50 uA flows into the mirror.
xpk o1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xft foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters
* The first one is skewed (NMOS eight times the PMOS) so that it trips near the
* mirror's balanced level. With 1u over 2u it tripped well above it, and at
* ff_cold the rise came 7.5 ns late and the fall 3.8 ns early.
xi1n o2 o1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi1p o2 o1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n out o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p out o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends comparator
