testsw_linear: the INT4/INT5 loop's small-signal frequency, and the test switches' Ron

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice

.param vdd=1.2
* the test switches' own V3 and termination resistors, for Ron as a share of each
.param r43=18.01k r55=20k
.csparam r43={r43} r55={r55}
.include testsw_frame.spice

* a copy of the loop with a 5 mV kick, which keeps the limiter off for its first periods
xsmall vdd vss test vcm_small s5p s5n loop kick=5m
bsmall small 0 v = v(s5p) - v(s5n)

* the switches alone, always in filter mode, for Ron of the series switches.
* Its virtual grounds sit on a copy of the loop's vcm and its inputs 10 mV above.
bref ref 0 v = v(vcm_small)
bx3 x3r 0 v = v(vcm_small) + 0.01
bx5 x5r 0 v = v(vcm_small) + 0.01
bf5 f5r 0 v = v(vcm_small) + 0.01
vmx3 x3r x3m 0
vmx5 x5r x5m 0
vmf5 f5r f5m 0
xron x3m ref ref ref f5m ref ref ref x5m ref vss ref vdd vss testsw
bron4 ron4 0 v = (v(xron.m4p) - v(ref)) / i(vmx3)
bront ront 0 v = (v(xron.m5p) - v(ref)) / i(vmx5)
bronf ronf 0 v = (v(f5m) - v(ref)) / i(vmf5)

* the loop deck's options, so that both decks take the same kind of step
.options method=gear reltol=1e-4 pivrel=0.1
.save v(s5p) v(s5n) v(vcm_small) v(small) v(ron4) v(ront) v(ronf)

.control
set num_threads=1
let ttest = 4e-6
* four periods of a loop near 2 MHz end about 2 us after test rises; 5 us leaves room at the
* slow corners
tran 2n 9u 0 2n

* Ron of each series switch before test rises
let tron = ttest - 0.2e-6
meas tran ron_r4_ohm find v(ron4) at=$&tron
meas tran ron_rt_ohm find v(ront) at=$&tron
meas tran ron_f5_ohm find v(ronf) at=$&tron
meas tran vcm_v find v(vcm_small) at=$&tron
let ron_r4_pct = 100 * ron_r4_ohm / r43
let ron_rt_pct = 100 * ron_rt_ohm / r55

* linear frequency over the first 4 periods after test rises
meas tran tlinear1 when v(small)=0 rise=1 td=$&ttest
meas tran tlinear2 when v(small)=0 rise=5 td=$&ttest
meas tran small_peak_v max v(small) from=$&tlinear1 to=$&tlinear2
let f_linear_mhz = 4 / (tlinear2 - tlinear1) * 1e-6

print ron_r4_ohm ron_rt_ohm ron_f5_ohm ron_r4_pct ron_rt_pct vcm_v
print f_linear_mhz small_peak_v
.endc

.end
