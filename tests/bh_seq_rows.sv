// Code source from stored rows

`timescale 1ns / 1ps

// Stands where the flash and encoder are: the comparators decide at the falling edge of clk
// on the plates that bh_seq set at the rising edge before it, and CODE settles 15 ns later.
// A held sample reads its code from the stored row at (c, f); a tracked sample gives
// track_code, which stands in for the input.
module bh_seq_rows (
    input  logic       clk,
    input  logic       trk_en,
    input  logic [3:0] c,
    input  logic [5:0] f,
    input  logic [3:0] track_code,
    output logic [3:0] code
);

    localparam int WORDS = 16 * 64;
    localparam real SETTLE_NS = 15.0;

    logic [11:0] rows [WORDS];
    logic [3:0]  decided;

    // Cleared where the bench writes activity, which must count one edge a changed bit
    bit          settling_unknown = 1'b1;

    initial code = 4'd0;

    // Store one code of a row
    task automatic store(input int position, input logic [11:0] value);
        rows[position] = value;
    endtask

    // Decide, then let the encoder settle
    always @(negedge clk) begin
        decided = trk_en ? track_code : rows[{c, f}][3:0];
        if (settling_unknown)
            code <= #1 'x;
        code <= #(SETTLE_NS) decided;
    end

endmodule
