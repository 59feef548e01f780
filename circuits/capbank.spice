* capbank: trimmed integrating or feedforward capacitor, C = cnom (0.725806 + code/56)

.subckt capbank a b d0 d1 d2 d3 d4 vss cnom=1p

* law of the bank
* Steps of cnom/56 give 27.6 % each way around mid-scale (codes 15 and 16), so the
* kit's cap corners, which scale the area term and not the edge term, and the off
* switches' plates still leave more than 25 %. The fixed part keeps C(14) at
* 0.975806 cnom, the factor that the synthesis divides by.
.param cfix=0.725806 cstep={1/56}

* plate side in um for a square cmim of capacitance c, with the kit's 40 aF/um edge term.
* Sides stay at or above 1.15 um (MIM.a 1.14 um, MIM.f 1.30 um2), which first bites below cnom = 0.134 pF.
.param carea=1.5e-15 cedge=40e-18
.param side0={max(1.15, (sqrt(16*cedge*cedge + 4*carea*cfix*cnom) - 4*cedge)/(2*carea))}
.param side1={max(1.15, (sqrt(16*cedge*cedge + 4*carea*1*cstep*cnom) - 4*cedge)/(2*carea))}
.param side2={max(1.15, (sqrt(16*cedge*cedge + 4*carea*2*cstep*cnom) - 4*cedge)/(2*carea))}
.param side3={max(1.15, (sqrt(16*cedge*cedge + 4*carea*4*cstep*cnom) - 4*cedge)/(2*carea))}
.param side4={max(1.15, (sqrt(16*cedge*cedge + 4*carea*8*cstep*cnom) - 4*cedge)/(2*carea))}
.param side5={max(1.15, (sqrt(16*cedge*cedge + 4*carea*16*cstep*cnom) - 4*cedge)/(2*carea))}

* switch width scales with the bit, 80 um per pF, so every bit has the same Ron*C
* (about 0.4 ns at ss, -40 C, 1.08 V gate, b at 0.5 V). Fingers of 5 um or less, even count,
* and 0.6 um at least so that no finger drops under 0.3 um.
.param wpf=80e-6/1e-12
.param wsw1={max(0.6e-6, wpf*1*cstep*cnom)}
.param wsw2={max(0.6e-6, wpf*2*cstep*cnom)}
.param wsw3={max(0.6e-6, wpf*4*cstep*cnom)}
.param wsw4={max(0.6e-6, wpf*8*cstep*cnom)}
.param wsw5={max(0.6e-6, wpf*16*cstep*cnom)}
.param ng1={2*max(1, ceil(wsw1/10e-6))}
.param ng2={2*max(1, ceil(wsw2/10e-6))}
.param ng3={2*max(1, ceil(wsw3/10e-6))}
.param ng4={2*max(1, ceil(wsw4/10e-6))}
.param ng5={2*max(1, ceil(wsw5/10e-6))}

* junction geometry of an even finger count, drain (inner strips) on b
.param z1=0.34e-6 z2=0.38e-6

* fixed part
xc0 a b cap_cmim w={side0*1e-6} l={side0*1e-6}

* binary units, switched on the virtual-ground side
xc1 a n1 cap_cmim w={side1*1e-6} l={side1*1e-6}
xc2 a n2 cap_cmim w={side2*1e-6} l={side2*1e-6}
xc3 a n3 cap_cmim w={side3*1e-6} l={side3*1e-6}
xc4 a n4 cap_cmim w={side4*1e-6} l={side4*1e-6}
xc5 a n5 cap_cmim w={side5*1e-6} l={side5*1e-6}

xm1 b d0 n1 vss sg13_lv_nmos w={wsw1} l=0.13u ng={ng1}
+ ad={wsw1*z2/2} as={wsw1/ng1*(2*z1+(ng1-2)/2*z2)}
+ pd={(wsw1/ng1+z2)*ng1} ps={2*(wsw1/ng1*(2+(ng1-2)/2)+2*z1+(ng1-2)/2*z2)}
xm2 b d1 n2 vss sg13_lv_nmos w={wsw2} l=0.13u ng={ng2}
+ ad={wsw2*z2/2} as={wsw2/ng2*(2*z1+(ng2-2)/2*z2)}
+ pd={(wsw2/ng2+z2)*ng2} ps={2*(wsw2/ng2*(2+(ng2-2)/2)+2*z1+(ng2-2)/2*z2)}
xm3 b d2 n3 vss sg13_lv_nmos w={wsw3} l=0.13u ng={ng3}
+ ad={wsw3*z2/2} as={wsw3/ng3*(2*z1+(ng3-2)/2*z2)}
+ pd={(wsw3/ng3+z2)*ng3} ps={2*(wsw3/ng3*(2+(ng3-2)/2)+2*z1+(ng3-2)/2*z2)}
xm4 b d3 n4 vss sg13_lv_nmos w={wsw4} l=0.13u ng={ng4}
+ ad={wsw4*z2/2} as={wsw4/ng4*(2*z1+(ng4-2)/2*z2)}
+ pd={(wsw4/ng4+z2)*ng4} ps={2*(wsw4/ng4*(2+(ng4-2)/2)+2*z1+(ng4-2)/2*z2)}
xm5 b d4 n5 vss sg13_lv_nmos w={wsw5} l=0.13u ng={ng5}
+ ad={wsw5*z2/2} as={wsw5/ng5*(2*z1+(ng5-2)/2*z2)}
+ pd={(wsw5/ng5+z2)*ng5} ps={2*(wsw5/ng5*(2+(ng5-2)/2)+2*z1+(ng5-2)/2*z2)}

.ends capbank
