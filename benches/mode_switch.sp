celadon-ladder outputs after bw10 rises and after it falls, filter mode, code 14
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
.param tbw10=6u
.options method=gear reltol=1e-4

.save v(voutp) v(voutn) v(bw10)

* The new steady value is the mean of the last microsecond, and the figure is the largest
* distance from it once 5 us have passed since the toggle.
.control
set num_threads=1

* rise
tran 5n 14u
meas tran final_p avg v(voutp) from=13u to=14u
meas tran final_n avg v(voutn) from=13u to=14u
let distance_p = abs(v(voutp) - final_p)
let distance_n = abs(v(voutn) - final_n)
meas tran late_p max distance_p from=11u to=14u
meas tran late_n max distance_n from=11u to=14u
let rise_mv = 1e3 * max(late_p, late_n)
let rise_mv = vecmax(rise_mv)
set rise_mv = $&rise_mv

* fall
alterparam bw10mode=1
reset
tran 5n 14u
meas tran final_p avg v(voutp) from=13u to=14u
meas tran final_n avg v(voutn) from=13u to=14u
let distance_p = abs(v(voutp) - final_p)
let distance_n = abs(v(voutn) - final_n)
meas tran late_p max distance_p from=11u to=14u
meas tran late_n max distance_n from=11u to=14u
let fall_mv = 1e3 * max(late_p, late_n)
let fall_mv = vecmax(fall_mv)
echo "rise_mv = $rise_mv"
echo "fall_mv = $&fall_mv"
.endc
.end
