celadon-ladder output offset and common mode in filter mode, inputs at vcm, code 14
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/ladder.spice
.include ../circuits/opamp.spice
.include ../circuits/bias.spice
.include ../circuits/network.spice
.include ../circuits/testsw.spice
.include ../circuits/comparator.spice
* Filter mode (test low), no tone and no kick, so both inputs sit at the IP's own vcm.
* The frame's bw10mode picks the passband mode. make record-offset MODE=10m sets it to 1 on the
* command line (signoff sim --at bw10mode=1), which lands after the frame's own default.
.param vdd=1.2 code=14 ttest=1 vkick=0 ripple=0 tramp=1u tone=0
.include ip_frame.spice
.options method=gear reltol=1e-4

* Start the operating point near vcm, as the stability bench does: from zero, gmin and source
* stepping fail at some codes and ngspice falls back to a transient operating point.
.nodeset v(voutp)=0.45 v(voutn)=0.45 v(xdut.y1p)=0.45 v(xdut.y1n)=0.45 v(xdut.y2p)=0.45 v(xdut.y2n)=0.45
.nodeset v(xdut.y3p)=0.45 v(xdut.y3n)=0.45 v(xdut.y4p)=0.45 v(xdut.y4n)=0.45
.nodeset v(xdut.gp1)=0.45 v(xdut.gn1)=0.45 v(xdut.gp2)=0.45 v(xdut.gn2)=0.45 v(xdut.gp3)=0.45 v(xdut.gn3)=0.45
.nodeset v(xdut.gp4)=0.45 v(xdut.gn4)=0.45 v(xdut.gp5)=0.45 v(xdut.gn5)=0.45

.control
set num_threads=1
op
let offset_mv = (v(voutp) - v(voutn)) * 1e3
let cm_v = (v(voutp) + v(voutn)) / 2
let vcm_v = v(vcm)
print offset_mv cm_v vcm_v
.endc
.end
