* stability: differential and common-mode loop gain of each integrator in its ladder network

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/capbank.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
.include ../circuits/branch.spice
.include ../circuits/leadseg.spice
.param vdd=1.2

* values of the ladder top
.param r1in=19.71k r11=20.00k r12=21.67k r21=18.46k r23=27.03k r32=14.80k r34=22.20k
+ r43=18.01k r45=24.25k r54=16.49k r55=20.00k
+ cnom_cint1=2.4073p cnom_cint2=5.9423p cnom_cint3=8.4641p cnom_cint4=5.2281p cnom_cint5=2.4769p
+ cnom_ca13=0.1871p cnom_ca31=0.4011p cnom_ca35=0.6054p cnom_ca53=1.0973p
+ rlead1=420 rlead2=170 rlead3=120 rlead4=195 rlead5=410
+ ft10=250e6 rsource=200
+ lead10_1=393 lead10_2=88 lead10_3=58 lead10_4=89 lead10_5=242
.param ronlead=17.6
.param base1={rlead1 - lead10_1*ronlead/(lead10_1 + ronlead)}
.param base2={rlead2 - lead10_2*ronlead/(lead10_2 + ronlead)}
.param base3={rlead3 - lead10_3*ronlead/(lead10_3 + ronlead)}
.param base4={rlead4 - lead10_4*ronlead/(lead10_4 + ronlead)}
.param base5={rlead5 - lead10_5*ronlead/(lead10_5 + ronlead)}
.param wt10={6.2832*ft10}
.param m1={5/(1 - 5*(1/r1in + 1/r11 + 1/r12)/(0.975806*cnom_cint1*wt10))}
.param m2={5/(1 - 5*(1/r21 + 1/r23)/(0.975806*cnom_cint2*wt10))}
.param m3={5/(1 - 5*(1/r32 + 1/r34)/(0.975806*cnom_cint3*wt10))}
.param m4={5/(1 - 5*(1/r43 + 1/r45)/(0.975806*cnom_cint4*wt10))}
.param m5={5/(1 - 5*(1/r54 + 1/r55)/(0.975806*cnom_cint5*wt10))}
.param rb1in={1/(1/(r1in/m1 - rsource) - 1/r1in)}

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
* Trim pins sit at code 14 (d1 to d3 high). Every ladder resistor has its 10 MHz branch beside
* it and every bank its lead segment, as in the ladder top, so both modes see their own network.

* INT1
xop1 gn1 gp1 a1p a1n vcm ib1 vdd 0 opamp
vbrkp1 y1p a1p dc 0 ac 0
vbrkn1 y1n a1n dc 0 ac 0
ibrkp1 0 y1p dc 0 ac 0
ibrkn1 0 y1n dc 0 ac 0
icms1 0 xop1.cms dc 0 ac 0
icmg1 0 xop1.cmg dc 0 ac 0
xl1p y1p l1p 0 rppd w=4u l={(base1 - 17.5) / 6.5e7}
xl1n y1n l1n 0 rppd w=4u l={(base1 - 17.5) / 6.5e7}
xc1p l1p k1p 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint1}
xs1p k1p gp1 en10b 0 leadseg r={lead10_1}
xc1n l1n k1n 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint1}
xs1n k1n gn1 en10b 0 leadseg r={lead10_1}
rdrivep vfar vin1p 200
rdriven vfar vin1n 200
xr1inp vin1p gn1 0 rppd w=1u l={(r1in - 70) / 2.569e8}
xb1inp vin1p gn1 en10 0 branch r={rb1in}
xr1inn vin1n gp1 0 rppd w=1u l={(r1in - 70) / 2.569e8}
xb1inn vin1n gp1 en10 0 branch r={rb1in}
xr11p y1p gp1 0 rppd w=1u l={(r11 - 70) / 2.569e8}
xb11p y1p gp1 en10 0 branch r={r11/(m1 - 1)}
xr11n y1n gn1 0 rppd w=1u l={(r11 - 70) / 2.569e8}
xb11n y1n gn1 en10 0 branch r={r11/(m1 - 1)}
xr12p vfar gp1 0 rppd w=1u l={(r12 - 70) / 2.569e8}
xb12p vfar gp1 en10 0 branch r={r12/(m1 - 1)}
xr12n vfar gn1 0 rppd w=1u l={(r12 - 70) / 2.569e8}
xb12n vfar gn1 en10 0 branch r={r12/(m1 - 1)}
xa13p vfar gn1 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca13}
xa13n vfar gp1 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca13}
xr21p y1p vfar 0 rppd w=1u l={(r21 - 70) / 2.569e8}
xb21p y1p vfar en10 0 branch r={r21/(m2 - 1)}
xr21n y1n vfar 0 rppd w=1u l={(r21 - 70) / 2.569e8}
xb21n y1n vfar en10 0 branch r={r21/(m2 - 1)}
xa31p y1p vfar 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca31}
xa31n y1n vfar 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca31}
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
xl2p y2p l2p 0 rppd w=4u l={(base2 - 17.5) / 6.5e7}
xl2n y2n l2n 0 rppd w=4u l={(base2 - 17.5) / 6.5e7}
xc2p l2p k2p 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint2}
xs2p k2p gp2 en10b 0 leadseg r={lead10_2}
xc2n l2n k2n 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint2}
xs2n k2n gn2 en10b 0 leadseg r={lead10_2}
xr21gp vfar gn2 0 rppd w=1u l={(r21 - 70) / 2.569e8}
xb21gp vfar gn2 en10 0 branch r={r21/(m2 - 1)}
xr21gn vfar gp2 0 rppd w=1u l={(r21 - 70) / 2.569e8}
xb21gn vfar gp2 en10 0 branch r={r21/(m2 - 1)}
xr23gp vfar gp2 0 rppd w=1u l={(r23 - 70) / 2.569e8}
xb23gp vfar gp2 en10 0 branch r={r23/(m2 - 1)}
xr23gn vfar gn2 0 rppd w=1u l={(r23 - 70) / 2.569e8}
xb23gn vfar gn2 en10 0 branch r={r23/(m2 - 1)}
xr12op y2p vfar 0 rppd w=1u l={(r12 - 70) / 2.569e8}
xb12op y2p vfar en10 0 branch r={r12/(m1 - 1)}
xr12on y2n vfar 0 rppd w=1u l={(r12 - 70) / 2.569e8}
xb12on y2n vfar en10 0 branch r={r12/(m1 - 1)}
xr32op y2p vfar 0 rppd w=1u l={(r32 - 70) / 2.569e8}
xb32op y2p vfar en10 0 branch r={r32/(m3 - 1)}
xr32on y2n vfar 0 rppd w=1u l={(r32 - 70) / 2.569e8}
xb32on y2n vfar en10 0 branch r={r32/(m3 - 1)}
xw2p y2p 0 cparasitic c=50f
xw2n y2n 0 cparasitic c=50f
xg2p gp2 0 cparasitic c=20f
xg2n gn2 0 cparasitic c=20f

* INT3
xop3 gn3 gp3 a3p a3n vcm ib3 vdd 0 opamp
vbrkp3 y3p a3p dc 0 ac 0
vbrkn3 y3n a3n dc 0 ac 0
ibrkp3 0 y3p dc 0 ac 0
ibrkn3 0 y3n dc 0 ac 0
icms3 0 xop3.cms dc 0 ac 0
icmg3 0 xop3.cmg dc 0 ac 0
xl3p y3p l3p 0 rppd w=4u l={(base3 - 17.5) / 6.5e7}
xl3n y3n l3n 0 rppd w=4u l={(base3 - 17.5) / 6.5e7}
xc3p l3p k3p 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint3}
xs3p k3p gp3 en10b 0 leadseg r={lead10_3}
xc3n l3n k3n 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint3}
xs3n k3n gn3 en10b 0 leadseg r={lead10_3}
xr32gp vfar gn3 0 rppd w=1u l={(r32 - 70) / 2.569e8}
xb32gp vfar gn3 en10 0 branch r={r32/(m3 - 1)}
xr32gn vfar gp3 0 rppd w=1u l={(r32 - 70) / 2.569e8}
xb32gn vfar gp3 en10 0 branch r={r32/(m3 - 1)}
xr34gp vfar gp3 0 rppd w=1u l={(r34 - 70) / 2.569e8}
xb34gp vfar gp3 en10 0 branch r={r34/(m3 - 1)}
xr34gn vfar gn3 0 rppd w=1u l={(r34 - 70) / 2.569e8}
xb34gn vfar gn3 en10 0 branch r={r34/(m3 - 1)}
xa31gp vfar gn3 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca31}
xa31gn vfar gp3 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca31}
xa35gp vfar gn3 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca35}
xa35gn vfar gp3 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca35}
xr23op y3p vfar 0 rppd w=1u l={(r23 - 70) / 2.569e8}
xb23op y3p vfar en10 0 branch r={r23/(m2 - 1)}
xr23on y3n vfar 0 rppd w=1u l={(r23 - 70) / 2.569e8}
xb23on y3n vfar en10 0 branch r={r23/(m2 - 1)}
xa13op y3p vfar 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca13}
xa13on y3n vfar 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca13}
xa53op y3n f3p 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca53}
xa53on y3p f3n 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca53}
xtest3 y3p y3n vfar vfar f3p f3n vfar vfar vfar vfar 0 vcm vdd 0 testsw r4={r43} rt={r55}
xb43op y3p vfar en10 0 branch r={r43/(m4 - 1)}
xb43on y3n vfar en10 0 branch r={r43/(m4 - 1)}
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
xl4p y4p l4p 0 rppd w=4u l={(base4 - 17.5) / 6.5e7}
xl4n y4n l4n 0 rppd w=4u l={(base4 - 17.5) / 6.5e7}
xc4p l4p k4p 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint4}
xs4p k4p gp4 en10b 0 leadseg r={lead10_4}
xc4n l4n k4n 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint4}
xs4n k4n gn4 en10b 0 leadseg r={lead10_4}
xtest4 vfar vfar gn4 gp4 vfar vfar vfar vfar vfar vfar 0 vcm vdd 0 testsw r4={r43} rt={r55}
xb43gp vfar gn4 en10 0 branch r={r43/(m4 - 1)}
xb43gn vfar gp4 en10 0 branch r={r43/(m4 - 1)}
xr45gp vfar gp4 0 rppd w=1u l={(r45 - 70) / 2.569e8}
xb45gp vfar gp4 en10 0 branch r={r45/(m4 - 1)}
xr45gn vfar gn4 0 rppd w=1u l={(r45 - 70) / 2.569e8}
xb45gn vfar gn4 en10 0 branch r={r45/(m4 - 1)}
xr34op y4p vfar 0 rppd w=1u l={(r34 - 70) / 2.569e8}
xb34op y4p vfar en10 0 branch r={r34/(m3 - 1)}
xr34on y4n vfar 0 rppd w=1u l={(r34 - 70) / 2.569e8}
xb34on y4n vfar en10 0 branch r={r34/(m3 - 1)}
xr54op y4p vfar 0 rppd w=1u l={(r54 - 70) / 2.569e8}
xb54op y4p vfar en10 0 branch r={r54/(m5 - 1)}
xr54on y4n vfar 0 rppd w=1u l={(r54 - 70) / 2.569e8}
xb54on y4n vfar en10 0 branch r={r54/(m5 - 1)}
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
xl5p y5p l5p 0 rppd w=4u l={(base5 - 17.5) / 6.5e7}
xl5n y5n l5n 0 rppd w=4u l={(base5 - 17.5) / 6.5e7}
xc5p l5p k5p 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint5}
xs5p k5p gp5 en10b 0 leadseg r={lead10_5}
xc5n l5n k5n 0 vdd vdd vdd 0 0 capbank cnom={cnom_cint5}
xs5n k5n gn5 en10b 0 leadseg r={lead10_5}
xr54gp vfar gn5 0 rppd w=1u l={(r54 - 70) / 2.569e8}
xb54gp vfar gn5 en10 0 branch r={r54/(m5 - 1)}
xr54gn vfar gp5 0 rppd w=1u l={(r54 - 70) / 2.569e8}
xb54gn vfar gp5 en10 0 branch r={r54/(m5 - 1)}
xa53gp vfar f5p 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca53}
xa53gn vfar f5n 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca53}
xtest5 vfar vfar vfar vfar f5p f5n gp5 gn5 y5p y5n 0 vcm vdd 0 testsw r4={r43} rt={r55}
xb55gp y5p gp5 en10 0 branch r={r55/(m5 - 1)}
xb55gn y5n gn5 en10 0 branch r={r55/(m5 - 1)}
xr45op y5p vfar 0 rppd w=1u l={(r45 - 70) / 2.569e8}
xb45op y5p vfar en10 0 branch r={r45/(m4 - 1)}
xr45on y5n vfar 0 rppd w=1u l={(r45 - 70) / 2.569e8}
xb45on y5n vfar en10 0 branch r={r45/(m4 - 1)}
xa35op y5p vfar 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca35}
xa35on y5n vfar 0 vdd vdd vdd 0 0 capbank cnom={cnom_ca35}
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

foreach n 1 2 3 4 5
  * differential loop, voltage then current injection
  alter vbrkp{$n} acmag = 1
  alter vbrkn{$n} acmag = 1
  alter vbrkn{$n} acphase = 180
  ac dec 40 1k 3g
  let tv = -(v(a{$n}p)-v(a{$n}n))/(v(y{$n}p)-v(y{$n}n))
  set plot_tv = $curplot
  alter vbrkp{$n} acmag = 0
  alter vbrkn{$n} acmag = 0
  alter ibrkp{$n} acmag = 1
  alter ibrkn{$n} acmag = 1
  alter ibrkn{$n} acphase = 180
  ac dec 40 1k 3g
  let iamp = i(vbrkp{$n})-i(vbrkn{$n})
  let ti = iamp/(2-iamp)
  let tdm = ({$plot_tv}.tv*ti-1)/({$plot_tv}.tv+ti+2)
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
