// Design values of the ladder for the logic's testbenches, not a corner and not a block run
// Ladder and lead resistors and the code-14 capacitors are the synthesis values of the ladder's
// schematic, per side. The op-amp, summing node and test loop figures are round typical values.
`ifndef NOMINAL_PARAMETERS_SVH
`define NOMINAL_PARAMETERS_SVH

`define LADDER_PARAMETERS \
    .R1IN(19.71e3), .R11(20.00e3), .R12(21.67e3), .R21(18.46e3), .R23(27.03e3), \
    .R32(14.80e3), .R34(22.20e3), .R43(18.01e3), .R45(24.25e3), .R54(16.49e3), .R55(20.00e3), \
    .RLEAD1(420.0), .RLEAD2(170.0), .RLEAD3(120.0), .RLEAD4(195.0), .RLEAD5(410.0), \
    .CINT1(2.3490e-12), .CINT2(5.7985e-12), .CINT3(8.2594e-12), .CINT4(5.1017e-12), \
    .CINT5(2.4170e-12), \
    .CA13(0.1825e-12), .CA31(0.3914e-12), .CA35(0.5907e-12), .CA53(1.0708e-12), \
    .CSUM(0.5e-12), \
    .OPAMP_GAIN_DB(70.0), .OPAMP_UGF_HZ(140.0e6), \
    .RNEG(490.0e3), .LOOP_AMPLITUDE(0.26)

`endif
