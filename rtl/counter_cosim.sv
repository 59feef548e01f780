// Counter with one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [3:0]  in,
    output logic [10:0] out
);

    counter core (
        .clk   (in[3]),
        .rst_n (in[2]),
        .start (in[1]),
        .comp  (in[0]),
        .count (out[9:0]),
        .ready (out[10])
    );

endmodule
