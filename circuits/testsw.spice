* testsw: test-mode switches that turn INT4 and INT5 into an oscillator

.subckt testsw x3p x3n s4p s4n f5p f5n s5p s5n x5p x5n test vcm vdd vss r4=18.01k rt=20k

* rppd length for a resistance r at width w (260 ohm/sq typ, 35 ohm um per contact)
.param wr=1e-6 wseg=0.5e-6
.param lr4={(r4 - 70e-6/wr)*(wr + 6e-9)/260}
.param lrt={(rt - 70e-6/wr)*(wr + 6e-9)/260}

* negative resistor, eight segments of 61.25k (490k), for a net loop Q of -16 to -18
.param rseg=61.25k
.param lseg={(rseg - 70e-6/wseg)*(wseg + 6e-9)/260}

* limiter gate divider, 40k over 180k
.param ltop={(40k - 70e-6/wseg)*(wseg + 6e-9)/260}
.param lbot={(180k - 70e-6/wseg)*(wseg + 6e-9)/260}

* test_b
xinvn test_b test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp test_b test vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INT3 into INT4, opened and grounded to vcm in test mode.
* 200 um keeps Ron under 90 ohm at ss, -40 C, 1.08 V for a vcm up to 0.48 V.
xr4p x3p m4p vss rppd w={wr} l={lr4}
xr4n x3n m4n vss rppd w={wr} l={lr4}
xs4p s4p test_b m4p vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xs4n s4n test_b m4n vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xh4p m4p test vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xh4n m4n test vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INT3 feedforward bank into INT5, opened and grounded to vcm in test mode
xs5fp s5p test_b f5p vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xs5fn s5n test_b f5n vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xh5fp f5p test vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xh5fn f5n test vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* termination of INT5, opened in test mode
xrtp x5p m5p vss rppd w={wr} l={lrt}
xrtn x5n m5n vss rppd w={wr} l={lrt}
xs5tp s5p test_b m5p vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xs5tn s5n test_b m5n vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

* crossed negative resistor, closed in test mode
xrnp1 x5p np1 vss rppd w={wseg} l={lseg}
xrnp2 np1 np2 vss rppd w={wseg} l={lseg}
xrnp3 np2 np3 vss rppd w={wseg} l={lseg}
xrnp4 np3 np4 vss rppd w={wseg} l={lseg}
xrnp5 np4 np5 vss rppd w={wseg} l={lseg}
xrnp6 np5 np6 vss rppd w={wseg} l={lseg}
xrnp7 np6 np7 vss rppd w={wseg} l={lseg}
xrnp8 np7 q5p vss rppd w={wseg} l={lseg}
xrnn1 x5n nn1 vss rppd w={wseg} l={lseg}
xrnn2 nn1 nn2 vss rppd w={wseg} l={lseg}
xrnn3 nn2 nn3 vss rppd w={wseg} l={lseg}
xrnn4 nn3 nn4 vss rppd w={wseg} l={lseg}
xrnn5 nn4 nn5 vss rppd w={wseg} l={lseg}
xrnn6 nn5 nn6 vss rppd w={wseg} l={lseg}
xrnn7 nn6 nn7 vss rppd w={wseg} l={lseg}
xrnn8 nn7 q5n vss rppd w={wseg} l={lseg}
xsnp s5n test q5p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsnn s5p test q5n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* amplitude limiter across INT5.
* Each PMOS conducts from its own output into its own virtual ground when that output rises.
* Its well sits on the opposite output and its gate on 0.82 of it, so the drive grows by nearly
* twice the swing per side and the loop settles near 0.13 V per side at tt, well under Vt.
* Driving the well as well as the gate narrows the spread of the turn-on over process.
xdtp x5n g5p vss rppd w={wseg} l={ltop}
xdbp g5p e5p vss rppd w={wseg} l={lbot}
xdtn x5p g5n vss rppd w={wseg} l={ltop}
xdbn g5n e5n vss rppd w={wseg} l={lbot}
xsdp e5p test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdn e5n test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlimp l5p g5p x5p x5n sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlimn l5n g5n x5n x5p sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xslp s5p test l5p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsln s5n test l5n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends testsw
