// ==========================================================================
// offset_reader_tb.sv: the reader against its expected outputs, edge by edge
// ==========================================================================
`timescale 1ns / 1ps

module offset_reader_tb;

    // ---- clock: the modulator's 2 MHz ----
    localparam real HALF = 250.0;

    logic        clk = 1'b0;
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

    always #(HALF) clk = ~clk;

    // ---- stimulus and check: one line an edge, inputs then expected outputs ----
    integer fd, got, edges, failures, shown;
    integer i_rst, i_start, i_rdy, i_bs, e_count, e_cycles, e_done, e_stuck;
    string  path;

    initial begin
        edges    = 0;
        failures = 0;
        shown    = 0;
        if (!$value$plusargs("stream=%s", path)) begin
            $fatal(1, "no +stream=FILE");
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $fatal(1, "cannot open %s", path);
        end
        rst_n = 1'b0;
        start = 1'b0;
        rdy   = 1'b0;
        bs    = 1'b0;
        forever begin
            got = $fscanf(fd, "%d %d %d %d %d %d %d %d\n", i_rst, i_start, i_rdy, i_bs,
                          e_count, e_cycles, e_done, e_stuck);
            if (got != 8) begin
                if (!$feof(fd)) begin
                    $fatal(1, "line %0d of %s is garbled", edges + 1, path);
                end
                break;
            end
            if ($isunknown({i_rst, i_start, i_rdy, i_bs, e_count, e_cycles, e_done, e_stuck})
                || i_rst > 1 || i_rst < 0 || i_start > 1 || i_start < 0 || i_rdy > 1 || i_rdy < 0
                || i_bs > 1 || i_bs < 0 || e_done > 1 || e_done < 0 || e_stuck > 1 || e_stuck < 0)
                $fatal(1, "line %0d of %s holds a value that is not 0 or 1", edges + 1, path);
            @(negedge clk);
            rst_n = i_rst[0];
            start = i_start[0];
            rdy   = i_rdy[0];
            bs    = i_bs[0];
            @(posedge clk);
            #1;
            edges = edges + 1;
            if ($isunknown({count, cycles, done, stuck})
                || $signed(count) != e_count || cycles != e_cycles
                || done != e_done[0] || stuck != e_stuck[0]) begin
                failures = failures + 1;
                if (shown < 10) begin
                    shown = shown + 1;
                    $display("edge %0d: count %0d cycles %0d done %b stuck %b, expected %0d %0d %0d %0d",
                             edges, $signed(count), cycles, done, stuck,
                             e_count, e_cycles, e_done, e_stuck);
                end
            end
        end
        $fclose(fd);
        $display("edges = %0d", edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
