// ==========================================================================
// offset_reader_reset_tb.sv: outputs after reset, inputs unknown or not
// ==========================================================================
`timescale 1ns / 1ps

module offset_reader_reset_tb;

    // ---- clock ----
    localparam real HALF = 250.0;

    logic        clk = 1'b0;
    logic        run_clk = 1'b0;
    logic        rst_n, start, rdy, bs;
    logic [14:0] count;
    logic [13:0] cycles;
    logic        done, stuck;

    offset_reader dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .rdy   (rdy),
        .bs    (bs),
        .count (count),
        .cycles(cycles),
        .done  (done),
        .stuck (stuck)
    );

    always #(HALF) if (run_clk) clk = ~clk;

    // ---- checks ----
    integer unknown, failures, checks;

    task automatic check(input string where, input logic want_zero);
        logic [31:0] bits;
        integer      k, n;
        bits = {count, cycles, done, stuck};
        n = 0;
        for (k = 0; k < 31; k = k + 1)
            if ($isunknown(bits[k])) n = n + 1;
        checks  = checks + 1;
        unknown = unknown + n;
        if (n != 0)
            $display("%s: %0d output bits X or Z", where, n);
        else if (want_zero && bits[30:0] != 31'd0) begin
            failures = failures + 1;
            $display("%s: count %0d cycles %0d done %b stuck %b, not the reset state",
                     where, $signed(count), cycles, done, stuck);
        end
    endtask

    initial begin
        unknown  = 0;
        failures = 0;
        checks   = 0;

        // reset with the clock stopped and every other input unknown
        start = 1'bx;
        rdy   = 1'bx;
        bs    = 1'bx;
        rst_n = 1'b0;
        #10 check("reset, clock stopped", 1'b1);

        // clock running, reset held, inputs unknown
        run_clk = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check("reset held, clock running", 1'b1);
        end

        // release, idle inputs
        @(negedge clk);
        start = 1'b0;
        rdy   = 1'b0;
        bs    = 1'b0;
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check("released, idle", 1'b1);
        end

        // RDY and bits with no start: nothing counts
        @(negedge clk);
        rdy = 1'b1;
        bs  = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check("RDY high, no start", 1'b1);
        end

        // start, count, then reset between edges: outputs clear with no edge
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) begin
            @(posedge clk);
            #1 check("counting", 1'b0);
        end
        if (cycles != 14'd5 || $signed(count) != 5) begin
            failures = failures + 1;
            $display("counting: count %0d cycles %0d, expected 5 5", $signed(count), cycles);
        end
        #100 rst_n = 1'b0;
        #1 check("reset between edges", 1'b1);
        bs  = 1'bx;
        rdy = 1'bx;
        repeat (2) begin
            @(posedge clk);
            #1 check("reset held again, inputs unknown", 1'b1);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
