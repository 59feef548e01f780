// Known second-order Butterworth low-pass for the -3 dB meter: -3 dB at F0
`timescale 1ns / 1ps

module second_order_section #(
    parameter real F0 = 2e6,
    parameter real Q = 0.7071067811865476,
    parameter real STEP_NS = 1.0
) (
    input  real vin,
    output real vout
);

    real x, v, h, w0;

    function automatic real acceleration(input real position, input real speed, input real drive);
        return w0 * w0 * (drive - position) - w0 / Q * speed;
    endfunction

    initial begin
        x = 0.0;
        v = 0.0;
        vout = 0.0;
        h = STEP_NS * 1e-9;
        w0 = 2.0 * 3.141592653589793 * F0;
    end

    // fourth-order Runge-Kutta, input held over the step
    always #(STEP_NS) begin
        real k1x, k1v, k2x, k2v, k3x, k3v, k4x, k4v;
        k1x = v;                 k1v = acceleration(x, v, vin);
        k2x = v + h / 2 * k1v;   k2v = acceleration(x + h / 2 * k1x, v + h / 2 * k1v, vin);
        k3x = v + h / 2 * k2v;   k3v = acceleration(x + h / 2 * k2x, v + h / 2 * k2v, vin);
        k4x = v + h * k3v;       k4v = acceleration(x + h * k3x, v + h * k3v, vin);
        x = x + h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x);
        v = v + h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
        vout = x;
    end

endmodule
