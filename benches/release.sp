* release: the whole filter recovering from outputs held at a rail and from a late reference

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/ladder.spice
.include ../circuits/opamp.spice
.include ../circuits/bias.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
.param vdd=1.2

* passband mode of every copy, 1 for the 10 MHz mode
.param band10=0

* The bench frame once per copy, since its own file names its nodes globally:
* input driver of 200 ohm around vcm, ADC and counter loads, code 14, test low.
* The ten op-amp outputs are held at rail by 1 ohm switches while hold is high.
* MOS switches that strong would leave picofarads on the outputs, and the
* op-amps pull hard the other way. The high rail is the supply ahead of the
* 1 ohm and 1 nH, so that the current they draw does not sag the filter's vdd.
.subckt filter vdd iref rail hold
edrivep drivep 0 vcm 0 1
edriven driven 0 vcm 0 1
rdrivep drivep vinp 200
rdriven driven vinn 200
cadcp voutp 0 2p
cadcn voutn 0 2p
ccmp cmp_out 0 5f
bband bw10 0 v = v(vdd) * band10
xdut vinp vinn voutp voutn vcm 0 vdd vdd vdd 0 0 bw10 iref cmp_out vdd 0 ladder

shold1p xdut.y1p rail hold 0 holdsw
shold1n xdut.y1n rail hold 0 holdsw
shold2p xdut.y2p rail hold 0 holdsw
shold2n xdut.y2n rail hold 0 holdsw
shold3p xdut.y3p rail hold 0 holdsw
shold3n xdut.y3n rail hold 0 holdsw
shold4p xdut.y4p rail hold 0 holdsw
shold4n xdut.y4n rail hold 0 holdsw
shold5p voutp rail hold 0 holdsw
shold5n voutn rail hold 0 holdsw
.ends filter
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e12

* supply ramp over 1 us, through 1 ohm and 1 nH to each copy
vramp supply 0 pwl(0 0 1u {vdd})
rsup1 supply s1 1
lsup1 s1 vdd1 1n
rsup2 supply s2 1
lsup2 s2 vdd2 1n
rsup3 supply s3 1
lsup3 s3 vdd3 1n

* held at vdd until 5 us
iref1 vdd1 iref1 pwl(0 0 1u 20u)
vhold1 hold1 0 pwl(0 1 5u 1 5.01u 0)
xhigh vdd1 iref1 supply hold1 filter

* held at vss until 5 us
iref2 vdd2 iref2 pwl(0 0 1u 20u)
vhold2 hold2 0 pwl(0 1 5u 1 5.01u 0)
xlow vdd2 iref2 0 hold2 filter

* reference current from 6 us, 5 us after the supply
* The outputs are held at vdd while there is no bias and let go as iref starts.
iref3 vdd3 iref3 pwl(0 0 6u 0 6.1u 20u)
vhold3 hold3 0 pwl(0 1 6u 1 6.01u 0)
xlate vdd3 iref3 supply hold3 filter

.save v(xhigh.vcm) v(xhigh.xdut.y1p) v(xhigh.xdut.y1n) v(xhigh.xdut.y2p) v(xhigh.xdut.y2n)
+ v(xhigh.xdut.y3p) v(xhigh.xdut.y3n) v(xhigh.xdut.y4p) v(xhigh.xdut.y4n) v(xhigh.voutp) v(xhigh.voutn)
.save v(xlow.vcm) v(xlow.xdut.y1p) v(xlow.xdut.y1n) v(xlow.xdut.y2p) v(xlow.xdut.y2n)
+ v(xlow.xdut.y3p) v(xlow.xdut.y3n) v(xlow.xdut.y4p) v(xlow.xdut.y4n) v(xlow.voutp) v(xlow.voutn)
.save v(xlate.vcm) v(xlate.xdut.y1p) v(xlate.xdut.y1n) v(xlate.xdut.y2p) v(xlate.xdut.y2n)
+ v(xlate.xdut.y3p) v(xlate.xdut.y3n) v(xlate.xdut.y4p) v(xlate.xdut.y4n) v(xlate.voutp) v(xlate.voutn)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 26u 0 20n

* worst distance of the ten outputs from vcm, in each copy
foreach copy high low late
  let err_{$copy} = 0 * time
  foreach node xdut.y1p xdut.y1n xdut.y2p xdut.y2n xdut.y3p xdut.y3n xdut.y4p xdut.y4n voutp voutn
    let d = abs(v(x{$copy}.{$node}) - v(x{$copy}.vcm))
    let err_{$copy} = (err_{$copy} + d + abs(err_{$copy} - d)) / 2
  end
end

* Settling is the last time an output is more than 50 mV away, counted from
* the release (5 us) or from the reference (6 us). We take it from the
* vectors, not from meas, so that a loop that never settles still prints.
let last = length(time) - 1
let release_high_ok = err_high[last] lt 0.05
let release_low_ok = err_low[last] lt 0.05
let late_iref_ok = err_late[last] lt 0.05
let settle_high_us = (vecmax(time * (err_high gt 0.05)) - 5u) / 1u
let settle_low_us = (vecmax(time * (err_low gt 0.05)) - 5u) / 1u
let settle_late_us = (vecmax(time * (err_late gt 0.05)) - 6u) / 1u
let err_high_mv = err_high[last] / 1m
let err_low_mv = err_low[last] / 1m
let err_late_mv = err_late[last] / 1m
print release_high_ok release_low_ok late_iref_ok
print settle_high_us settle_low_us settle_late_us
print err_high_mv err_low_mv err_late_mv

* the same in the 10 MHz mode, where the op-amps run from the self-biased reference
alterparam band10=1
reset
tran 10n 26u 0 20n

* worst distance of the ten outputs from vcm, in each copy
foreach copy high low late
  let err_{$copy} = 0 * time
  foreach node xdut.y1p xdut.y1n xdut.y2p xdut.y2n xdut.y3p xdut.y3n xdut.y4p xdut.y4n voutp voutn
    let d = abs(v(x{$copy}.{$node}) - v(x{$copy}.vcm))
    let err_{$copy} = (err_{$copy} + d + abs(err_{$copy} - d)) / 2
  end
end

let last = length(time) - 1
let release_high_10m_ok = err_high[last] lt 0.05
let release_low_10m_ok = err_low[last] lt 0.05
let late_iref_10m_ok = err_late[last] lt 0.05
let settle_high_10m_us = (vecmax(time * (err_high gt 0.05)) - 5u) / 1u
let settle_low_10m_us = (vecmax(time * (err_low gt 0.05)) - 5u) / 1u
let settle_late_10m_us = (vecmax(time * (err_late gt 0.05)) - 6u) / 1u
let err_high_10m_mv = err_high[last] / 1m
let err_low_10m_mv = err_low[last] / 1m
let err_late_10m_mv = err_late[last] / 1m
print release_high_10m_ok release_low_10m_ok late_iref_10m_ok
print settle_high_10m_us settle_low_10m_us settle_late_10m_us
print err_high_10m_mv err_low_10m_mv err_late_10m_mv
.endc
.end
