capbank_ac: trim bank capacitance, range and steps over every code of the nine banks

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

* plate a swings around vcm, plate b of each bank held at vcm through its own source
va a 0 dc {vcm} ac 1
vbc1 bc1 0 {vcm}
vbc2 bc2 0 {vcm}
vbc3 bc3 0 {vcm}
vbc4 bc4 0 {vcm}
vbc5 bc5 0 {vcm}
vba13 ba13 0 {vcm}
vba31 ba31 0 {vcm}
vba35 ba35 0 {vcm}
vba53 ba53 0 {vcm}
xc1 a bc1 d0 d1 d2 d3 d4 vss capbank_c1
xc2 a bc2 d0 d1 d2 d3 d4 vss capbank_c2
xc3 a bc3 d0 d1 d2 d3 d4 vss capbank_c3
xc4 a bc4 d0 d1 d2 d3 d4 vss capbank_c4
xc5 a bc5 d0 d1 d2 d3 d4 vss capbank_c5
xa13 a ba13 d0 d1 d2 d3 d4 vss capbank_a13
xa31 a ba31 d0 d1 d2 d3 d4 vss capbank_a31
xa35 a ba35 d0 d1 d2 d3 d4 vss capbank_a35
xa53 a ba53 d0 d1 d2 d3 d4 vss capbank_a53

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)

* Results live in the const plot, because every ac run opens a plot of its own.
setplot const
let w = 2*pi*100e3
let names = 9
let cap = vector(9*32)
let tau = vector(9*32)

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
  let bank = 0
  foreach name c1 c2 c3 c4 c5 a13 a31 a35 a53
    let slot = bank*32 + code
    let cap[slot] = imag({$low}.i(vb$name))/w
    let tau[slot] = real({$high}.i(vb$name))/imag({$high}.i(vb$name))/(2*pi*10e6)
    let bank = bank + 1
  end
  destroy $low $high
  let code = code + 1
end

* range around mid-scale (the mean of codes 15 and 16), steps and law of the trim script,
* C(code)/C(14) = (0.725806 + code/56)/0.975806, each bank
let codes = vector(32)
let law = (0.725806 + codes/56)/0.975806
let ranges = vector(18)
let steps_max = vector(9)
let steps_min = vector(9)
let law_max = vector(9)
let tau_max = vector(9)
let bank = 0
foreach name c1 c2 c3 c4 c5 a13 a31 a35 a53
  let first = bank*32
  let c = cap[first,first+31]
  let mid = (c[15] + c[16])/2
  let down_$name = 100*(1 - c[0]/mid)
  let up_$name = 100*(c[31]/mid - 1)
  let ranges[2*bank] = down_$name
  let ranges[2*bank+1] = up_$name
  let steps = 100*(c[1,31] - c[0,30])/mid
  let steps_max[bank] = vecmax(steps)
  let steps_min[bank] = vecmin(steps)
  let law_max[bank] = vecmax(abs(100*(c/c[14]/law - 1)))
  let tau_max[bank] = vecmax(tau[first,first+31])
  let c14_{$name}_pf = c[14]*1e12
  print down_$name up_$name c14_{$name}_pf
  let bank = bank + 1
end
let range_pct = vecmin(ranges)
let step_max_pct = vecmax(steps_max)
let step_min_pct = vecmin(steps_min)
let law_error_pct = vecmax(law_max)

* values at code 14 against cnom x 0.975806

let err14_c1_pct = 100*(c14_c1_pf/(2.4073*0.975806) - 1)
let err14_c2_pct = 100*(c14_c2_pf/(5.9423*0.975806) - 1)
let err14_c3_pct = 100*(c14_c3_pf/(8.4642*0.975806) - 1)
let err14_c4_pct = 100*(c14_c4_pf/(5.2281*0.975806) - 1)
let err14_c5_pct = 100*(c14_c5_pf/(2.4769*0.975806) - 1)
let err14_a13_pct = 100*(c14_a13_pf/(0.1871*0.975806) - 1)
let err14_a31_pct = 100*(c14_a31_pf/(0.4011*0.975806) - 1)
let err14_a35_pct = 100*(c14_a35_pf/(0.6054*0.975806) - 1)
let err14_a53_pct = 100*(c14_a53_pf/(1.0973*0.975806) - 1)

* switch series resistance as a time constant, worst bank and code
let tau_ns = vecmax(tau_max)*1e9

print range_pct step_max_pct step_min_pct law_error_pct
print err14_c1_pct err14_c2_pct err14_c3_pct err14_c4_pct err14_c5_pct err14_a13_pct err14_a31_pct err14_a35_pct err14_a53_pct
print tau_ns
.endc

.end
