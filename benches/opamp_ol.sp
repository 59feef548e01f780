* opamp_ol: open-loop gain and output swing of one op-amp into the INT5 load

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.param vdd=1.2

* supply and bias
vsup vdd 0 {vdd}
iref vdd iref dc 20u
xbias iref vdd vdd vdd ib4 ib5 vdd vcm 0 vdd 0 bias
evcm vfar 0 vcm 0 1

* open loop, DC feedback through 1 kH and signal through 1 F
xamp inp inn outp outn vcm ib5 vdd 0 opamp
lfbp outp inn 1k
lfbn outn inp 1k
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
csigp sigp inp 1
csign sign inn 1

* INT5 load per side: integrating capacitor and lead resistor to the driven
* input, own loss, 24.25k into INT4, 0.591 pF into INT3, ADC, comparator, wire
xrleadp outp leadp 0 rppd w=2u l=2.89u
xcintp leadp vfar cap_cmim w=40.14u l=40.14u
xrleadn outn leadn 0 rppd w=2u l=2.89u
xcintn leadn vfar cap_cmim w=40.14u l=40.14u
xrlossp outp vfar 0 rppd w=1u l=77.12u
xrlossn outn vfar 0 rppd w=1u l=77.12u
xroutp outp vfar 0 rppd w=1u l=93.56u
xroutn outn vfar 0 rppd w=1u l=93.56u
xcoutp outp vfar cap_cmim w=19.85u l=19.85u
xcoutn outn vfar cap_cmim w=19.85u l=19.85u
cloadp outp 0 2.07p
cloadn outn 0 2.07p

* swing: inverting gain of one with 20k, same output load
xswing sinp sinn soutp soutn vcm ib4 vdd 0 opamp
edrvp dp vfar vdrive 0 0.5
edrvn dn vfar vdrive 0 -0.5
vdrive vdrive 0 dc 0
xrsip dp sinn 0 rppd w=1u l=77.12u
xrsin dn sinp 0 rppd w=1u l=77.12u
xrsfp soutp sinn 0 rppd w=1u l=77.12u
xrsfn soutn sinp 0 rppd w=1u l=77.12u
xrslp soutp vfar 0 rppd w=1u l=93.56u
xrsln soutn vfar 0 rppd w=1u l=93.56u
csp soutp 0 2.07p
csn soutn 0 2.07p

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let idd_ma = -i(vsup)/1m
let vcm_v = v(vcm)
print idd_ma vcm_v

* gain, GBW (gain times frequency at 5 MHz), unity-gain frequency
ac dec 40 10 3g
let ad = v(outp)-v(outn)
let ad_db = db(ad)
let ad_ph = 180/pi*cph(ad)
meas ac gain_db find ad_db at=10
meas ac g5 find ad_db at=5e6
meas ac ugf find frequency when ad_db=0
meas ac phu find ad_ph when ad_db=0
let gbw_mhz = 5*10^(g5/20)
let ugf_mhz = ugf/1e6
let pm_ol_deg = 180+phu
let pm_ol_deg = pm_ol_deg-360*floor((pm_ol_deg+180)/360)
print gain_db gbw_mhz ugf_mhz pm_ol_deg

* Open-loop gain at +-0.25 V per side, from the slope of the output against
* the op-amp's own input along a DC sweep of the closed loop.
dc vdrive -0.6 0.6 0.005
let vod = v(soutp)-v(soutn)
let vid = v(sinp)-v(sinn)
let aol = abs(deriv(vod)/deriv(vid))
let aol_db = db(aol)
meas dc swing_lo_db find aol_db when vod=-0.5
meas dc swing_hi_db find aol_db when vod=0.5
let swing_gain_db = (swing_lo_db+swing_hi_db-abs(swing_lo_db-swing_hi_db))/2
print swing_gain_db
.endc
.end
