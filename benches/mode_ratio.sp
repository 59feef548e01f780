* mode_ratio: f3dB of both passband modes at code 14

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
* 1 TOhm from every node to ground, as in the trim bench's filter deck: with the drawn networks
* the 10 MHz operating point at the ss_cold_bcs crossing failed gmin and source stepping without it.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(voutp) v(voutn)

.control
set num_threads=1

* 2 MHz mode
op
ac dec 100 100k 200meg
let response = db(v(voutp) - v(voutn))
meas ac gain_2m find response at=100k
let relative = response - gain_2m
meas ac f3db_2m when relative=-3.0103 fall=1
wrdata response_2m.txt response
set f3db_2m = $&f3db_2m
set gain_2m = $&gain_2m

* 10 MHz mode
alterparam bw10mode=1
reset
op
ac dec 100 100k 200meg
let response = db(v(voutp) - v(voutn))
meas ac gain_10m find response at=100k
meas ac gain500k_10m find response at=500k
let relative = response - gain_10m
meas ac f3db_10m when relative=-3.0103 fall=1
meas ac peak_10m max relative from=20meg to=200meg
wrdata response_10m.txt response

let f3db_2m_mhz = $f3db_2m / 1e6
let f3db_10m_mhz = f3db_10m / 1e6
let mode_ratio = f3db_10m / $f3db_2m
let atten_10m_db = -peak_10m
echo "f3db_2m_mhz = $&f3db_2m_mhz"
echo "f3db_10m_mhz = $&f3db_10m_mhz"
echo "mode_ratio = $&mode_ratio"
echo "gain_2m_db = $gain_2m"
echo "gain_10m_db = $&gain500k_10m"
echo "atten_10m_db = $&atten_10m_db"
.endc
.end
