* bias: cascoded current mirrors, the common-mode voltage, and the 10 MHz mode's
* constant-gm reference with its mode logic

.subckt bias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test bw10 en10 en10b vdd vss

* NMOS reference, 20 uA pushed into iref
* The 10k in the diode branch lifts the cascode gates 0.2 V above the mirror
* gates, which keeps the mirror devices saturated without a second bias branch.
xrn iref nb vss rppd w=1u l=38.4u
* cascodes 8u/0.5u, mirrors 8u/1u (Vdsat 0.13 to 0.18)
xmnc0 nb iref nc0 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn0 nc0 nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* op-amp sinks, 20 uA each (1:1) in the 2 MHz mode
* Their gates sit on two buses, nco (cascodes) and nbo (mirrors), which the mode
* switches below connect to iref and nb (2 MHz) or to the constant-gm
* reference's rt and rn (10 MHz). No current flows in a gate, so in the 2 MHz
* mode every sink sees the gate voltages of the original mirror.
xmnc1 ib1 nco nc1 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn1 nc1 nbo vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc2 ib2 nco nc2 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn2 nc2 nbo vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc3 ib3 nco nc3 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn3 nc3 nbo vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc4 ib4 nco nc4 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn4 nc4 nbo vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnc5 ib5 nco nc5 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn5 nc5 nbo vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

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

* constant-gm reference for the 10 MHz mode
* A beta multiplier. xmr1 is the reference device, a PMOS of the op-amp input
* pair's type and length at the pair's current density (13.5u for 11 uA against
* 120u for the 96 uA of each pair device), and xmr2 is four of it with the rppd
* in its source, its body on its source as the pair has its body on the tail.
* The loop holds Vsg1 - Vsg2 = I R, so gm1 = k / R (k = 1.15 here), and the
* pair's gm, mirrored at the same density, follows 1/R as the ladder's
* conductances do; wt = gm/Cc then follows 1/(R C).
* 6.75 kOhm (26 um) gives 21.9 uA a sink at tt. The op-amp's unity-gain
* frequency peaks near 24 uA (its cascode gate, ib/4 into 40k, pushes the pair
* towards triode above that), and this level keeps ss_hot below its peak,
* where it still tracks. The reference runs at half the sinks' current to
* cost the 2 MHz mode 13 uA (it runs in both modes).
xmr1 ra ra vdd vdd sg13_lv_pmos w=13.5u l=0.5u ng=3 as=3.24p ad=3.24p ps=19.4u pd=19.4u
xmr2 rt ra rs rs sg13_lv_pmos w=54u l=0.5u ng=12 as=11.6p ad=10.3p ps=68.2u pd=58.6u
xrr vdd rs vss rppd w=1u l=26u
* NMOS side: the 2 MHz reference diode (rt, rn) and one of its sinks (into ra)
* again at half width, one 4 um finger like each finger of the sinks, so the
* five sinks mirror the reference 2:1 with the same cascode trick (20k for the
* 0.2 V lift at half the current).
* The diode must sit on the rppd side: with the diode on xmr1 the loop gain at
* the operating point is 1 + gm R, and that point is unstable.
xrrn rt rn vss rppd w=0.5u l=38.4u
xmrc2 rn rt rc2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrn2 rc2 rn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrc1 ra rt rc1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrn1 rc1 rn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* With no current rn sits at vss, xmss is off and the long PMOS (tens of nA)
* pulls sn to vdd, so xmsk pulls ra down and the loop starts. Once the
* reference runs, xmss holds sn within 15 mV of vss and xmsk is off.
* The reference runs in both modes, so start-up happens once, from the supply.
xmsp sn vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss sn rn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsk ra sn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mode switches on the sink buses, transmission gates
* Both devices, because iref sits near 0.65 V and nb near 0.45 V and the
* supply may be 1.08 V. Only gates hang on the buses, so no current flows.
* 2 MHz (en10 low): nco from iref, nbo from nb
xtn1 nbo en10b nb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp1 nbo en10 nb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn2 nco en10b iref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp2 nco en10 iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 MHz (en10 high): nco from rt, nbo from rn
xtn3 nbo en10 rn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp3 nbo en10b rn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn4 nco en10 rt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp4 nco en10b rt vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mode logic: en10 = bw10 and not test
xltp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xltn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nand: e0 = not (bw10 and testb)
xlap e0 bw10 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlbp e0 testb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlan e0 bw10 lx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlbn lx testb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcp e1 e0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcn e1 e0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output drivers into a few pF each
* About 3 kOhm at ss_cold: 5 pF settles within 1 % in 24 ns (bias_alone). Each driver
* has an input of its own, so neither output waits on the other's load.
xdap en10 e0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdan en10 e0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbp en10b e1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdbn en10b e1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias
