// Design values of the ladder for the logic's testbenches, not a corner and not a block run
// Ladder resistors, leads and the code-14 capacitors are the synthesis values of the ladder's
// schematic, per side, with each lead split into its base and segment. The op-amp, node
// capacitance, test loop and 10 MHz figures are round values from the model bench at tt.
`ifndef NOMINAL_PARAMETERS_SVH
`define NOMINAL_PARAMETERS_SVH

`define LADDER_PARAMETERS \
    .R1IN(19.71e3), .R11(20.00e3), .R12(21.67e3), .R21(18.46e3), .R23(27.03e3), \
    .R32(14.80e3), .R34(22.20e3), .R43(18.01e3), .R45(24.25e3), .R54(16.49e3), .R55(20.00e3), \
    .RSOURCE(200.0), \
    .RLEAD1(403.0), .RLEAD2(154.0), .RLEAD3(105.0), .RLEAD4(179.0), .RLEAD5(393.0), \
    .RSEG1(17.0), .RSEG2(16.0), .RSEG3(15.0), .RSEG4(16.0), .RSEG5(17.0), \
    .CINT1(2.3490e-12), .CINT2(5.7985e-12), .CINT3(8.2594e-12), .CINT4(5.1017e-12), \
    .CINT5(2.4170e-12), \
    .CA13(0.1825e-12), .CA31(0.3914e-12), .CA35(0.5907e-12), .CA53(1.0708e-12), \
    .CSUM1(0.83e-12), .CSUM2(0.69e-12), .CSUM3(0.77e-12), .CSUM4(1.09e-12), .CSUM5(1.39e-12), \
    .CK1(0.22e-12), .CK2(0.41e-12), .CK3(0.54e-12), .CK4(0.37e-12), .CK5(0.23e-12), \
    .OPAMP_GAIN_DB(70.0), .OPAMP_UGF_HZ(140.0e6), \
    .RNEG(490.0e3), .LOOP_AMPLITUDE(0.26), \
    .RB1IN(2979.0), .RB11(3295.0), .RB12(3571.0), .RB21(4198.0), .RB23(6147.0), .RB32(3409.0), \
    .RB34(5114.0), .RB43(4014.0), .RB45(5404.0), .RB54(3074.0), .RB55(3729.0), \
    .RSEG1_10M(650.0), .RSEG2_10M(170.0), .RSEG3_10M(115.0), .RSEG4_10M(180.0), .RSEG5_10M(450.0), \
    .CSUM1_10M(1.49e-12), .CSUM2_10M(1.03e-12), .CSUM3_10M(1.17e-12), .CSUM4_10M(1.45e-12), \
    .CSUM5_10M(1.85e-12), .CK1_10M(0.20e-12), .CK2_10M(0.38e-12), .CK3_10M(0.52e-12), \
    .CK4_10M(0.35e-12), .CK5_10M(0.20e-12), .COUT(50e-15), .CLOAD(2e-12), \
    .OPAMP_GAIN_DB_10M(58.0), .OPAMP_UGF_HZ_10M(123.0e6), .OPAMP_ZERO_HZ_10M(123.0e6), \
    .OPAMP_POLE2_HZ_10M(213.0e6), .OPAMP_ROUT_10M(164.0), .OPAMP_ROUT_DC_10M(2400.0), \
    .OPAMP_ROUT_HZ_10M(151.0e3)

`endif
