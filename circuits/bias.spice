* bias: cascoded current mirrors and the common-mode voltage

.subckt bias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test bw10 en10 en10b vdd vss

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

* mode logic, en10 = bw10 and not test
xtin testb test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtip testb test vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnan1 en10b bw10 nn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnan2 nn1 testb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnap1 en10b bw10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnap2 en10b testb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* en10 drives every branch gate, about 5 pF
xenn en10 en10b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xenp en10 en10b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* 10 MHz boost, 10 uA more into each op-amp while en10 is high
xmbc1 ib1 iref nb1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb1 nb1 nb ns1 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1 ns1 en10 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmbc2 ib2 iref nb2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 nb2 nb ns2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2 ns2 en10 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmbc3 ib3 iref nb3 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb3 nb3 nb ns3 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms3 ns3 en10 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmbc4 ib4 iref nb4 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb4 nb4 nb ns4 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms4 ns4 en10 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmbc5 ib5 iref nb5 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb5 nb5 nb ns5 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms5 ns5 en10 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

.ends bias
