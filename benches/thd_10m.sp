celadon-ladder THD of a 2.5 MHz, 0.6 Vpp differential tone in the 10 MHz mode, code 14
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/ladder.spice
.include ../circuits/opamp.spice
.include ../circuits/bias.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
.param vdd=1.2 code=14 ttest=1 vkick=0 ripple=0 tramp=1u tone=0.3
.include ip_frame.spice
.param bw10mode=1 tone_frequency=2.5meg
.options method=gear reltol=1e-4

* harmonics by correlation over ten whole periods, after 3 us of settling
.param fh=2.5meg
boutc1 out_c1 0 v = (v(voutp) - v(voutn)) * cos(2 * pi * fh * time)
bouts1 out_s1 0 v = (v(voutp) - v(voutn)) * sin(2 * pi * fh * time)
boutc2 out_c2 0 v = (v(voutp) - v(voutn)) * cos(4 * pi * fh * time)
bouts2 out_s2 0 v = (v(voutp) - v(voutn)) * sin(4 * pi * fh * time)
boutc3 out_c3 0 v = (v(voutp) - v(voutn)) * cos(6 * pi * fh * time)
bouts3 out_s3 0 v = (v(voutp) - v(voutn)) * sin(6 * pi * fh * time)
boutc4 out_c4 0 v = (v(voutp) - v(voutn)) * cos(8 * pi * fh * time)
bouts4 out_s4 0 v = (v(voutp) - v(voutn)) * sin(8 * pi * fh * time)
boutc5 out_c5 0 v = (v(voutp) - v(voutn)) * cos(10 * pi * fh * time)
bouts5 out_s5 0 v = (v(voutp) - v(voutn)) * sin(10 * pi * fh * time)

.save v(voutp) v(voutn) v(out_c1) v(out_s1) v(out_c2) v(out_s2) v(out_c3) v(out_s3) v(out_c4) v(out_s4) v(out_c5) v(out_s5)

.control
set num_threads=1
* 1 ns divides the tone's period
tran 1n 7u 0 1n
meas tran c1 integ v(out_c1) from=3u to=7u
meas tran s1 integ v(out_s1) from=3u to=7u
meas tran c2 integ v(out_c2) from=3u to=7u
meas tran s2 integ v(out_s2) from=3u to=7u
meas tran c3 integ v(out_c3) from=3u to=7u
meas tran s3 integ v(out_s3) from=3u to=7u
meas tran c4 integ v(out_c4) from=3u to=7u
meas tran s4 integ v(out_s4) from=3u to=7u
meas tran c5 integ v(out_c5) from=3u to=7u
meas tran s5 integ v(out_s5) from=3u to=7u
let h1 = sqrt(c1 * c1 + s1 * s1)
let h2 = sqrt(c2 * c2 + s2 * s2)
let h3 = sqrt(c3 * c3 + s3 * s3)
let h4 = sqrt(c4 * c4 + s4 * s4)
let h5 = sqrt(c5 * c5 + s5 * s5)
let fundamental_mv = 2 / 4u * h1 * 1e3
let thd_10m_db = 20 * log10(sqrt(h2 * h2 + h3 * h3 + h4 * h4 + h5 * h5) / h1)
print fundamental_mv thd_10m_db
.endc
.end
