capbank_ac: trim bank capacitance against code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/capbank.spice

.param vdd=1.2
.param vcm=0.45

* supply and code levels
vdd vdd 0 {vdd}
vss vss 0 0

* plate a swings around vcm, plate b held at vcm
va a 0 dc {vcm} ac 1

* 2.4 pF bank at codes 0, 14 and 31
vb0 b0 0 {vcm}
vb14 b14 0 {vcm}
vb31 b31 0 {vcm}
xsmall0 a b0 vss vss vss vss vss vss capbank cnom=2.4p
xsmall14 a b14 vss vdd vdd vdd vss vss capbank cnom=2.4p
xsmall31 a b31 vdd vdd vdd vdd vdd vss capbank cnom=2.4p

* 8.46 pF bank at codes 0, 14 and 31
vl0 l0 0 {vcm}
vl14 l14 0 {vcm}
vl31 l31 0 {vcm}
xlarge0 a l0 vss vss vss vss vss vss capbank cnom=8.46p
xlarge14 a l14 vss vdd vdd vdd vss vss capbank cnom=8.46p
xlarge31 a l31 vdd vdd vdd vdd vdd vss capbank cnom=8.46p

.options method=gear reltol=1e-4

.control
set num_threads=1
op

ac lin 1 100k 100k
let w = 2*pi*100e3
let c_code0_pf = imag(i(vb0))/w*1e12
let c_code14_pf = imag(i(vb14))/w*1e12
let c_code31_pf = imag(i(vb31))/w*1e12
let c_code0_large_pf = imag(i(vl0))/w*1e12
let c_code14_large_pf = imag(i(vl14))/w*1e12
let c_code31_large_pf = imag(i(vl31))/w*1e12
let err_code0_pct = 100*(c_code0_pf/(2.4*0.75) - 1)
let err_code14_pct = 100*(c_code14_pf/(2.4*(0.75+14/62)) - 1)
let err_code31_pct = 100*(c_code31_pf/(2.4*(0.75+31/62)) - 1)
let err_code0_large_pct = 100*(c_code0_large_pf/(8.46*0.75) - 1)
let err_code14_large_pct = 100*(c_code14_large_pf/(8.46*(0.75+14/62)) - 1)
let err_code31_large_pct = 100*(c_code31_large_pf/(8.46*(0.75+31/62)) - 1)
print c_code0_pf c_code14_pf c_code31_pf
print err_code0_pct err_code14_pct err_code31_pct
print c_code0_large_pf c_code14_large_pf c_code31_large_pf
print err_code0_large_pct err_code14_large_pct err_code31_large_pct

* series resistance of the switches, seen as the phase of the bank admittance at 10 MHz
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let tau_code31_large_ns = real(i(vl31))/imag(i(vl31))/w*1e9
print tau_code31_large_ns
.endc

.end
