comparator_tran: delays, duty cycle and idle current on a 2.27 MHz sine

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/comparator.spice

.param vdd=1.2
.param fin=2.27meg
.param amp=0.125

* supply ramp, the comparator on its own source for its current
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcomp vddc vdd 0
vground vss 0 0

* bias, test rises at 4 us
iref vdd iref dc 20u
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm test vdd vss bias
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
let parked_high = outidle / vddidle

* current once biased
meas tran active avg i(vcomp) from=10u to=12u
let active_current_ua = -active * 1e6

* delays and duty cycle over the tenth input period after the sine starts
let half = vddidle / 2
let t0 = 5u + 10 / 2.27e6
meas tran tdiffup when v(diff)=0 rise=1 td=$&t0
meas tran tdiffdn when v(diff)=0 fall=1 td=$&tdiffup
meas tran tdiffup2 when v(diff)=0 rise=1 td=$&tdiffdn
meas tran toutup when v(out)=$&half rise=1 td=$&tdiffup
meas tran toutdn when v(out)=$&half fall=1 td=$&tdiffdn
meas tran toutup2 when v(out)=$&half rise=1 td=$&tdiffup2
let tpd_rise_ns = (toutup - tdiffup) * 1e9
let tpd_fall_ns = (toutdn - tdiffdn) * 1e9
let duty_pct = 100 * (toutdn - toutup) / (toutup2 - toutup)

* chatter: output rises counted against input rises once the sine runs
let late = time gt 5.2e-6
let ohigh = v(out) gt half
let ihigh = v(diff) gt 0
let npts = length(time)
let oup = (ohigh[1,npts-1] - ohigh[0,npts-2]) gt 0.5
let iup = (ihigh[1,npts-1] - ihigh[0,npts-2]) gt 0.5
let keep = late[1,npts-1]
let extra_edges = floor(mean(oup * keep) * (npts - 1) - mean(iup * keep) * (npts - 1) + 0.5)

print tpd_rise_ns tpd_fall_ns duty_pct idle_current_na active_current_ua parked_high extra_edges
.endc

.end
