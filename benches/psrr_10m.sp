celadon-ladder rejection of a 1 MHz digital-like supply ripple in the 10 MHz mode, code 14
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/ladder.spice
.include ../circuits/opamp.spice
.include ../circuits/bias.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
.param vdd=1.2 code=14 ttest=1 vkick=0 ripple=50m tramp=1u tone=0
.include ip_frame.spice
.param bw10mode=1
.options method=gear reltol=1e-4

* 1 MHz components by correlation over five whole periods, from 5 us: the ripple's response has
* settled by then (the same figure to 0.001 dB as from 10 us at tt). A 5 ns step (200 a period)
* moves the figure by 0.06 dB against a 1 ns step at tt and halves the run.
bsupcos sup_cos 0 v = v(vdd) * cos(2 * pi * 1e6 * time)
bsupsin sup_sin 0 v = v(vdd) * sin(2 * pi * 1e6 * time)
boutcos out_cos 0 v = (v(voutp) - v(voutn)) * cos(2 * pi * 1e6 * time)
boutsin out_sin 0 v = (v(voutp) - v(voutn)) * sin(2 * pi * 1e6 * time)

.save v(vdd) v(voutp) v(voutn) v(sup_cos) v(sup_sin) v(out_cos) v(out_sin)

.control
set num_threads=1
tran 2n 10u 0 5n
meas tran sup_c integ v(sup_cos) from=5u to=10u
meas tran sup_s integ v(sup_sin) from=5u to=10u
meas tran out_c integ v(out_cos) from=5u to=10u
meas tran out_s integ v(out_sin) from=5u to=10u
let supply_mv = 2 / 5u * sqrt(sup_c * sup_c + sup_s * sup_s) * 1e3
let output_uv = 2 / 5u * sqrt(out_c * out_c + out_s * out_s) * 1e6
let psrr_db = 20 * log10(supply_mv * 1e3 / output_uv)
print supply_mv output_uv psrr_db
.endc
.end
