// A known section under the -3 dB meter; SECTION, LOW_HZ and HIGH_HZ come from the command line
`timescale 1ns / 1ps

module section_top;

    real vin;
    real vout;

    `SECTION section (.vin(vin), .vout(vout));

    f3db_meter #(
        .AMPLITUDE (0.1),
        .LOW_HZ    (`LOW_HZ),
        .HIGH_HZ   (`HIGH_HZ)
    ) meter (
        .stimulus (vin),
        .response (vout)
    );

    initial begin
        wait (meter.done);
        if (meter.failed) $fatal(1, "section_top: no -3 dB frequency");
        $display("f3db_hz = %.3f", meter.f3db_hz);
        $finish;
    end

endmodule
