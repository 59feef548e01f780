// Known first-order low-pass for the -3 dB meter: 20k and 4 pF, 1.98944 MHz
`timescale 1ns / 1ps

module first_order_section #(
    parameter real R = 20e3,
    parameter real C = 4e-12,
    parameter real STEP_NS = 1.0
) (
    input  real vin,
    output real vout
);

    real decay;

    initial begin
        vout = 0.0;
        decay = $exp(-STEP_NS * 1e-9 / (R * C));
    end

    // exact step with the input held
    always #(STEP_NS) vout = vin + (vout - vin) * decay;

endmodule
