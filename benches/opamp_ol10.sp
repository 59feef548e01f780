* opamp_ol10: open-loop gain of one op-amp in the 10 MHz mode, into the loads of that mode,
* against the same op-amp on the 2 MHz mode's bias, and the tracking figure wt R C

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.param vdd=1.2

vsup vdd 0 {vdd}

* Two biases: bw10 high (10 MHz, constant-gm reference) and low (2 MHz, iref).
* Unused sinks sit on the supply.
iref1 vdd iref1 dc 20u
xbias10 iref1 vdd vdd vdd ib4 ib5 vdd vcm 0 vdd en10 en10b vdd 0 bias
iref2 vdd iref2 dc 20u
xbias2 iref2 vdd vdd vdd vdd ib2m vdd vcm2 0 0 en10l en10bl vdd 0 bias
evcm vfar 0 vcm 0 1

* Open loop, DC feedback through 1 kH and signal through 1 mF. The gain is taken
* against the op-amp's own input, v(inp) - v(inn), so the feedback path's share
* at low frequency does not count. (1 F coupling capacitors, as in opamp_load,
* made the AC solution at ss_hot depend on unrelated elements here; see the
* failure log.)
.subckt olamp inp inn outp outn vcm ib vdd
xamp inp inn outp outn vcm ib vdd 0 opamp
lfbp outp inn 1k
lfbn outn inp 1k
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
csigp sigp inp 1m
csign sign inn 1m
.ends olamp

* INT5 load of the 10 MHz mode, per side: integrating capacitor and lead
* resistor, own loss 20k and 24.25k into INT4 with their 10 MHz branches
* (R/4 in parallel, so R/5 in all), 0.591 pF into INT3, ADC, comparator, wire
.subckt load5 out vfar
xrlead out lead 0 rppd w=2u l=2.89u
xcint lead vfar cap_cmim w=40.14u l=40.14u
xrloss out vfar 0 rppd w=1u l=77.12u
xrout out vfar 0 rppd w=1u l=93.56u
xb55 out vfar 0 rppd w=1u l={(5k - 70) / 2.569e8}
xb45 out vfar 0 rppd w=1u l={(6.0625k - 70) / 2.569e8}
xcout out vfar cap_cmim w=19.85u l=19.85u
cload out 0 2.07p
.ends load5

* INT2 load of the 10 MHz mode, the heaviest resistive one: 21.67k into INT1
* and 14.80k into INT3 with their branches (4.33k and 2.96k in all), the
* integrating capacitor behind its 170 ohm lead, 50 fF of wire
.subckt load2 out vfar
xrlead out lead 0 rppd w=4u l={(170 - 17.5) / 6.5e7}
xcint lead vfar cap_cmim w=62.17u l=62.17u
xr12 out vfar 0 rppd w=1u l={(21.67k - 70) / 2.569e8}
xr32 out vfar 0 rppd w=1u l={(14.80k - 70) / 2.569e8}
xb12 out vfar 0 rppd w=1u l={(5.4175k - 70) / 2.569e8}
xb32 out vfar 0 rppd w=1u l={(3.70k - 70) / 2.569e8}
cwire out 0 50f
.ends load2

* 10 MHz mode into the INT5 and INT2 loads, 2 MHz bias into the INT5 load
vs10 ib5a ib5 0
xa inp5 inn5 o5p o5n vcm ib5a vdd olamp
xl5p o5p vfar load5
xl5n o5n vfar load5
xb inp2 inn2 o2p o2n vcm ib4 vdd olamp
xl2p o2p vfar load2
xl2n o2n vfar load2
xc inpc innc ocp ocn vcm ib2m vdd olamp
xlcp ocp vfar load5
xlcn ocn vfar load5

* the ladder's R and the op-amp's C at the corner: a 20k ladder resistor and a
* Miller capacitor's cmim (28u x 28u)
vr rr 0 dc 0.1
xrr rr 0 0 rppd w=1u l={(20k - 70) / 2.569e8}
vcr cc 0 dc 0 ac 1
xcc cc 0 cap_cmim w=28u l=28u

.options method=gear reltol=1e-4 pivrel=0.1
.control
set num_threads=1
op
let r20k_ohm = 0.1 / abs(i(vr))
let ib_10m_ua = i(vs10) / 1u
print r20k_ohm ib_10m_ua
set oplot = $curplot
ac dec 40 10 3g
let r20 = {$oplot}.r20k_ohm
let a5 = (v(o5p) - v(o5n)) / (v(inp5) - v(inn5))
let a2 = (v(o2p) - v(o2n)) / (v(inp2) - v(inn2))
let ac2 = (v(ocp) - v(ocn)) / (v(inpc) - v(innc))
let a5_db = db(a5)
let a2_db = db(a2)
let ac2_db = db(ac2)
let a5_ph = 180 / pi * cph(a5)
let ac2_ph = 180 / pi * cph(ac2)
let cc_f = abs(imag(i(vcr))) / (2 * pi * frequency)
meas ac cc_at1m find cc_f at=1e6
meas ac gain_10m_db find a5_db at=100
meas ac gain_int2_10m_db find a2_db at=100
meas ac gain_2m_db find ac2_db at=100
meas ac f0_10m when a5_db=0
meas ac f0_2m when ac2_db=0
meas ac ph0_10m find a5_ph when a5_db=0
meas ac ph0_2m find ac2_ph when ac2_db=0
meas ac g10_10m find a5_db at=10e6
meas ac g10_2m find ac2_db at=10e6
let cc_pf = cc_at1m / 1p
let ugf_10m_mhz = f0_10m / 1e6
let ugf_2m_mhz = f0_2m / 1e6
let pm_ol_10m_deg = 180 + ph0_10m
let pm_ol_2m_deg = 180 + ph0_2m
let gbw10_10m_mhz = 10 * 10^(g10_10m / 20)
let gbw10_2m_mhz = 10 * 10^(g10_2m / 20)
* tracking: wt times the ladder's R and the op-amp's C at the corner
let wtrc_10m = 2 * pi * f0_10m * r20 * cc_at1m
let wtrc_2m = 2 * pi * f0_2m * r20 * cc_at1m
let gbwrc_10m = 2 * pi * gbw10_10m_mhz * 1e6 * r20 * cc_at1m
let gbwrc_2m = 2 * pi * gbw10_2m_mhz * 1e6 * r20 * cc_at1m
print gain_10m_db gain_int2_10m_db ugf_10m_mhz gbw10_10m_mhz pm_ol_10m_deg
print gain_2m_db ugf_2m_mhz gbw10_2m_mhz pm_ol_2m_deg
print cc_pf wtrc_10m wtrc_2m gbwrc_10m gbwrc_2m
.endc
.end
