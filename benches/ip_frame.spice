* celadon-ladder in its bench conditions

* Parameters a deck may set before including this file:
* code (trim code), ttest (test rises), vkick (differential DC input held until test rises),
* ripple (peak-to-peak square ripple on the supply), tramp (supply ramp),
* tone (peak differential amplitude of the input tone)
* A deck sets tone_frequency (500 kHz here), bw10mode (1 for the 10 MHz mode) and tbw10 (bw10
* toggles) after including this file, since the later .param wins.

* supply through 1 ohm and 1 nH, from a ramp, with optional 1 MHz digital-like ripple
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vripple rippled supply dc 0 pulse({-ripple / 2} {ripple / 2} 0.25u 1n 1n 0.499u 1u)
rsupply rippled supply_l 1
lsupply supply_l vdd 1n
vground vss 0 dc 0

* reference current, pushed into iref from the supply pin
iref vdd iref dc 20u

* trim code, static pins at the supply level
etrim0 trim0 0 vdd 0 {code - 2 * floor(code / 2)}
etrim1 trim1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim2 trim2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim3 trim3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim4 trim4 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}

* test mode from a 1 ns edge
vtestin testin 0 dc 0 pwl(0 0 {ttest} 0 {ttest + 1n} 1)
btest test 0 v = v(vdd) * v(testin)

* passband mode, toggled at tbw10 from a 1 ns edge
.param bw10mode=0 tbw10=1
vbw10in bw10in 0 dc {bw10mode} pwl(0 {bw10mode} {tbw10} {bw10mode} {tbw10 + 1n} {1 - bw10mode})
bbw10 bw10 0 v = v(vdd) * v(bw10in)

* input driver: 200 ohm per side around the IP's own vcm
.param tone_frequency=500k
vsignal signal 0 dc 0 ac 1 sin(0 {tone} {tone_frequency})
vkickin kick 0 dc {vkick} pwl(0 {vkick} {ttest} {vkick} {ttest + 1n} 0)
bdrivep drivep 0 v = v(vcm) + (v(signal) + v(kick)) / 2
bdriven driven 0 v = v(vcm) - (v(signal) + v(kick)) / 2
rdrivep drivep vinp 200
rdriven driven vinn 200

* ADC sampling capacitance
cadcp voutp 0 2p
cadcn voutn 0 2p

xdut vinp vinn voutp voutn vcm trim4 trim3 trim2 trim1 trim0 test bw10 iref cmp_out vdd vss ladder

* start of the operating point near vcm
* Without it the 10 MHz mode's operating point fails at ff_cold even through source stepping.
.nodeset v(xdut.y1p)=0.4 v(xdut.y1n)=0.4 v(xdut.y2p)=0.4 v(xdut.y2n)=0.4 v(xdut.y3p)=0.4 v(xdut.y3n)=0.4 v(xdut.y4p)=0.4 v(xdut.y4n)=0.4 v(voutp)=0.4 v(voutn)=0.4
.nodeset v(xdut.gp1)=0.4 v(xdut.gn1)=0.4 v(xdut.gp2)=0.4 v(xdut.gn2)=0.4 v(xdut.gp3)=0.4 v(xdut.gn3)=0.4 v(xdut.gp4)=0.4 v(xdut.gn4)=0.4 v(xdut.gp5)=0.4 v(xdut.gn5)=0.4

* the counter's input stands in for the comparator's load
ccmp cmp_out 0 5f
