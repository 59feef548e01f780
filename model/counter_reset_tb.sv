// Reset test of the counter: no output bit may be unknown during or after reset
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       comp = 1'bx;
    logic [9:0] count;
    logic       ready;

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .comp  (comp),
        .count (count),
        .ready (ready)
    );

    logic [10:0] unknown = '0;
    int          checks = 0;
    integer      seed = 7;

    task automatic sample(input string phase);
        logic [10:0] outputs;
        outputs = {ready, count};
        checks++;
        for (int index = 0; index < 11; index++)
            if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
                unknown[index] = 1'b1;
                if (index == 10) $display("unknown ready at %0t ns (%s)", $time, phase);
                else $display("unknown count[%0d] at %0t ns (%s)", index, $time, phase);
            end
    endtask

    // random level or unknown for an input during reset
    function automatic logic noisy();
        int draw;
        draw = $random(seed) & 3;
        return draw == 3 ? 1'bx : draw[0];
    endfunction

    // the clock stays unknown until it is switched on
    logic clock_on = 1'b0;
    always begin
        #(PERIOD_NS / 2.0);
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    initial begin
        // reset with every other input unknown, clock included
        #10;
        rst_n = 1'b0;
        repeat (30) begin
            #10;
            sample("reset, clock unknown");
        end

        // clock running, start and comp toggling or unknown
        clock_on = 1'b1;
        repeat (16) begin
            @(clk);
            #1;
            sample("reset, clock running");
            start = noisy();
            comp = noisy();
        end

        // idle inputs, then release between clock edges
        @(negedge clk);
        start = 1'b0;
        comp = 1'b0;
        repeat (2) @(posedge clk);
        #20;
        rst_n = 1'b1;
        #1;
        sample("release");
        repeat (20) begin
            @(clk);
            #1;
            sample("after release");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
