// bolsterhold sequencer

`timescale 1ns / 1ps

module bh_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        start,
    input  logic [3:0]  row_sel,
    input  logic [3:0]  code,
    output logic        trk_en,
    output logic [3:0]  c,
    output logic [5:0]  f,
    output logic [10:0] err,
    output logic        ovr,
    output logic        busy,
    output logic        done,
    output logic        fail,
    input  logic [3:0]  tbl_addr,
    output logic [10:0] tbl_data
);

    localparam logic [1:0] MODE_CONVERT   = 2'd0;
    localparam logic [1:0] MODE_ROW       = 2'd1;
    localparam logic [1:0] MODE_CALIBRATE = 2'd2;

    localparam int STEPS = 64;
    localparam logic [10:0] ERR_BOTTOM = -11'sd480;
    localparam logic [10:0] ERR_TOP    = 11'sd480;
    localparam logic [11:0] MID_SCALE  = 12'd512;

    logic [10:0] level [16];
    logic        start_seen;
    logic        calibrating;
    logic [3:0]  row;
    logic [6:0]  step;

    // Nominal table
    // T'_j = j LSB with six fraction bits; entry 0 is unused and reads 0.
    for (genvar j = 0; j < 16; j++) begin : nominal
        assign level[j] = 11'(j << 6);
    end

    assign fail = 1'b0;
    assign tbl_data = level[tbl_addr];

    // Corrected error of one code
    function automatic logic [10:0] corrected(input logic [3:0] k);
        logic [11:0] sum;
        if (k == 4'd0)
            return ERR_BOTTOM;
        if (k == 4'd15)
            return ERR_TOP;
        sum = {1'b0, level[k]} + {1'b0, level[k + 4'd1]};
        return 11'((sum >> 1) - MID_SCALE);
    endfunction

    // Register code and its error
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            err <= '0;
            ovr <= 1'b0;
        end else begin
            err <= corrected(code);
            ovr <= (code == 4'd0) || (code == 4'd15);
        end
    end

    // Run rows
    // A row is one track sample with the plates at VSS, then 64 holds with c = row and
    // f = 0..63. Start acts on its rising edge, so a start held high runs once.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen  <= 1'b0;
            calibrating <= 1'b0;
            row         <= '0;
            step        <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            trk_en      <= 1'b1;
            c           <= '0;
            f           <= '0;
        end else begin
            start_seen <= start;

            if (!busy) begin
                trk_en <= 1'b1;
                c      <= '0;
                f      <= '0;
                if (start && !start_seen &&
                    (mode == MODE_ROW || mode == MODE_CALIBRATE)) begin
                    calibrating <= (mode == MODE_CALIBRATE);
                    row         <= (mode == MODE_CALIBRATE) ? 4'd0 : row_sel;
                    step        <= '0;
                    busy        <= 1'b1;
                    done        <= 1'b0;
                end
            end else if (step == 7'(STEPS)) begin
                trk_en <= 1'b1;
                c      <= '0;
                f      <= '0;
                step   <= '0;
                if (calibrating && row != 4'd15) begin
                    row <= row + 4'd1;
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else begin
                trk_en <= 1'b0;
                c      <= row;
                f      <= step[5:0];
                step   <= step + 7'd1;
            end
        end
    end

endmodule
