// Self-checking testbench of the counter on the real-number model's test loop
`timescale 1ns / 1ps
`include "nominal_parameters.svh"

module counter_tb;

    // Steps of 2 ns halve the run time. The loop frequency moves by 0.05 % against 1 ns steps,
    // and the expected counts are measured on this same model.
    parameter real STEP_NS = 2.0;

    localparam real PERIOD_NS = 100.0;
    localparam int WINDOW = 1000;
    localparam real WINDOW_NS = WINDOW * PERIOD_NS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [9:0] count;
    logic       ready;

    real        vin = 0.0;
    logic [4:0] trim = 5'd14;
    logic       test = 1'b0;
    real        vout;
    logic       model_comp;

    // the square-wave case drives comp from the bench
    logic use_square = 1'b0;
    logic square = 1'b0;
    logic comp;
    assign comp = use_square ? square : model_comp;

    ladder_model #(`LADDER_PARAMETERS, .STEP_NS(STEP_NS)) model (
        .vin  (vin),
        .trim (trim),
        .test (test),
        .bw10 (1'b0),
        .vout (vout),
        .comp (model_comp)
    );

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .comp  (comp),
        .count (count),
        .ready (ready)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // square wave of four clock periods, toggled on the rising clock edge
    int square_phase = 0;
    always @(posedge clk)
        if (use_square) begin
            square_phase = square_phase + 1;
            if (square_phase == 2) begin
                square = ~square;
                square_phase = 0;
            end
        end

    // zero crossings of vout, interpolated between model steps
    logic recording = 1'b0;
    int   crossings = 0;
    real  first_crossing, last_crossing;
    real  previous_vout = 0.0;
    real  previous_time = 0.0;

    always @(vout) begin
        if (recording && ((vout > 0.0) != (previous_vout > 0.0))) begin
            real crossing;
            crossing = previous_time + ($realtime - previous_time) * previous_vout /
                       (previous_vout - vout);
            if (crossings == 0) first_crossing = crossing;
            last_crossing = crossing;
            crossings++;
        end
        previous_vout = vout;
        previous_time = $realtime;
    end

    // check bookkeeping
    int    failures = 0;
    int    checks = 0;
    string failed_names[$];

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok) begin
            $display("pass  %s: %s", name, detail);
        end else begin
            failures++;
            failed_names.push_back(name);
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Tester sequence for one code: 0.1 V held in filter mode, then test rises and the input
    // drops to zero, and the loop gets 20 us to reach its amplitude counted any start.
    // Asserts rst_n for three clocks; count and ready must clear at once.
    task automatic reset_clears(input string name);
        logic [9:0] counted;
        counted = count;
        rst_n = 1'b0;
        #0.001;
        check(name, count === 10'd0 && ready === 1'b0 && counted > 10'd0,
              $sformatf("count %0d before reset, %0d and ready %b right after", counted, count, ready));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic start_loop(input int code);
        test = 1'b0;
        vin = 0.1;
        trim = code[4:0];
        #4000;
        test = 1'b1;
        vin = 0.0;
        #20000;
    endtask

    // One counting window. start rises between clock edges and is seen on the next rising edge,
    // ready must rise exactly WINDOW cycles later, and the count must lie within 1 of the
    // expected one. With expected_fixed < 0 the expectation comes from the model's own loop
    // frequency over the window.
    task automatic window(input string name, input real expected_fixed);
        bit   early, late, cleared, held;
        logic [9:0] cleared_count;
        logic cleared_ready;
        real  expected, loop_hz;
        logic [9:0] final_count;

        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        crossings = 0;
        recording = 1'b1;
        #1;
        cleared_count = count;
        cleared_ready = ready;
        cleared = (count === 10'd0) && (ready === 1'b0);

        early = 1'b0;
        late = 1'b0;
        for (int cycle = 1; cycle <= WINDOW; cycle++) begin
            @(posedge clk);
            #1;
            if (cycle == 10) start = 1'b0;
            if (cycle < WINDOW && ready !== 1'b0) early = 1'b1;
            if (cycle == WINDOW && ready !== 1'b1) late = 1'b1;
        end
        recording = 1'b0;
        final_count = count;

        held = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1;
            if (count !== final_count || ready !== 1'b1) held = 1'b0;
        end

        if (expected_fixed >= 0.0) begin
            expected = expected_fixed;
            loop_hz = 0.0;
        end else if (crossings < 3) begin
            expected = -1.0;
            loop_hz = 0.0;
        end else begin
            loop_hz = (crossings - 1) / (2.0 * (last_crossing - first_crossing) * 1e-9);
            expected = 2.0 * loop_hz * WINDOW_NS * 1e-9;
        end

        check({name, "_cleared"}, cleared,
              $sformatf("count %0d ready %b as start is seen", cleared_count, cleared_ready));
        check({name, "_ready_timing"}, !early && !late,
              $sformatf("ready %s", early ? "rose early" : late ? "missing after 1000 cycles" :
                        "rose 1000 cycles after start"));
        if (^final_count === 1'bx || expected < 0.0)
            check({name, "_count"}, 1'b0,
                  $sformatf("count %0d, %0d crossings of vout", final_count, crossings));
        else
            check({name, "_count"}, magnitude(final_count - expected) <= 1.0,
                  $sformatf("count %0d, expected %.2f (loop %.4f MHz)", final_count, expected,
                            loop_hz / 1e6));
        check({name, "_held"}, held, "count and ready held for 20 cycles after the window");
    endtask

    initial begin
        // power-up reset
        repeat (5) @(negedge clk);
        rst_n = 1'b1;

        // loop at the nominal code, then a second start right after ready
        start_loop(14);
        window("code14", -1.0);
        repeat (5) @(negedge clk);
        window("restart", -1.0);

        // reset while ready is asserted
        @(negedge clk);
        reset_clears("reset_ready_clears");

        // reset half way through a window
        @(negedge clk);
        start = 1'b1;
        repeat (10) @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        repeat (490) @(posedge clk);
        #30;
        reset_clears("reset_window_clears");
        begin : reset_release
            bit idle;
            idle = 1'b1;
            repeat (20) begin
                @(posedge clk);
                #1;
                if (count !== 10'd0 || ready !== 1'b0) idle = 1'b0;
            end
            check("reset_idle", idle, "count and ready stay 0 after release until a start");
        end
        window("after_reset", -1.0);

        // both ends of the bank
        start_loop(0);
        window("code0", -1.0);
        start_loop(31);
        window("code31", -1.0);

        // comparator edges on the clock's rising edge, 500 in the window
        test = 1'b0;
        vin = 0.0;
        @(negedge clk);
        use_square = 1'b1;
        repeat (8) @(posedge clk);
        window("clock_edge", 500.0);

        // start held high while rst_n is released opens no window: with the square wave on comp,
        // an open window would count within a few cycles. Only a fall and a new rise opens one.
        begin : start_through_reset
            bit idle;
            @(negedge clk);
            start = 1'b1;
            rst_n = 1'b0;
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
            idle = 1'b1;
            repeat (50) begin
                @(posedge clk);
                #1;
                if (count !== 10'd0 || ready !== 1'b0) idle = 1'b0;
            end
            @(negedge clk);
            start = 1'b0;
            repeat (5) begin
                @(posedge clk);
                #1;
                if (count !== 10'd0 || ready !== 1'b0) idle = 1'b0;
            end
            check("start_high_through_reset", idle,
                  "count 0 and ready 0 for 50 cycles with start high from reset, and after it fell");
        end
        window("start_after_reset", 500.0);
        use_square = 1'b0;

        $display("checks = %0d", checks);
        foreach (failed_names[i]) $display("failed check: %s", failed_names[i]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
