testsw_loop: test switches, Ron and the INT4/INT5 oscillator at code 14

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice

.param vdd=1.2
.param r43=18.01k r55=20k
.csparam r43={r43} r55={r55}

* The INT4/INT5 loop with its own bias, loads and test switches. The tester's
* 0.1 V kick starts it near its final amplitude; a kick of 5 mV keeps the limiter
* off for the first periods and so gives the linear loop frequency.
.subckt loop vdd vss test vcm x5p x5n kick=0.1
* bias, unused sinks parked on the supply
iref vdd iref dc 20u
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test vss en10 en10b vdd vss bias
vpark1 ib1 vdd 0
vpark2 ib2 vdd 0
vpark3 ib3 vdd 0

* INT3 outputs: the differential kick, held until test rises
vkick kick 0 dc {kick} pwl(0 {kick} 4u {kick} 4.001u 0)
by3p y3p 0 v = v(vcm) + v(kick) / 2
by3n y3n 0 v = v(vcm) - v(kick) / 2

* INT4 and INT5 at code 14, in their networks
xop4 gn4 gp4 y4p y4n vcm ib4 vdd vss opamp
xnet4 y3p y3n y4p y4n x5p x5n gp4 gn4 vss vdd vdd vdd vss en10 en10b vss net4
xop5 gn5 gp5 x5p x5n vcm ib5 vdd vss opamp
xnet5 y3p y3n y4p y4n x5p x5n gp5 gn5 f5p f5n vss vdd vdd vdd vss en10 en10b vss net5

* loads outside the loop: INT3's network with its virtual ground (a buffered copy of vcm),
* the ADC, the comparator and wire
efar far 0 vcm 0 1
xnet3 far far far far y3p y3n y4p y4n x5p x5n far far vss vdd vdd vdd vss en10 en10b vss net3
cadcp x5p 0 2p
cadcn x5n 0 2p
xcmp x5p x5n cmp_out ibc vdd vss comparator
ccmp cmp_out 0 5f
xw4p y4p vss cparasitic c=50f
xw4n y4n vss cparasitic c=50f
xw5p x5p vss cparasitic c=50f
xw5n x5n vss cparasitic c=50f
xg4p gp4 vss cparasitic c=20f
xg4n gn4 vss cparasitic c=20f
xg5p gp5 vss cparasitic c=20f
xg5n gn5 vss cparasitic c=20f

* device under test
xtest y3p y3n gn4 gp4 f5p f5n gp5 gn5 x5p x5n test vcm vdd vss testsw r4={r43} rt={r55}
.ends loop

* supply ramp through 1 ohm and 1 nH
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0

* test rises at 4 us with a 1 ns edge
vtestin testin 0 dc 0 pwl(0 0 4u 0 4.001u 1)
btest test 0 v = v(vdd) * v(testin)

* the loop as the tester starts it, and a copy for the linear frequency
xtester vdd vss test vcm x5p x5n loop kick=0.1
xsmall vdd vss test vcm_small s5p s5n loop kick=5m

* the switches alone, always in filter mode, for Ron of the series switches.
* Its virtual grounds sit on a copy of vcm and its inputs 10 mV above.
bref ref 0 v = v(vcm)
bx3 x3r 0 v = v(vcm) + 0.01
bx5 x5r 0 v = v(vcm) + 0.01
bf5 f5r 0 v = v(vcm) + 0.01
vmx3 x3r x3m 0
vmx5 x5r x5m 0
vmf5 f5r f5m 0
xron x3m ref ref ref f5m ref ref ref x5m ref vss ref vdd vss testsw r4={r43} rt={r55}

* measurement nodes
bdiff diff 0 v = v(x5p) - v(x5n)
bsmall small 0 v = v(s5p) - v(s5n)
bron4 ron4 0 v = (v(xron.m4p) - v(ref)) / i(vmx3)
bront ront 0 v = (v(xron.m5p) - v(ref)) / i(vmx5)
bronf ronf 0 v = (v(f5m) - v(ref)) / i(vmf5)

* A larger pivot threshold: with the drawn networks the loop's matrix at ff with wcs passives left
* the default threshold reordering at every step, and the deck ran past 30 minutes.
.options method=gear reltol=1e-4 pivrel=0.1
.save v(x5p) v(x5n) v(vcm) v(diff) v(small) v(ron4) v(ront) v(ronf)

.control
set num_threads=1
let ttest = 4e-6
let tstop = 44e-6
tran 2n 44u 0 2n

* Ron of each series switch before test rises
let tron = ttest - 0.2e-6
meas tran ron_r4_ohm find v(ron4) at=$&tron
meas tran ron_rt_ohm find v(ront) at=$&tron
meas tran ron_f5_ohm find v(ronf) at=$&tron
meas tran vcm_v find v(vcm) at=$&tron
let ron_r4_pct = 100 * ron_r4_ohm / r43
let ron_rt_pct = 100 * ron_rt_ohm / r55

* loop frequency over 20 periods in the last 13 us, the linear one over the
* small copy's first 4 periods after test rises, and the first 4 of the loop itself
let tlate = tstop - 13e-6
meas tran tlate1 when v(diff)=0 rise=1 td=$&tlate
meas tran tlate2 when v(diff)=0 rise=21 td=$&tlate
meas tran tearly1 when v(diff)=0 rise=1 td=$&ttest
meas tran tearly2 when v(diff)=0 rise=5 td=$&ttest
meas tran tlinear1 when v(small)=0 rise=1 td=$&ttest
meas tran tlinear2 when v(small)=0 rise=5 td=$&ttest
meas tran small_peak_v max v(small) from=$&tlinear1 to=$&tlinear2
let f_loop_mhz = 20 / (tlate2 - tlate1) * 1e-6
let f_start_mhz = 4 / (tearly2 - tearly1) * 1e-6
let f_linear_mhz = 4 / (tlinear2 - tlinear1) * 1e-6
let pull_pct = 100 * (f_loop_mhz / f_linear_mhz - 1)

* amplitude per side in 0.5 us windows, settled once every later window is within 5 % of the last
let nwin = 80
let amp = vector(nwin)
let k = 0
while k lt nwin
  let t0 = ttest + k * 0.5e-6
  let t1 = t0 + 0.5e-6
  meas tran wmax max v(x5p) from=$&t0 to=$&t1
  meas tran wmin min v(x5p) from=$&t0 to=$&t1
  let amp[k] = (wmax - wmin) / 2
  let k = k + 1
end
let amp_side_v = amp[nwin - 1]
let last = 0
let k = 0
while k lt nwin
  if abs(amp[k] / amp_side_v - 1) gt 0.05
    let last = k + 1
  end
  let k = k + 1
end
let startup_us = last * 0.5

print ron_r4_ohm ron_rt_ohm ron_f5_ohm ron_r4_pct ron_rt_pct vcm_v
print f_loop_mhz f_start_mhz f_linear_mhz small_peak_v pull_pct amp_side_v startup_us
.endc

.end
