* branch: a ladder resistor's 10 MHz branch, switched at the summing-node end

.subckt branch a s en vss r=5k

* switch
* At the summing node the source sits near vcm, so the gate sees the whole supply less vcm.
* Width for Ron at 2 % of r at ss_cold (8.6 kohm um there, measured on the test switches),
* fingers of 5 um or less, even count, drain (inner strips) on s to keep the summing node light.
.param ronss=8.6e-3 ronpct=0.02
.param wsw={ronss/(ronpct*r)}
.param ngs={2*max(1, ceil(wsw/10e-6))}
.param z1=0.34e-6 z2=0.38e-6
xsw s en m vss sg13_lv_nmos w={wsw} l=0.13u ng={ngs}
+ ad={wsw*z2/2} as={wsw/ngs*(2*z1+(ngs-2)/2*z2)}
+ pd={(wsw/ngs+z2)*ngs} ps={2*(wsw/ngs*(2+(ngs-2)/2)+2*z1+(ngs-2)/2*z2)}

* resistor
* Drawn shorter by the switch's Ron at tt (1.76 kohm um) so that the pair is r at tt.
* 1 um wide like the ladder's own resistors, so both share tempco and matching.
.param rontt={1.76e-3/wsw}
xr a m vss rppd w=1u l={(r - rontt - 70) / 2.569e8}

.ends branch
