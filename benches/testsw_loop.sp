testsw_loop: the INT4/INT5 oscillator at code 14 as the tester starts it

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice

.param vdd=1.2
.include testsw_frame.spice

* the loop with the tester's 0.1 V kick
xtester vdd vss test vcm x5p x5n loop kick=0.1
bdiff diff 0 v = v(x5p) - v(x5n)

* A larger pivot threshold: with the drawn networks the loop's matrix at ff with wcs passives left
* the default threshold reordering at every step, and the deck ran past 30 minutes.
.options method=gear reltol=1e-4 pivrel=0.1
.save v(x5p) v(x5n) v(vcm) v(diff)

.control
set num_threads=1
let ttest = 4e-6
let tstop = 44e-6
tran 2n 44u 0 2n

* loop frequency over 20 periods in the last 13 us, and over its first 4 periods after test rises
let tlate = tstop - 13e-6
meas tran tlate1 when v(diff)=0 rise=1 td=$&tlate
meas tran tlate2 when v(diff)=0 rise=21 td=$&tlate
meas tran tearly1 when v(diff)=0 rise=1 td=$&ttest
meas tran tearly2 when v(diff)=0 rise=5 td=$&ttest
let f_loop_mhz = 20 / (tlate2 - tlate1) * 1e-6
let f_start_mhz = 4 / (tearly2 - tearly1) * 1e-6

* amplitude per side in 0.5 us windows, settled once every later window is within 5 % of the last
let nwin = 80
let amp = vector(nwin)
let k = 0
while k lt nwin
  let t0 = ttest + k * 0.5e-6
  let t1 = t0 + 0.5e-6
  meas tran wmax max v(x5p) from=$&t0 to=$&t1
  meas tran wmin min v(x5p) from=$&t0 to=$&t1
  let amp[k] = (wmax - wmin) / 2
  let k = k + 1
end
let amp_side_v = amp[nwin - 1]
let last = 0
let k = 0
while k lt nwin
  if abs(amp[k] / amp_side_v - 1) gt 0.05
    let last = k + 1
  end
  let k = k + 1
end
let startup_us = last * 0.5

print f_loop_mhz f_start_mhz amp_side_v startup_us
.endc

.end
