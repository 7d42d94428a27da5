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

    // one LSB is 64 in the table, and the scaled table spans 14 LSB
    localparam logic [10:0] ONE        = 11'd64;
    localparam logic [15:0] SCALE      = 16'd1792;

    // the divider is wide enough for (1792 T_j + span) / (2 span) with span up to 14 x 62 x 64
    localparam int DIVIDEND_BITS = 27;
    localparam int DIVISOR_BITS  = 17;

    typedef enum logic [1:0] {
        PHASE_ROWS,
        PHASE_CHECK,
        PHASE_AVERAGE,
        PHASE_SCALE
    } phase_t;

    // T'_1 and T'_15 are 1 and 15 LSB in the nominal and in every scaled table, so only
    // T'_2 to T'_14 are registers.
    logic [9:0]  level  [1:15];
    logic [9:0]  scaled [2:14];
    logic        start_seen;
    logic        calibrating;
    logic [3:0]  row;
    logic [6:0]  step;
    phase_t      phase;

    // Estimation registers
    // bin_sum holds S_j while the rows run and the averaged width S_j x 64 / K_j after it.
    logic [3:0]  first_code;
    logic [6:0]  hits      [1:14];
    logic [11:0] bin_sum   [1:14];
    logic [4:0]  bin_count [1:14];
    logic [3:0]  bin;
    logic [15:0] span;
    logic [15:0] level_sum;

    // Divider registers
    // dividend shifts the dividend out at the top and the quotient in at the bottom.
    logic [DIVIDEND_BITS-1:0] dividend;
    logic [DIVISOR_BITS-1:0]  divisor;
    logic [DIVISOR_BITS-1:0]  remainder;
    logic [4:0]               divide_steps;
    logic [DIVISOR_BITS:0]    partial;
    logic                     bin_missing;
    logic [11:0]              next_sum;
    logic [4:0]               next_count;
    logic [11:0]              this_width;
    logic [6:0]               code_hits;
    logic [15:0]              next_span;
    logic [15:0]              next_level_sum;

    // Join the end levels and the scaled ones
    always_comb begin
        level[1]  = 10'd64;
        level[15] = 10'd960;
        for (int j = 2; j < 15; j++)
            level[j] = scaled[j];
    end

    // Read the table
    // Entry 0 is unused and reads 0.
    always_comb begin
        tbl_data = '0;
        for (int j = 1; j <= 15; j++)
            if (tbl_addr == 4'(j))
                tbl_data = 11'(level[j]);
    end

    // Corrected error of one code
    function automatic logic [10:0] corrected(input logic [3:0] k);
        logic [11:0] sum;
        logic [9:0]  low;
        logic [9:0]  high;
        if (k == 4'd0)
            return ERR_BOTTOM;
        if (k == 4'd15)
            return ERR_TOP;
        low  = '0;
        high = '0;
        for (int j = 1; j < 15; j++) begin
            if (k == 4'(j)) begin
                low  = level[j];
                high = level[j + 1];
            end
        end
        sum = 12'(low) + 12'(high);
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

    // Select the bin that the estimation works on
    always_comb begin
        bin_missing    = 1'b0;
        next_sum       = '0;
        next_count     = '0;
        this_width     = '0;
        code_hits      = '0;
        for (int j = 1; j < 15; j++) begin
            if (code == 4'(j))
                code_hits = hits[j];
            if (bin_count[j] == 5'd0 || bin_sum[j] == 12'd0)
                bin_missing = 1'b1;
            if (bin == 4'(j))
                this_width = bin_sum[j];
            if (bin + 4'd1 == 4'(j)) begin
                next_sum   = bin_sum[j];
                next_count = bin_count[j];
            end
        end
        next_span      = span + 16'(dividend);
        next_level_sum = level_sum + 16'(this_width);
    end

    // Try one quotient bit
    assign partial = {remainder, dividend[DIVIDEND_BITS-1]};

    // Run rows and estimate the table
    // A row is one track sample with the plates at VSS, then 64 holds with c = row and
    // f = 0..63. Start acts on its rising edge, so a start held high runs once.
    //
    // CODE reaches bh_seq one clock after the plates move: the edge that drives f = w launches
    // the hold whose decision is registered at the next edge. The code of position w is thus
    // read at the edge where step is w + 1, so steps 1 to 64 carry the row's positions 0 to 63,
    // and the code read at step 0 belongs to the track sample and is ignored.
    //
    // A bin's width n_j+1 - n_j is the number of positions whose code is exactly j, so each
    // row keeps a count of hits for codes 1 to 14. A row contains transitions j and j + 1,
    // and so bin j, when its first code is below j and its last code above j. The last code
    // is then never j, so the hits counted before the last step are complete.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen   <= 1'b0;
            calibrating  <= 1'b0;
            row          <= '0;
            step         <= '0;
            phase        <= PHASE_ROWS;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            trk_en       <= 1'b1;
            c            <= '0;
            f            <= '0;
            first_code   <= '0;
            bin          <= '0;
            span         <= '0;
            level_sum    <= '0;
            dividend     <= '0;
            divisor      <= '0;
            remainder    <= '0;
            divide_steps <= '0;
            for (int j = 1; j < 15; j++) begin
                hits[j]      <= '0;
                bin_sum[j]   <= '0;
                bin_count[j] <= '0;
            end
            for (int j = 2; j < 15; j++)
                scaled[j] <= 10'(ONE * 11'(j));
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
                    phase       <= PHASE_ROWS;
                    busy        <= 1'b1;
                    done        <= 1'b0;
                    if (mode == MODE_CALIBRATE) begin
                        fail <= 1'b0;
                        for (int j = 1; j < 15; j++) begin
                            bin_sum[j]   <= '0;
                            bin_count[j] <= '0;
                        end
                    end
                end
            end else if (phase == PHASE_ROWS) begin
                // Count the codes of the row
                if (calibrating && step != 7'd0) begin
                    if (step == 7'd1)
                        first_code <= code;
                    for (int j = 1; j < 15; j++) begin
                        if (code == 4'(j))
                            hits[j] <= (step == 7'd1) ? 7'd1 : code_hits + 7'd1;
                        else if (step == 7'd1)
                            hits[j] <= '0;
                    end
                end

                if (step == 7'(STEPS)) begin
                    trk_en <= 1'b1;
                    c      <= '0;
                    f      <= '0;
                    step   <= '0;

                    // Add the widths of the bins the row contains
                    if (calibrating) begin
                        for (int j = 1; j < 15; j++) begin
                            if (first_code < 4'(j) && code > 4'(j)) begin
                                bin_sum[j]   <= bin_sum[j] + 12'(hits[j]);
                                bin_count[j] <= bin_count[j] + 5'd1;
                            end
                        end
                    end

                    if (calibrating && row != 4'd15) begin
                        row <= row + 4'd1;
                    end else if (calibrating) begin
                        phase <= PHASE_CHECK;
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
            end else if (phase == PHASE_CHECK) begin
                // Keep the nominal table on a bin that no row covers
                if (bin_missing) begin
                    for (int j = 2; j < 15; j++)
                        scaled[j] <= 10'(ONE * 11'(j));
                    fail  <= 1'b1;
                    phase <= PHASE_ROWS;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    bin          <= 4'd1;
                    span         <= '0;
                    phase        <= PHASE_AVERAGE;
                    dividend     <= DIVIDEND_BITS'(bin_sum[1]) << 6;
                    divisor      <= DIVISOR_BITS'(bin_count[1]);
                    remainder    <= '0;
                    divide_steps <= 5'(DIVIDEND_BITS);
                end
            end else if (divide_steps != 5'd0) begin
                // Divide one bit a clock
                if (partial >= {1'b0, divisor}) begin
                    remainder <= DIVISOR_BITS'(partial - {1'b0, divisor});
                    dividend  <= {dividend[DIVIDEND_BITS-2:0], 1'b1};
                end else begin
                    remainder <= DIVISOR_BITS'(partial);
                    dividend  <= {dividend[DIVIDEND_BITS-2:0], 1'b0};
                end
                divide_steps <= divide_steps - 5'd1;
            end else if (phase == PHASE_AVERAGE) begin
                // Keep the averaged width, then divide the next bin
                for (int j = 1; j < 15; j++)
                    if (bin == 4'(j))
                        bin_sum[j] <= 12'(dividend);
                span         <= next_span;
                remainder    <= '0;
                divide_steps <= 5'(DIVIDEND_BITS);
                if (bin == 4'd14) begin
                    bin       <= 4'd2;
                    level_sum <= 16'(bin_sum[1]);
                    phase     <= PHASE_SCALE;
                    dividend  <= DIVIDEND_BITS'(bin_sum[1]) * DIVIDEND_BITS'(SCALE)
                                 + DIVIDEND_BITS'(next_span);
                    divisor   <= DIVISOR_BITS'({next_span, 1'b0});
                end else begin
                    bin      <= bin + 4'd1;
                    dividend <= DIVIDEND_BITS'(next_sum) << 6;
                    divisor  <= DIVISOR_BITS'(next_count);
                end
            end else begin
                // Scale T_j onto 1..15 LSB, rounding half up, then start the next level
                for (int j = 2; j < 15; j++)
                    if (bin == 4'(j))
                        scaled[j] <= 10'(ONE + 11'(dividend));
                level_sum <= next_level_sum;
                if (bin == 4'd14) begin
                    phase <= PHASE_ROWS;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    bin          <= bin + 4'd1;
                    remainder    <= '0;
                    divide_steps <= 5'(DIVIDEND_BITS);
                    dividend     <= DIVIDEND_BITS'(next_level_sum) * DIVIDEND_BITS'(SCALE)
                                    + DIVIDEND_BITS'(span);
                end
            end
        end
    end

endmodule
