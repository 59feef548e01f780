// -3 dB frequency of a real-number filter model, measured with sine tones as a lab would.
// Each tone runs in windows of about whole periods, each fitted with a sine and a cosine, until
// two windows give the same amplitude. The gain is taken against a tone at REFERENCE_HZ, and the
// -3.0103 dB crossing between LOW_HZ and HIGH_HZ is found by regula falsi on log frequency. Any
// failure sets failed and never a figure.
`timescale 1ns / 1ps

module f3db_meter #(
    parameter real STEP_NS = 1.0,
    parameter real AMPLITUDE = 0.1,
    parameter real REFERENCE_HZ = 100e3,
    parameter real LOW_HZ = -1.0,
    parameter real HIGH_HZ = -1.0,
    // shortest window and the agreement two windows need (relative)
    parameter real WINDOW_S = 2e-6,
    parameter real SETTLED = 1e-6,
    parameter int  MAX_WINDOWS = 60,
    parameter int  MAX_STEPS = 40,
    parameter real TOLERANCE = 1e-5
) (
    output real stimulus,
    input  real response
);

    localparam real PI = 3.141592653589793;
    localparam real HALF_POWER_DB = 3.0103;

    real  f3db_hz;
    real  reference_amplitude;
    logic done;
    logic failed;

    function automatic real log10_of(input real value);
        return $ln(value) / $ln(10.0);
    endfunction

    // Amplitude of the response to a tone, by a least-squares fit of a sine and a cosine over
    // windows of about whole periods, so that the frequency is exactly the one asked for.
    task automatic tone(input real frequency, output real amplitude, output logic ok);
        real h, omega, phase, s, c, ss, cc, sc, rs, rc, det, a, b, last;
        int  samples, windows, k;

        h = STEP_NS * 1e-9;
        samples = $rtoi(($rtoi(WINDOW_S * frequency) + 1) / (frequency * h) + 0.5);
        omega = 2.0 * PI * frequency;
        ok = 1'b0;
        last = -1.0;
        k = 0;

        for (windows = 0; windows < MAX_WINDOWS; windows++) begin
            ss = 0.0; cc = 0.0; sc = 0.0; rs = 0.0; rc = 0.0;
            repeat (samples) begin
                phase = omega * k * h;
                s = $sin(phase);
                c = $cos(phase);
                stimulus = AMPLITUDE * s;
                #(STEP_NS);
                k++;
                ss += s * s; cc += c * c; sc += s * c;
                rs += response * s; rc += response * c;
            end
            det = ss * cc - sc * sc;
            a = (rs * cc - rc * sc) / det;
            b = (rc * ss - rs * sc) / det;
            amplitude = $sqrt(a * a + b * b);
            if (amplitude != amplitude || amplitude > 1e3 * AMPLITUDE) begin
                $display("f3db_meter: the response grows without bound at %g Hz", frequency);
                return;
            end
            if (last > 0.0 && (amplitude - last <= SETTLED * amplitude) &&
                (last - amplitude <= SETTLED * amplitude)) begin
                ok = 1'b1;
                return;
            end
            last = amplitude;
        end
        $display("f3db_meter: no steady amplitude at %g Hz after %0d windows", frequency, MAX_WINDOWS);
    endtask

    // gain against the reference, plus half-power, in dB
    task automatic excess(input real frequency, output real value, output logic ok);
        real amplitude;
        tone(frequency, amplitude, ok);
        value = 20.0 * log10_of(amplitude / reference_amplitude) + HALF_POWER_DB;
    endtask

    initial begin
        real low_x, high_x, low_g, high_g, x, g;
        logic ok;
        int side;

        stimulus = 0.0;
        done = 1'b0;
        failed = 1'b1;
        f3db_hz = 0.0;

        // samples sit half a step after the model's steps
        #(STEP_NS / 2.0);

        if (LOW_HZ <= 0 || HIGH_HZ <= LOW_HZ || REFERENCE_HZ <= 0 || AMPLITUDE <= 0) begin
            $display("f3db_meter: the search needs 0 < LOW_HZ < HIGH_HZ and a reference");
            ok = 1'b0;
        end else begin
            tone(REFERENCE_HZ, reference_amplitude, ok);
            if (ok && reference_amplitude <= 0.0) begin
                $display("f3db_meter: no response at the reference");
                ok = 1'b0;
            end
        end

        low_x = $ln(LOW_HZ);
        high_x = $ln(HIGH_HZ);
        if (ok) excess(LOW_HZ, low_g, ok);
        if (ok) excess(HIGH_HZ, high_g, ok);
        if (ok && !(low_g > 0.0 && high_g < 0.0)) begin
            $display("f3db_meter: no -3 dB crossing between %g and %g Hz (%g and %g dB)",
                     LOW_HZ, HIGH_HZ, low_g - HALF_POWER_DB, high_g - HALF_POWER_DB);
            ok = 1'b0;
        end

        // regula falsi with the Illinois halving
        side = 0;
        for (int step = 0; ok && failed && step < MAX_STEPS; step++) begin
            x = (low_x * high_g - high_x * low_g) / (high_g - low_g);
            excess($exp(x), g, ok);
            if (ok && ((g > -1e-6 && g < 1e-6) || high_x - low_x < $ln(1.0 + TOLERANCE))) begin
                f3db_hz = $exp(x);
                failed = 1'b0;
            end else if (g > 0.0) begin
                low_x = x;
                low_g = g;
                if (side == 1) high_g = high_g / 2.0;
                side = 1;
            end else begin
                high_x = x;
                high_g = g;
                if (side == -1) low_g = low_g / 2.0;
                side = -1;
            end
        end
        if (ok && failed)
            $display("f3db_meter: no convergence in %0d steps", MAX_STEPS);
        done = 1'b1;
    end

endmodule
