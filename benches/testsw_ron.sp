testsw_ron: on-resistance of the V3 and termination switches against their resistors, the block alone

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/testsw.spice

.param vdd=1.2

* filter mode: test low, so every series switch is on
vsupply vdd 0 dc {vdd}
vground vss 0 0
vtest test 0 dc 0

* vcm from an ideal source, the summing nodes on a copy of it. The bias block's vcm follows rppd,
* 0.361 to 0.444 V over the corners in the test loop (CI run of df897dc), and Ron rises steeply
* with it at ss_cold, so every corner is judged at 0.45 V, above all of them.
vvcm vcm 0 dc 0.45
eref ref 0 vcm 0 1

* 10 mV across each path. The feedforward inputs stay on the copy of vcm, because a bare
* switch would draw half a milliampere through the summing nodes' wiring.
vx3p x3p ref dc 10m
vx3n x3n ref dc 10m
vx5p x5p ref dc 10m
vx5n x5n ref dc 10m

xdut x3p x3n ref ref ref ref ref ref x5p x5n test vcm vdd vss testsw

* The drop across a switch is about 5 uV at tt on nodes near 0.4 V. The project's reltol=1e-4
* would accept 40 uV of error there, so this deck solves to 1e-6 of each node (0.4 uV) with
* vntol well under that.
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
set num_threads=1
op

* currents into each path, then the drops across each switch and each resistor
let i4p = -i(vx3p)
let i4n = -i(vx3n)
let itp = -i(vx5p)
let itn = -i(vx5n)
let ron_r4p = (v(xdut.m4p) - v(ref)) / i4p
let ron_r4n = (v(xdut.m4n) - v(ref)) / i4n
let ron_rtp = (v(xdut.m5p) - v(ref)) / itp
let ron_rtn = (v(xdut.m5n) - v(ref)) / itn
let r4p = (v(x3p) - v(xdut.m4p)) / i4p
let r4n = (v(x3n) - v(xdut.m4n)) / i4n
let rtp = (v(x5p) - v(xdut.m5p)) / itp
let rtn = (v(x5n) - v(xdut.m5n)) / itn

* the worse side of each pair
let pct4p = 100 * ron_r4p / r4p
let pct4n = 100 * ron_r4n / r4n
let pctp = 100 * ron_rtp / rtp
let pctn = 100 * ron_rtn / rtn
let ron_r4_pct = (pct4p + pct4n + abs(pct4p - pct4n)) / 2
let ron_rt_pct = (pctp + pctn + abs(pctp - pctn)) / 2
let ron_r4_ohm = (ron_r4p + ron_r4n + abs(ron_r4p - ron_r4n)) / 2
let ron_rt_ohm = (ron_rtp + ron_rtn + abs(ron_rtp - ron_rtn)) / 2
let r4_ohm = r4p
let rt_ohm = rtp

print ron_r4_pct ron_rt_pct ron_r4_ohm ron_rt_ohm r4_ohm rt_ohm
.endc

.end
