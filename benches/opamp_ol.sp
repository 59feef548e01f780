* opamp_ol: open-loop gain and output swing of one op-amp into the INT5 load

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.param vdd=1.2

.include opamp_load.spice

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
