// The ladder model in test mode at the code given by +code=N, as the tester runs it: 0.1 V held
// until test rises at 4 us, then comparator edges counted over 100 us from 24 us
`timescale 1ns / 1ps
`include "ladder_parameters.svh"

module count_top;

    localparam real STEP_NS = 2.0;

    real  vin;
    real  vout;
    logic test;
    logic comp;
    logic [4:0] code;
    int   edges;
    logic counting;

    ladder_model #(`LADDER_PARAMETERS, .STEP_NS(STEP_NS)) ladder (
        .vin  (vin),
        .trim (code),
        .test (test),
        .bw10 (1'b0),
        .vout (vout),
        .comp (comp)
    );

    always @(comp) if (counting) edges++;

    initial begin
        if (!$value$plusargs("code=%d", code)) $fatal(1, "count_top: no +code=N");
        vin = 0.1;
        test = 1'b0;
        counting = 1'b0;
        edges = 0;
        #4000;
        test = 1'b1;
        vin = 0.0;
        #20000;
        counting = 1'b1;
        #100000;
        counting = 1'b0;
        $display("model_count = %0d", edges);
        $display("model_loop_mhz = %.6f", edges / 2.0 / 100e-6 / 1e6);
        $finish;
    end

endmodule
