// ==========================================================================
// offset_reader.sv: counts the shorted-input bitstream while RDY is high
// ==========================================================================
// Architecture and budgets, section Modes. Clock: the modulator's CLK (2 MHz).

`timescale 1ns / 1ps

module offset_reader #(
    parameter int CYCLE_BITS   = 14,
    // The first counted bit follows the forced d = 0 of the first DAC cycle and a railed loop may
    // flip once while it leaves reset: up to STUCK_SLIP bits against the rest still read as stuck.
    parameter int STUCK_SLIP   = 2
) (
    input  logic                    clk,
    input  logic                    rst_n,     // asynchronous, active low
    input  logic                    start,     // synchronous: clears both counters and arms
    input  logic                    rdy,       // modulator's RDY: counts only while high
    input  logic                    bs,        // bitstream, 1 = positive
    output logic [CYCLE_BITS:0]     count,     // ups - downs, two's complement
    output logic [CYCLE_BITS-1:0]   cycles,    // cycles counted
    output logic                    done,      // cycles = 2^CYCLE_BITS - 1
    output logic                    stuck      // with done: |count| >= cycles - 2 STUCK_SLIP
);

    // ---- state ----
    localparam logic [CYCLE_BITS-1:0] LAST = {CYCLE_BITS{1'b1}};

    logic armed;

    // ---- counters ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            cycles <= '0;
            done   <= 1'b0;
            armed  <= 1'b0;
        end else if (start) begin
            count  <= '0;
            cycles <= '0;
            done   <= 1'b0;
            armed  <= 1'b1;
        end else if (armed && rdy) begin
            count  <= bs ? count + 1'b1 : count - 1'b1;
            cycles <= cycles + 1'b1;
            if (cycles == LAST - 1'b1) begin
                done  <= 1'b1;
                armed <= 1'b0;
            end
        end
    end

    // ---- stuck flag ----
    logic [CYCLE_BITS:0] magnitude;
    logic [CYCLE_BITS:0] railed;

    assign magnitude = count[CYCLE_BITS] ? -count : count;
    assign railed    = {1'b0, LAST} - (CYCLE_BITS + 1)'(2 * STUCK_SLIP);
    assign stuck     = done && (magnitude >= railed);

endmodule
