* One op-amp open loop into the INT5 load, with its bias; the deck sets vdd

* supply and bias
vsup vdd 0 {vdd}
iref vdd iref dc 20u
xbias iref vdd vdd vdd ib4 ib5 vdd vcm 0 0 en10 en10b vdd 0 bias
evcm vfar 0 vcm 0 1

* open loop, DC feedback through 1 kH and signal through 1 F
* The 1 kH and 1 F leave the matrix badly conditioned, and with the default pivot threshold the
* gain above 1 MHz came out as numerical noise at ss_cold once the bias block had grown. A larger
* pivrel restores it (198.5 MHz at ss_cold, as before the bias grew).
.options pivrel=0.1
xamp inp inn outp outn vcm ib5 vdd 0 opamp
lfbp outp inn 1k
lfbn outn inp 1k
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
csigp sigp inp 1
csign sign inn 1

* INT5 load per side: integrating capacitor and lead resistor to the driven
* input, own loss, 24.25k into INT4, 0.591 pF into INT3, ADC, comparator, wire
xrleadp outp leadp 0 rppd w=2u l=2.89u
xcintp leadp vfar cap_cmim w=40.14u l=40.14u
xrleadn outn leadn 0 rppd w=2u l=2.89u
xcintn leadn vfar cap_cmim w=40.14u l=40.14u
xrlossp outp vfar 0 rppd w=1u l=77.12u
xrlossn outn vfar 0 rppd w=1u l=77.12u
xroutp outp vfar 0 rppd w=1u l=93.56u
xroutn outn vfar 0 rppd w=1u l=93.56u
xcoutp outp vfar cap_cmim w=19.85u l=19.85u
xcoutn outn vfar cap_cmim w=19.85u l=19.85u
cloadp outp 0 2.07p
cloadn outn 0 2.07p
