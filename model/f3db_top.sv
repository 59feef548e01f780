// The ladder model at the code given by +code=N under the -3 dB meter, in the 2 MHz mode or with
// BW10 = 1 in the 10 MHz mode; ladder_parameters.svh is written by the model bench
`timescale 1ns / 1ps
`include "ladder_parameters.svh"

module f3db_top #(
    parameter bit BW10 = 1'b0
);

    // The linear part is stepped exactly, but the input is held over each step. At 2 MHz, 5 ns
    // moves the result by under 0.01 % against 1 ns and runs five times faster. The 10 MHz mode
    // moved by 0.13 % at 5 ns and by 0.02 % at 2 ns, so it takes 2 ns.
    localparam real STEP_NS = BW10 ? 2.0 : 5.0;

    // Codes 0 to 31 over the corners put f3dB between 1.2 and 3.3 MHz, five times that in the
    // 10 MHz mode. The response stays below -40 dB beyond the stopband edge, so the bracket
    // holds one crossing.
    localparam real LOW_HZ = BW10 ? 4.0e6 : 0.8e6;
    localparam real HIGH_HZ = BW10 ? 20.0e6 : 4.0e6;

    real  vin;
    real  vout;
    logic comp;
    logic [4:0] code;

    initial if (!$value$plusargs("code=%d", code)) $fatal(1, "f3db_top: no +code=N");

    ladder_model #(`LADDER_PARAMETERS, .STEP_NS(STEP_NS)) ladder (
        .vin  (vin),
        .trim (code),
        .test (1'b0),
        .bw10 (BW10),
        .vout (vout),
        .comp (comp)
    );

    f3db_meter #(
        .STEP_NS   (STEP_NS),
        .AMPLITUDE (0.1),
        .LOW_HZ    (LOW_HZ),
        .HIGH_HZ   (HIGH_HZ)
    ) meter (
        .stimulus (vin),
        .response (vout)
    );

    initial begin
        wait (meter.done);
        if (meter.failed) $fatal(1, "f3db_top: the model's -3 dB frequency was not found");
        $display("model_f3db_mhz = %.6f", meter.f3db_hz / 1e6);
        $display("model_passband_db = %.6f", 20.0 * $ln(meter.reference_amplitude / 0.1) / $ln(10.0));
        $finish;
    end

endmodule
