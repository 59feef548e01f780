* release: INT4/INT5 loop recovering from outputs held at a rail and from a late reference

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.param vdd=1.2

* INT4 (lossless, 5.10 pF) and INT5 (lossy, 2.417 pF) with their own bias block
.subckt pair vdd iref vcm o4p o4n o5p o5n
xbias iref vdd vdd vdd ib4 ib5 vdd vcm 0 vdd 0 bias
xint4 g4p g4n o4p o4n vcm ib4 vdd 0 opamp
xint5 g5p g5n o5p o5n vcm ib5 vdd 0 opamp

* INT4 capacitors with 0.19k lead resistors
xrl4p o4p l4p 0 rppd w=2u l=1.23u
xc4p l4p g4n cap_cmim w=58.31u l=58.31u
xrl4n o4n l4n 0 rppd w=2u l=1.23u
xc4n l4n g4p cap_cmim w=58.31u l=58.31u

* INT5 capacitors with 0.41k lead resistors, and its 20k loss
xrl5p o5p l5p 0 rppd w=2u l=2.89u
xc5p l5p g5n cap_cmim w=40.14u l=40.14u
xrl5n o5n l5n 0 rppd w=2u l=2.89u
xc5n l5n g5p cap_cmim w=40.14u l=40.14u
xrloss5p o5p g5n 0 rppd w=1u l=77.12u
xrloss5n o5n g5p 0 rppd w=1u l=77.12u

* 20k couplings, crossed into INT5 so that the loop has one inversion
xr54p o5p g4n 0 rppd w=1u l=77.12u
xr54n o5n g4p 0 rppd w=1u l=77.12u
xr45p o4n g5n 0 rppd w=1u l=77.12u
xr45n o4p g5p 0 rppd w=1u l=77.12u

* bank parasitics, ADC and wire
xcb4p g4n 0 cparasitic c=0.26p
xcb4n g4p 0 cparasitic c=0.26p
xcb5p g5n 0 cparasitic c=0.12p
xcb5n g5p 0 cparasitic c=0.12p
cadcp o5p 0 2p
cadcn o5n 0 2p
cw4p o4p 0 50f
cw4n o4n 0 50f
cw5p o5p 0 50f
cw5n o5n 0 50f
.ends pair

* supply ramp, 1 us, through 1 Ohm and 1 nH to each copy
vramp vsrc 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsup1 vsrc s1 1
lsup1 s1 vdd1 1n
rsup2 vsrc s2 1
lsup2 s2 vdd2 1n
rsup3 vsrc s3 1
lsup3 s3 vdd3 1n

* held at vdd until 5 us
* Switches of 1 Ohm hold the outputs against the op-amps, which pull hard the
* other way. MOS switches that strong would leave picofarads on the outputs.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
iref1 vdd1 iref1 pwl(0 0 0.1u 0 1.1u 20u)
xhigh vdd1 iref1 vcm1 a4p a4n a5p a5n pair
shigh1 a4p vdd1 hold1 0 hold
shigh2 a4n vdd1 hold1 0 hold
shigh3 a5p vdd1 hold1 0 hold
shigh4 a5n vdd1 hold1 0 hold
vhold1 hold1 0 pwl(0 1 5u 1 5.01u 0)

* held at vss until 5 us
iref2 vdd2 iref2 pwl(0 0 0.1u 0 1.1u 20u)
xlow vdd2 iref2 vcm2 b4p b4n b5p b5n pair
slow1 b4p 0 hold2 0 hold
slow2 b4n 0 hold2 0 hold
slow3 b5p 0 hold2 0 hold
slow4 b5n 0 hold2 0 hold
vhold2 hold2 0 pwl(0 1 5u 1 5.01u 0)

* reference current arriving 5 us after the supply
* The outputs are held at vdd while there is no bias and let go as iref
* starts to rise at 6.1 us.
iref3 vdd3 iref3 pwl(0 0 6.1u 0 6.2u 20u)
xlate vdd3 iref3 vcm3 c4p c4n c5p c5n pair
slate1 c4p vdd3 hold3 0 hold
slate2 c4n vdd3 hold3 0 hold
slate3 c5p vdd3 hold3 0 hold
slate4 c5n vdd3 hold3 0 hold
vhold3 hold3 0 pwl(0 1 6.1u 1 6.11u 0)

.save v(vcm1) v(a4p) v(a4n) v(a5p) v(a5n)
.save v(vcm2) v(b4p) v(b4n) v(b5p) v(b5n)
.save v(vcm3) v(c4p) v(c4n) v(c5p) v(c5n)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 20u 0 20n

* worst distance of the four outputs from vcm
let d1 = abs(v(a4p)-v(vcm1))
let d2 = abs(v(a4n)-v(vcm1))
let d3 = abs(v(a5p)-v(vcm1))
let d4 = abs(v(a5n)-v(vcm1))
let d12 = (d1+d2+abs(d1-d2))/2
let d34 = (d3+d4+abs(d3-d4))/2
let err_high = (d12+d34+abs(d12-d34))/2
let d1 = abs(v(b4p)-v(vcm2))
let d2 = abs(v(b4n)-v(vcm2))
let d3 = abs(v(b5p)-v(vcm2))
let d4 = abs(v(b5n)-v(vcm2))
let d12 = (d1+d2+abs(d1-d2))/2
let d34 = (d3+d4+abs(d3-d4))/2
let err_low = (d12+d34+abs(d12-d34))/2
let d1 = abs(v(c4p)-v(vcm3))
let d2 = abs(v(c4n)-v(vcm3))
let d3 = abs(v(c5p)-v(vcm3))
let d4 = abs(v(c5n)-v(vcm3))
let d12 = (d1+d2+abs(d1-d2))/2
let d34 = (d3+d4+abs(d3-d4))/2
let err_late = (d12+d34+abs(d12-d34))/2

* Settling is the last time an output is more than 50 mV away, counted from
* the release (5 us) or from the reference (6.1 us). We take it from the
* vectors, not from meas, so that a loop that never settles still prints 0.
let last = length(time)-1
let release_high_ok = err_high[last] lt 0.05
let release_low_ok = err_low[last] lt 0.05
let late_iref_ok = err_late[last] lt 0.05
let settle_high_us = (vecmax(time*(err_high gt 0.05))-5u)/1u
let settle_low_us = (vecmax(time*(err_low gt 0.05))-5u)/1u
let settle_late_us = (vecmax(time*(err_late gt 0.05))-6.1u)/1u
let err_high_mv = err_high[last]/1m
let err_low_mv = err_low[last]/1m
let err_late_mv = err_late[last]/1m
print release_high_ok release_low_ok late_iref_ok
print settle_high_us settle_low_us settle_late_us
print err_high_mv err_low_mv err_late_mv
.endc
.end
