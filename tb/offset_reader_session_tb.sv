// ==========================================================================
// offset_reader_session_tb.sv: the reader driven edge by edge from a stream, counts reported
// ==========================================================================
// One character an edge of CLK, read from +stream=FILE (default /dev/stdin):
//   '0' '1'  BS low / high, START low
//   's' 'S'  BS low / high, START high
//   'r'      RST_N low (BS low, START low)
//   newline  no edge: writes "read EDGES COUNT CYCLES DONE DONE_EDGE" (DONE_EDGE: the edge at
//            which DONE last rose, 0 if never) and flushes, so the writer can wait for it
// RDY is held high: the macro converts through the whole stream. Anything else is garbled.
`timescale 1ns / 1ps

module offset_reader_session_tb;

    // ---- clock: the modulator's 2 MHz, driven edge by edge ----
    localparam real HALF = 250.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        rdy   = 1'b1;
    logic        bs    = 1'b0;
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

    // ---- stream ----
    integer fd, ch, edges, done_edge;
    logic   done_was;
    string  path;

    initial begin
        edges     = 0;
        done_edge = 0;
        done_was  = 1'b0;
        if (!$value$plusargs("stream=%s", path)) path = "/dev/stdin";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        forever begin
            ch = $fgetc(fd);
            if (ch < 0) break;
            if (ch == "\n") begin
                if ($isunknown(count) || $isunknown(cycles) || $isunknown(done))
                    $display("read %0d x x x %0d", edges, done_edge);
                else
                    $display("read %0d %0d %0d %0d %0d", edges, $signed(count), cycles, done, done_edge);
                $fflush();
            end else begin
                if (ch != "0" && ch != "1" && ch != "s" && ch != "S" && ch != "r")
                    $fatal(1, "edge %0d: garbled character %0d in the stream", edges + 1, ch);
                clk   = 1'b0;
                rst_n = (ch != "r");
                start = (ch == "s" || ch == "S");
                bs    = (ch == "1" || ch == "S");
                #(HALF);
                clk   = 1'b1;
                edges = edges + 1;
                #(HALF);
                if (done === 1'b1 && done_was !== 1'b1) done_edge = edges;
                done_was = done;
            end
        end
        $display("edges = %0d", edges);
        $finish;
    end

endmodule
