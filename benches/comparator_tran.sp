comparator_tran: output phases, delays, duty cycle and idle current on a 2.8 MHz sine

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/comparator.spice

* The fastest test loop (ff, bcs passives, code 14) counted 547 edges in 100 us
* in the trim bench at ff_cold (2.74 MHz) with about 94 mV per side, so a faster
* and smaller sine is the harder case.
.param vdd=1.2
.param fin=2.8meg
.param amp=0.09
.csparam fin={fin}

* supply ramp, the comparator on its own source for its current
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcomp vddc vdd 0
vground vss 0 0

* bias, test rises at 4 us
iref vdd iref dc 20u
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test vss en10 en10b vdd vss bias
vpark1 ib1 vdd 0
vpark2 ib2 vdd 0
vpark3 ib3 vdd 0
vpark4 ib4 vdd 0
vpark5 ib5 vdd 0
vtestin testin 0 dc 0 pwl(0 0 4u 0 4.001u 1)
btest test 0 v = v(vdd) * v(testin)

* INT5 outputs: a sine of amp per side around vcm, through 100 ohm
vsine sine 0 dc 0 sin(0 {amp} {fin} 5u)
bdrvp drvp 0 v = v(vcm) + v(sine)
bdrvn drvn 0 v = v(vcm) - v(sine)
rdrvp drvp inp 100
rdrvn drvn inn 100

* device under test, into the counter's input
xcmp inp inn out ibc vddc vss comparator
cload out 0 5f

* measurement node
bdiff diff 0 v = v(inp) - v(inn)

.options method=gear reltol=1e-4
.save v(out) v(diff) i(vcomp) v(vdd)

.control
set num_threads=1
tran 0.1n 12u 0 0.1n

* idle current in filter mode, before test rises
meas tran idle avg i(vcomp) from=3u to=4u
let idle_current_na = -idle * 1e9
meas tran outidle avg v(out) from=3u to=4u
meas tran vddidle avg v(vdd) from=3u to=4u
let parked_high = outidle gt 0.9 * vddidle
let parked_level_pct = 100 * outidle / vddidle

* current once biased
meas tran active avg i(vcomp) from=10u to=12u
let active_current_ua = -active * 1e6

* delays and duty cycle over the tenth input period after the sine starts
* Each output edge is sought from a quarter period ahead of its input crossing,
* so an offset that makes it early reads as a negative delay.
let half = vddidle / 2
let t0 = 5u + 10 / fin
meas tran tdiffup when v(diff)=0 rise=1 td=$&t0
meas tran tdiffdn when v(diff)=0 fall=1 td=$&tdiffup
meas tran tdiffup2 when v(diff)=0 rise=1 td=$&tdiffdn
let tearly = 1 / (4 * fin)
let tup = tdiffup - tearly
let tdn = tdiffdn - tearly
let tup2 = tdiffup2 - tearly
meas tran toutup when v(out)=$&half rise=1 td=$&tup
meas tran toutdn when v(out)=$&half fall=1 td=$&tdn
meas tran toutup2 when v(out)=$&half rise=1 td=$&tup2
let tpd_rise_ns = (toutup - tdiffup) * 1e9
let tpd_fall_ns = (toutdn - tdiffdn) * 1e9
let duty_pct = 100 * (toutdn - toutup) / (toutup2 - toutup)

* shortest output phase over eight periods from the third one on
* The count starts just after an output fall, so rise k comes before fall k.
* A measure that fails leaves its name undefined, and the error voids the run.
let tstart = 5u + 2 / fin
meas tran tfirst when v(out)=$&half fall=1 td=$&tstart
let tbase = tfirst + 1n
let trises = vector(9) * 0
let tfalls = vector(9) * 0
foreach k 1 2 3 4 5 6 7 8 9
  meas tran trise{$k} when v(out)=$&half rise={$k} td=$&tbase
  meas tran tfall{$k} when v(out)=$&half fall={$k} td=$&tbase
  let trises[{$k} - 1] = trise{$k}
  let tfalls[{$k} - 1] = tfall{$k}
end
let high_ns = (tfalls[0,7] - trises[0,7]) * 1e9
let low_ns = (trises[1,8] - tfalls[0,7]) * 1e9
let min_high_ns = vecmin(high_ns)
let min_low_ns = vecmin(low_ns)
let min_phase_ns = (min_high_ns + min_low_ns - abs(min_high_ns - min_low_ns)) / 2

* chatter: output rises counted against input rises once the sine runs
let late = time gt 5.2e-6
let ohigh = v(out) gt half
let ihigh = v(diff) gt 0
let npts = length(time)
let oup = (ohigh[1,npts-1] - ohigh[0,npts-2]) gt 0.5
let iup = (ihigh[1,npts-1] - ihigh[0,npts-2]) gt 0.5
let keep = late[1,npts-1]
let extra_edges = floor(mean(oup * keep) * (npts - 1) - mean(iup * keep) * (npts - 1) + 0.5)

print tpd_rise_ns tpd_fall_ns duty_pct min_high_ns min_low_ns min_phase_ns
print idle_current_na active_current_ua parked_high parked_level_pct extra_edges
.endc

.end
