* stability: differential and common-mode loop gain of INT5 with its loads

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.param vdd=1.2

* supply and bias
vsup vdd 0 {vdd}
iref vdd iref dc 20u
xbias iref vdd vdd vdd vdd ib5 vdd vcm 0 vdd 0 bias

* The far ends of the resistors and capacitors stand for other integrators'
* outputs and virtual grounds, which sit at vcm. A buffer holds them there so
* that the bias block's vcm node carries no signal current.
evcm vfar 0 vcm 0 1

* op-amp under test
xamp vgp vgn ap an vcm ib5 vdd 0 opamp

* differential break at the outputs (Middlebrook)
vbrkp bp ap dc 0 ac 0
vbrkn bn an dc 0 ac 0
ibrkp 0 bp dc 0 ac 0
ibrkn 0 bn dc 0 ac 0

* common-mode break at the CMFB gate resistor, by current injection at each end
icms 0 xamp.cms dc 0 ac 0
icmg 0 xamp.cmg dc 0 ac 0

* integrating capacitors, 2.417 pF at code 14, with 0.41k phase-lead resistors
xrleadp bp leadp 0 rppd w=2u l=2.89u
xcintp leadp vgn cap_cmim w=40.14u l=40.14u
xrleadn bn leadn 0 rppd w=2u l=2.89u
xcintn leadn vgp cap_cmim w=40.14u l=40.14u

* own loss, 20.00k
xrlossp bp vgn 0 rppd w=1u l=77.12u
xrlossn bn vgp 0 rppd w=1u l=77.12u

* from INT4, 16.49k, and the feedforward from INT3, 1.071 pF
xrinp vfar vgn 0 rppd w=1u l=63.54u
xrinn vfar vgp 0 rppd w=1u l=63.54u
xcffp vfar vgn cap_cmim w=26.72u l=26.72u
xcffn vfar vgp cap_cmim w=26.72u l=26.72u

* switch and plate parasitics of the banks, 5% of the capacitors at this node
xcbankp vgn 0 cparasitic c={0.05*(2.417p+1.071p)}
xcbankn vgp 0 cparasitic c={0.05*(2.417p+1.071p)}

* output loads: ADC, feedforward into INT3, 24.25k into INT4, comparator gate, wire
cadcp bp 0 2p
cadcn bn 0 2p
xcoutp bp vfar cap_cmim w=19.85u l=19.85u
xcoutn bn vfar cap_cmim w=19.85u l=19.85u
xroutp bp vfar 0 rppd w=1u l=93.56u
xroutn bn vfar 0 rppd w=1u l=93.56u
xcwirep bp 0 cparasitic c=70f
xcwiren bn 0 cparasitic c=70f

.options method=gear reltol=1e-4
.control
set num_threads=1
op

* differential loop, voltage then current injection
alter @vbrkp[acmag]=1
alter @vbrkn[acmag]=1
alter @vbrkn[acphase]=180
ac dec 40 1k 3g
let tv = -(v(ap)-v(an))/(v(bp)-v(bn))
alter @vbrkp[acmag]=0
alter @vbrkn[acmag]=0
alter @ibrkp[acmag]=1
alter @ibrkn[acmag]=1
alter @ibrkn[acphase]=180
ac dec 40 1k 3g
let iamp = i(vbrkp)-i(vbrkn)
let ti = iamp/(2-iamp)
let tdm = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm find frequency when tdm_db=0 fall=last
meas ac ph_dm find tdm_ph when tdm_db=0 fall=last
* gain_dm_db is the loop gain at 1.5 MHz, where the distortion budget is set
meas ac gain_dm_db find tdm_db at=1.5e6
let pm_dm_deg = 180+ph_dm
let pm_dm_deg = pm_dm_deg-360*floor((pm_dm_deg+180)/360)
let ugf_dm_mhz = ugf_dm/1e6
print pm_dm_deg ugf_dm_mhz gain_dm_db

* common-mode loop
* With the gate resistor as the branch between cms and cmg, the two injections
* give the sense side (admittance ya and open-circuit gain k), the branch (y)
* and the gate side (yg). We solve for them and form the return ratio at the
* gate. The gate side sees nothing of cms but through the branch, which makes
* this equal to a Middlebrook break at the gate.
alter @ibrkp[acmag]=0
alter @ibrkn[acmag]=0
alter @icms[acmag]=1
ac dec 40 100k 3g
let vs1 = v(xamp.cms)
let vg1 = v(xamp.cmg)
alter @icms[acmag]=0
alter @icmg[acmag]=1
ac dec 40 100k 3g
let vs1 = ac3.vs1
let vg1 = ac3.vg1
let vs2 = v(xamp.cms)
let vg2 = v(xamp.cmg)
let y = 1/((vs1-vg1)*vg2/vg1-vs2+vg2)
let yg = y*(vs1-vg1)/vg1
let rhs1 = 1-y*(vs1-vg1)
let rhs2 = -y*(vs2-vg2)
let det = vs1*vg2-vg1*vs2
let ya = (rhs1*vg2-rhs2*vg1)/det
let yak = (vs1*rhs2-vs2*rhs1)/det
let tcm = (yak/ya)*(1/yg)/(1/ya+1/y+1/yg)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm find frequency when tcm_db=0 fall=last
meas ac ph_cm find tcm_ph when tcm_db=0 fall=last
let pm_cm_deg = 180+ph_cm
let pm_cm_deg = pm_cm_deg-360*floor((pm_cm_deg+180)/360)
let ugf_cm_mhz = ugf_cm/1e6
print pm_cm_deg ugf_cm_mhz
.endc
.end
