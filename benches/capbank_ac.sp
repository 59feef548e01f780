capbank_ac: trim bank capacitance, range and steps over every code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/capbank.spice

.param vdd=1.2
.param vcm=0.45

* supply and code pins
vdd vdd 0 {vdd}
vss vss 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0

* plate a swings around vcm, plate b held at vcm
va a 0 dc {vcm} ac 1

* smallest (INT1 feedforward), INT1 and largest (INT3) banks of the ladder
vbsmall bsmall 0 {vcm}
vbmid bmid 0 {vcm}
vblarge blarge 0 {vcm}
xsmall a bsmall d0 d1 d2 d3 d4 vss capbank cnom=0.1871p
xmid a bmid d0 d1 d2 d3 d4 vss capbank cnom=2.4073p
xlarge a blarge d0 d1 d2 d3 d4 vss capbank cnom=8.4641p

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)

* Results live in the const plot, because every ac run opens a plot of its own.
setplot const
let w = 2*pi*100e3
let csmall = vector(32)
let cmid = vector(32)
let clarge = vector(32)
let tau_large = vector(32)

* every code, pins at vdd or 0
let code = 0
while code < 32
  let b0 = op1.supply*(code - 2*floor(code/2))
  let b1 = op1.supply*(floor(code/2) - 2*floor(code/4))
  let b2 = op1.supply*(floor(code/4) - 2*floor(code/8))
  let b3 = op1.supply*(floor(code/8) - 2*floor(code/16))
  let b4 = op1.supply*(floor(code/16) - 2*floor(code/32))
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  ac lin 1 100k 100k
  set low = $curplot
  ac lin 1 10meg 10meg
  set high = $curplot
  setplot const
  let csmall[code] = imag({$low}.i(vbsmall))/w
  let cmid[code] = imag({$low}.i(vbmid))/w
  let clarge[code] = imag({$low}.i(vblarge))/w
  let tau_large[code] = real({$high}.i(vblarge))/imag({$high}.i(vblarge))/(2*pi*10e6)
  destroy $low $high
  let code = code + 1
end

* range around mid-scale (the mean of codes 15 and 16) and steps, each bank
let msmall = (csmall[15] + csmall[16])/2
let mmid = (cmid[15] + cmid[16])/2
let mlarge = (clarge[15] + clarge[16])/2
let down_small = 100*(1 - csmall[0]/msmall)
let up_small = 100*(csmall[31]/msmall - 1)
let down_mid = 100*(1 - cmid[0]/mmid)
let up_mid = 100*(cmid[31]/mmid - 1)
let down_large = 100*(1 - clarge[0]/mlarge)
let up_large = 100*(clarge[31]/mlarge - 1)
let ranges = vector(6)
let ranges[0] = down_small
let ranges[1] = up_small
let ranges[2] = down_mid
let ranges[3] = up_mid
let ranges[4] = down_large
let ranges[5] = up_large
let range_pct = vecmin(ranges)

let steps_small = 100*(csmall[1,31] - csmall[0,30])/msmall
let steps_mid = 100*(cmid[1,31] - cmid[0,30])/mmid
let steps_large = 100*(clarge[1,31] - clarge[0,30])/mlarge
let step_max_pct = max(max(vecmax(steps_small), vecmax(steps_mid)), vecmax(steps_large))
let step_min_pct = min(min(vecmin(steps_small), vecmin(steps_mid)), vecmin(steps_large))

* law of the trim script, C(code)/C(14) = (0.725806 + code/56)/0.975806
let codes = vector(32)
let law = (0.725806 + codes/56)/0.975806
let dev_small = abs(100*(csmall/csmall[14]/law - 1))
let dev_mid = abs(100*(cmid/cmid[14]/law - 1))
let dev_large = abs(100*(clarge/clarge[14]/law - 1))
let law_error_pct = max(max(vecmax(dev_small), vecmax(dev_mid)), vecmax(dev_large))

* values at code 14 against cnom x 0.975806
let c14_small_pf = csmall[14]*1e12
let c14_mid_pf = cmid[14]*1e12
let c14_large_pf = clarge[14]*1e12
let err14_small_pct = 100*(csmall[14]/(0.1871e-12*0.975806) - 1)
let err14_mid_pct = 100*(cmid[14]/(2.4073e-12*0.975806) - 1)
let err14_large_pct = 100*(clarge[14]/(8.4641e-12*0.975806) - 1)

* switch series resistance as a time constant, largest bank, worst code
let tau_large_ns = vecmax(tau_large)*1e9

print down_small up_small down_mid up_mid down_large up_large
print range_pct step_max_pct step_min_pct law_error_pct
print c14_small_pf c14_mid_pf c14_large_pf err14_small_pct err14_mid_pct err14_large_pct
print tau_large_ns
.endc

.end
