// Counts the edges of the test-loop comparator over a fixed window of the tester's clock.
// comp is asynchronous, so it passes two flops before a third flop finds its edges.
// A rising start clears the count and opens a window of exactly 1000 clk cycles, in which
// every rising and falling edge adds one. When the window closes, ready is asserted and
// count holds until the next start or reset.
// start is edge-only: a window opens at a clock edge that finds start high after one, since
// reset, that found it low. A start held high through reset opens nothing until it falls and
// rises again.

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    output logic [9:0] count,
    output logic       ready
);

    localparam int unsigned WINDOW = 1000;

    logic       comp_meta, comp_sync, comp_last;
    logic       start_low;
    logic       running;
    logic [9:0] cycles;

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
            comp_last <= 1'b0;
        end else begin
            comp_meta <= comp;
            comp_sync <= comp_meta;
            comp_last <= comp_sync;
        end
    end

    // counting window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // cleared by reset, so a start already high is no edge
            start_low  <= 1'b0;
            running    <= 1'b0;
            cycles     <= '0;
            count      <= '0;
            ready      <= 1'b0;
        end else begin
            start_low  <= !start;
            if (start && start_low) begin
                running <= 1'b1;
                cycles  <= '0;
                count   <= '0;
                ready   <= 1'b0;
            end else if (running) begin
                // The synchronised comparator changes at most once a cycle, so 1000 cycles
                // give at most about 1000 edges and saturation is only a guard.
                if ((comp_sync != comp_last) && (count != 10'd1023))
                    count <= count + 10'd1;
                if (cycles == 10'(WINDOW - 1)) begin
                    running <= 1'b0;
                    ready   <= 1'b1;
                end else begin
                    cycles <= cycles + 10'd1;
                end
            end
        end
    end

endmodule
