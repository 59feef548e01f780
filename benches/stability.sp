* stability: differential and common-mode loop gain of each integrator in its ladder network

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
.param vdd=1.2

* passband mode, 1 for the 10 MHz mode. The 10 MHz rows set it (at = {band10 = 1}), so each mode
* is a run of its own, and a fault of the 2 MHz rows reruns only the 2 MHz mode.
.param band10=0

* supply, bias in filter mode
vsup vdd 0 {vdd}
iref vdd iref dc 20u
vband bw10 0 dc {vdd * band10}
xbias iref ib1 ib2 ib3 ib4 ib5 ibc vcm 0 bw10 en10 en10b vdd 0 bias

* The far ends of resistors and banks stand for other integrators' outputs and
* virtual grounds, which sit at vcm. A buffer holds them there so that the bias
* block's vcm node carries no signal current.
evcm vfar 0 vcm 0 1

* Every integrator has its op-amp output (a) split from its network (y) by a
* Middlebrook break: a series voltage source and a shunt current source.
* Trim pins sit at code 14 (d1 to d3 high). Each integrator sees its own network and the
* networks of the integrators that read its output, with every other port at vcm.

* INT1, driven through the 200 ohm source
xop1 gn1 gp1 a1p a1n vcm ib1 vdd 0 opamp
vbrkp1 y1p a1p dc 0 ac 0
vbrkn1 y1n a1n dc 0 ac 0
ibrkp1 0 y1p dc 0 ac 0
ibrkn1 0 y1n dc 0 ac 0
icms1 0 xop1.cms dc 0 ac 0
icmg1 0 xop1.cmg dc 0 ac 0
rdrivep vfar vin1p 200
rdriven vfar vin1n 200
xnet1 vin1p vin1n y1p y1n vfar vfar vfar vfar gp1 gn1 0 vdd vdd vdd 0 en10 en10b 0 net1
xnet2_1 y1p y1n vfar vfar vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net2
xnet3_1 y1p y1n vfar vfar vfar vfar vfar vfar vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net3
xw1p y1p 0 cparasitic c=50f
xw1n y1n 0 cparasitic c=50f
xg1p gp1 0 cparasitic c=20f
xg1n gn1 0 cparasitic c=20f

* INT2
xop2 gn2 gp2 a2p a2n vcm ib2 vdd 0 opamp
vbrkp2 y2p a2p dc 0 ac 0
vbrkn2 y2n a2n dc 0 ac 0
ibrkp2 0 y2p dc 0 ac 0
ibrkn2 0 y2n dc 0 ac 0
icms2 0 xop2.cms dc 0 ac 0
icmg2 0 xop2.cmg dc 0 ac 0
xnet2 vfar vfar y2p y2n vfar vfar gp2 gn2 0 vdd vdd vdd 0 en10 en10b 0 net2
xnet1_2 vfar vfar vfar vfar y2p y2n vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net1
xnet3_2 vfar vfar y2p y2n vfar vfar vfar vfar vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net3
xw2p y2p 0 cparasitic c=50f
xw2n y2n 0 cparasitic c=50f
xg2p gp2 0 cparasitic c=20f
xg2n gn2 0 cparasitic c=20f

* INT3, with the test switches and the V3 feedforward into INT5 in filter mode
xop3 gn3 gp3 a3p a3n vcm ib3 vdd 0 opamp
vbrkp3 y3p a3p dc 0 ac 0
vbrkn3 y3n a3n dc 0 ac 0
ibrkp3 0 y3p dc 0 ac 0
ibrkn3 0 y3n dc 0 ac 0
icms3 0 xop3.cms dc 0 ac 0
icmg3 0 xop3.cmg dc 0 ac 0
xnet3 vfar vfar vfar vfar y3p y3n vfar vfar vfar vfar gp3 gn3 0 vdd vdd vdd 0 en10 en10b 0 net3
xnet1_3 vfar vfar vfar vfar vfar vfar y3p y3n vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net1
xnet2_3 vfar vfar vfar vfar y3p y3n vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net2
xnet4_3 y3p y3n vfar vfar vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net4
xnet5_3 y3p y3n vfar vfar vfar vfar vfar vfar f3p f3n 0 vdd vdd vdd 0 en10 en10b 0 net5
xtest3 y3p y3n vfar vfar f3p f3n vfar vfar vfar vfar 0 vcm vdd 0 testsw
xw3p y3p 0 cparasitic c=50f
xw3n y3n 0 cparasitic c=50f
xg3p gp3 0 cparasitic c=20f
xg3n gn3 0 cparasitic c=20f

* INT4, fed from INT3 through the test switches
xop4 gn4 gp4 a4p a4n vcm ib4 vdd 0 opamp
vbrkp4 y4p a4p dc 0 ac 0
vbrkn4 y4n a4n dc 0 ac 0
ibrkp4 0 y4p dc 0 ac 0
ibrkn4 0 y4n dc 0 ac 0
icms4 0 xop4.cms dc 0 ac 0
icmg4 0 xop4.cmg dc 0 ac 0
xnet4 vfar vfar y4p y4n vfar vfar gp4 gn4 0 vdd vdd vdd 0 en10 en10b 0 net4
xtest4 vfar vfar gn4 gp4 vfar vfar vfar vfar vfar vfar 0 vcm vdd 0 testsw
xnet3_4 vfar vfar vfar vfar vfar vfar y4p y4n vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net3
xnet5_4 vfar vfar y4p y4n vfar vfar vfar vfar vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net5
xw4p y4p 0 cparasitic c=50f
xw4n y4n 0 cparasitic c=50f
xg4p gp4 0 cparasitic c=20f
xg4n gn4 0 cparasitic c=20f

* INT5, with its termination and the V3 feedforward through the test switches,
* the ADC sampling capacitance and the parked comparator
xop5 gn5 gp5 a5p a5n vcm ib5 vdd 0 opamp
vbrkp5 y5p a5p dc 0 ac 0
vbrkn5 y5n a5n dc 0 ac 0
ibrkp5 0 y5p dc 0 ac 0
ibrkn5 0 y5n dc 0 ac 0
icms5 0 xop5.cms dc 0 ac 0
icmg5 0 xop5.cmg dc 0 ac 0
xnet5 vfar vfar vfar vfar y5p y5n gp5 gn5 f5p f5n 0 vdd vdd vdd 0 en10 en10b 0 net5
xtest5 vfar vfar vfar vfar f5p f5n gp5 gn5 y5p y5n 0 vcm vdd 0 testsw
xnet3_5 vfar vfar vfar vfar vfar vfar vfar vfar y5p y5n vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net3
xnet4_5 vfar vfar vfar vfar y5p y5n vfar vfar 0 vdd vdd vdd 0 en10 en10b 0 net4
cadcp y5p 0 2p
cadcn y5n 0 2p
xcmp y5p y5n cmp_out ibc vdd 0 comparator
ccmp cmp_out 0 5f
xw5p y5p 0 cparasitic c=50f
xw5n y5n 0 cparasitic c=50f
xg5p gp5 0 cparasitic c=20f
xg5n gn5 0 cparasitic c=20f

* Start the operating point near vcm. From zero it fails at ss_cold and
* falls back to a transient one.
.nodeset v(y1p)=0.4 v(y1n)=0.4 v(y2p)=0.4 v(y2n)=0.4 v(y3p)=0.4 v(y3n)=0.4 v(y4p)=0.4 v(y4n)=0.4 v(y5p)=0.4 v(y5n)=0.4
.nodeset v(gp1)=0.4 v(gn1)=0.4 v(gp2)=0.4 v(gn2)=0.4 v(gp3)=0.4 v(gn3)=0.4 v(gp4)=0.4 v(gn4)=0.4 v(gp5)=0.4 v(gn5)=0.4

.options method=gear reltol=1e-4
.control
set num_threads=1

* margins land here
* A measure that fails leaves its name undefined, so the assignment below it
* errors (which voids the run) and the slot keeps -360, never a margin.
let pm_dm = vector(5) * 0 - 360
let pm_cm = vector(5) * 0 - 360

* Differential loops, voltage then current injection, all five integrators in one pair of
* sweeps: with every other port on the buffered vfar, the integrators share only the bias block,
* and a differential injection into a symmetric circuit moves no common mode, so vcm stays still
* and each loop sees its own injection alone.
foreach n 1 2 3 4 5
  alter vbrkp{$n} acmag = 1
  alter vbrkn{$n} acmag = 1
  alter vbrkn{$n} acphase = 180
end
ac dec 40 1k 3g
set plot_tv = $curplot
foreach n 1 2 3 4 5
  let tv{$n} = -(v(a{$n}p)-v(a{$n}n))/(v(y{$n}p)-v(y{$n}n))
  alter vbrkp{$n} acmag = 0
  alter vbrkn{$n} acmag = 0
  alter ibrkp{$n} acmag = 1
  alter ibrkn{$n} acmag = 1
  alter ibrkn{$n} acphase = 180
end
ac dec 40 1k 3g
foreach n 1 2 3 4 5
  let iamp = i(vbrkp{$n})-i(vbrkn{$n})
  let ti = iamp/(2-iamp)
  let tdm = ({$plot_tv}.tv{$n}*ti-1)/({$plot_tv}.tv{$n}+ti+2)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  meas ac ugf_dm{$n} find frequency when tdm_db=0 fall=last
  meas ac ph_dm{$n} find tdm_ph when tdm_db=0 fall=last
  meas ac gain_dm_db_int{$n} find tdm_db at=1.5e6
  let pm_dm[{$n}-1] = 180+ph_dm{$n}-360*floor((360+ph_dm{$n})/360)
  let ugf_dm_mhz_int{$n} = ugf_dm{$n}/1e6
  print ugf_dm_mhz_int{$n} gain_dm_db_int{$n}
  alter ibrkp{$n} acmag = 0
  alter ibrkn{$n} acmag = 0
end

foreach n 1 2 3 4 5
  * common-mode loop
  * With the gate resistor as the branch between cms and cmg, the two injections
  * give the sense side (admittance ya and open-circuit gain k), the branch (y)
  * and the gate side (yg). We solve for them and form the return ratio at the
  * gate, which equals a Middlebrook break there because the gate side sees
  * cms only through the branch.
  alter icms{$n} acmag = 1
  ac dec 40 100k 3g
  let vs1 = v(xop{$n}.cms)
  let vg1 = v(xop{$n}.cmg)
  set plot_cms = $curplot
  alter icms{$n} acmag = 0
  alter icmg{$n} acmag = 1
  ac dec 40 100k 3g
  let vs1 = {$plot_cms}.vs1
  let vg1 = {$plot_cms}.vg1
  let vs2 = v(xop{$n}.cms)
  let vg2 = v(xop{$n}.cmg)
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
  meas ac ugf_cm{$n} find frequency when tcm_db=0 fall=last
  meas ac ph_cm{$n} find tcm_ph when tcm_db=0 fall=last
  let pm_cm[{$n}-1] = 180+ph_cm{$n}-360*floor((360+ph_cm{$n})/360)
  let ugf_cm_mhz_int{$n} = ugf_cm{$n}/1e6
  print ugf_cm_mhz_int{$n}
  alter icmg{$n} acmag = 0
end

setplot const
let pm_dm_deg_int1 = pm_dm[0]
let pm_dm_deg_int2 = pm_dm[1]
let pm_dm_deg_int3 = pm_dm[2]
let pm_dm_deg_int4 = pm_dm[3]
let pm_dm_deg_int5 = pm_dm[4]
let pm_cm_deg_int1 = pm_cm[0]
let pm_cm_deg_int2 = pm_cm[1]
let pm_cm_deg_int3 = pm_cm[2]
let pm_cm_deg_int4 = pm_cm[3]
let pm_cm_deg_int5 = pm_cm[4]
let pm_dm_deg = vecmin(pm_dm)
let pm_cm_deg = vecmin(pm_cm)
print pm_dm_deg_int1 pm_dm_deg_int2 pm_dm_deg_int3 pm_dm_deg_int4 pm_dm_deg_int5
print pm_cm_deg_int1 pm_cm_deg_int2 pm_cm_deg_int3 pm_cm_deg_int4 pm_cm_deg_int5
print pm_dm_deg pm_cm_deg
.endc
.end
