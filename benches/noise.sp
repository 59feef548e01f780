celadon-ladder differential output noise at code 14, 10 Hz to 2 MHz and, in the 10 MHz mode, to 10 MHz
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

.control
set num_threads=1
op
noise v(voutp, voutn) vsignal dec 40 10 2meg
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv

* 10 MHz mode, over its own band
alterparam bw10mode=1
reset
op
noise v(voutp, voutn) vsignal dec 40 10 10meg
wrdata noise_density_10m.txt noise3.onoise_spectrum
setplot noise4
let vn_10m_uv = onoise_total * 1e6
print vn_10m_uv
.endc
.end
