* leadseg: a lead-resistor segment that one mode shorts

.subckt leadseg a b en vss r=100

* segment, 4 um wide like the lead resistors
xr a b vss rppd w=4u l={(r - 17.5) / 6.5e7}

* shunt
* Placed between the bank and the summing node, where both ends sit within a few mV of vcm.
* 100 um keeps Ron at 18 ohm at tt and 86 ohm at ss_cold, a phase error of the integrator
* of a few mrad at the band edge.
xsw a en b vss sg13_lv_nmos w=100u l=0.13u ng=20
+ ad=19p as=20.5p pd=107.6u ps=118.2u

.ends leadseg
