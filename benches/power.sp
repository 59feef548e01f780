celadon-ladder supply power in filter mode, code 14, both passband modes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/ladder.spice
.include ../circuits/opamp.spice
.include ../circuits/bias.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
.param vdd=1.2 code=14 ttest=1 vkick=0 ripple=0 tramp=1u tone=0
.include ip_frame.spice
.options method=gear reltol=1e-4

* Idle current comes from a transient after a supply ramp, never from an operating point,
* because a failed operating point would silently fall back to a transient one.
* The supply is taken at the pin, behind the 1 ohm and 1 nH.
.save i(vsupply) v(vdd) v(vcm)

.control
set num_threads=1
tran 5n 12u
meas tran supply_current avg i(vsupply) from=10u to=12u
meas tran supply_v avg v(vdd) from=10u to=12u
meas tran vcm_v avg v(vcm) from=10u to=12u
let power_mw = -supply_current * supply_v * 1e3
print power_mw vcm_v

* 10 MHz mode
alterparam bw10mode=1
reset
tran 5n 12u
meas tran supply_current_10m avg i(vsupply) from=10u to=12u
meas tran supply_v_10m avg v(vdd) from=10u to=12u
let power_10m_mw = -supply_current_10m * supply_v_10m * 1e3
print power_10m_mw
.endc
.end
