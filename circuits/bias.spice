* bias: cascoded current mirrors and the common-mode voltage

.subckt bias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test vdd vss

* NMOS reference, 20 uA pushed into iref
* The 10k in the diode branch lifts the cascode gates 0.2 V above the mirror
* gates, which keeps the mirror devices saturated without a second bias branch.
xrn iref nb vss rppd w=1u l=38.4u
* cascodes 8u/0.5u, mirrors 8u/1u (Vdsat 0.13 to 0.18)
xmnc0 nb iref nc0 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn0 nc0 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* op-amp sinks, 20 uA each (1:1)
xmnc1 ib1 iref nc1 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn1 nc1 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc2 ib2 iref nc2 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn2 nc2 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc3 ib3 iref nc3 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn3 nc3 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc4 ib4 iref nc4 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn4 nc4 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc5 ib5 iref nc5 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn5 nc5 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* comparator sink, 20 uA in test mode only
* The switch sits at the foot of the mirror, where its gate sees the whole
* supply, so 10u/0.13u drops under 5 mV. With test low every gate is still driven.
xmncc ibc iref ncc vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc ncc nb nsw vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmsw nsw test vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* PMOS reference, 20 uA
* Same cascode trick with 7.5k (0.15 V). A larger drop starves the NMOS
* sink below at ss_cold, 1.08 V.
xmnc6 pa iref nc6 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn6 nc6 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrp pb pa vss rppd w=1u l=28.8u
* cascode 16u/0.3u, mirror 16u/0.5u like the op-amp unit
xmpc0 pb pa pc vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmp0 pc pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* common-mode voltage, 20 uA into 20k
* 0.40 V at tt, 0.36 to 0.44 V over the corners because it follows rppd.
* The cascoded source keeps supply ripple on vcm 33 to 39 dB down up to 1 MHz,
* and the 5 pF (pole at 1.6 MHz) filters what lies above.
xmp1 pd1 pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmpc1 vcm pa pd1 vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xrv vcm vss vss rppd w=1u l=77.1u
xcv vcm vss cap_cmim w=57.7u l=57.7u

.ends bias
