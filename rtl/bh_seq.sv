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

    localparam logic [1:0] MODE_ROW       = 2'd1;
    localparam logic [1:0] MODE_CALIBRATE = 2'd2;

    localparam int STEPS = 64;
    localparam logic [10:0] ERR_BOTTOM = -11'sd480;
    localparam logic [10:0] ERR_TOP    = 11'sd480;
    localparam logic [10:0] MID_SCALE  = 11'd512;

    // one LSB is 64 in the table, and the scaled table spans 14 LSB
    localparam logic [9:0] ONE = 10'd64;

    // a load, 12 quotient bits and a store
    localparam logic [3:0] DIVIDE_START = 4'd13;

    typedef enum logic [2:0] {
        PHASE_ROWS,
        PHASE_DRAIN,
        PHASE_NOMINAL,
        PHASE_AVERAGE,
        PHASE_SCALE
    } phase_t;

    // Bin rings
    // Entry 1 is the head. bin_value holds S_j while the rows run, the averaged width
    // S_j x 64 / K_j after it, and T'_j (j = 2 to 14) once scaled. T'_1 and T'_15 are 1 and
    // 15 LSB in every table. S_j is at most 16 rows x 62 positions, so the rows add on its low
    // 10 bits. Every pass turns each ring exactly once, so entry j holds bin j between passes.
    logic [11:0] bin_value [1:14];
    logic [4:0]  bin_count [1:14];
    logic [5:0]  hits      [1:14];
    logic [9:0]  level     [1:15];

    // Control registers
    logic        start_seen;
    logic        calibrating;
    logic [3:0]  row;
    logic [6:0]  step;
    phase_t      phase;
    logic [3:0]  bin;
    logic [3:0]  divide_steps;
    logic        missing;
    logic        width_seen;

    // Datapath registers
    // The span is at most 14 x 62 x 64, and every partial sum of the widths stays below it.
    logic [3:0]  first_code;
    logic [3:0]  last_code;
    logic [15:0] span;
    logic [15:0] level_sum;
    logic [15:0] remainder;
    logic [11:0] quotient;

    logic        clock_enable;
    logic        gated_clk;
    logic        plate_clk;
    logic [3:0]  row_code;
    logic        track_next;
    logic [3:0]  coarse_next;
    logic [5:0]  fine_next;
    logic        estimating;
    logic        store;
    logic        rotate;
    logic        contains;
    logic [3:0]  hits_address;
    logic [5:0]  selected_hits;
    logic [9:0]  drained_value;
    logic [4:0]  drained_count;
    logic        drained_missing;
    logic        no_width;
    logic [9:0]  scaled_level;
    logic [11:0] value_in;
    logic [15:0] divisor;
    logic [16:0] partial;
    logic [27:0] dividend;

    // Gate the clock of every register that need not move while converting
    // Only ERR, OVR and start_seen keep the free clock. The enable takes start's level, not
    // its edge, so the edge is judged where the run starts. trk_en, c and f get a gate of
    // their own, because trk_en has 5 ns from the edge to CK_TRK and the tree of the other
    // 420 registers takes 2 ns.
    assign clock_enable = busy || (start && (mode == MODE_ROW || mode == MODE_CALIBRATE));

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clk));
    sky130_fd_sc_hd__dlclkp_1 plate_gate (.CLK(clk), .GATE(clock_enable), .GCLK(plate_clk));

    // Join the end levels and the scaled ones
    assign level[1]  = ONE;
    assign level[15] = 10'd960;
    for (genvar j = 2; j < 15; j++) begin : join_levels
        assign level[j] = bin_value[j][9:0];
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
        logic [10:0] sum;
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
        sum = 11'(low) + 11'(high);
        return (sum >> 1) - MID_SCALE;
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

    // Hold the row logic's code at zero while converting, so that only ERR's logic follows CODE
    assign row_code = busy ? code : 4'd0;

    // Read the hits of the code, or of the bin at the head while draining
    always_comb begin
        hits_address  = (phase == PHASE_DRAIN) ? bin : row_code;
        selected_hits = '0;
        for (int j = 1; j < 15; j++)
            if (hits_address == 4'(j))
                selected_hits = hits[j];
    end

    // Add the row's width to the bin at the head
    // A row contains transitions j and j + 1, and so bin j, when its first code is below j and
    // its last code above j. The first row's drain starts each sum from zero.
    assign contains        = first_code < bin && last_code > bin;
    assign drained_value   = (row == 4'd0 ? 10'd0 : bin_value[1][9:0])
                             + (contains ? 10'(selected_hits) : 10'd0);
    assign drained_count   = (row == 4'd0 ? 5'd0 : bin_count[1]) + 5'(contains);
    assign drained_missing = drained_count == 5'd0;

    // A covered bin that no row saw a code of keeps a width of zero; a table of no width at all
    // cannot be scaled
    assign no_width = !width_seen && drained_value == 10'd0;

    assign estimating = busy && (phase == PHASE_AVERAGE || phase == PHASE_SCALE);
    assign store      = estimating && divide_steps == 4'd0;
    assign rotate     = (busy && (phase == PHASE_DRAIN || phase == PHASE_NOMINAL)) || store;

    // Select what enters the tail of the value ring
    assign scaled_level = ONE + quotient[9:0];

    always_comb begin
        case (phase)
            PHASE_DRAIN:   value_in = 12'(drained_value);
            PHASE_NOMINAL: value_in = {2'd0, bin, 6'd0};
            PHASE_AVERAGE: value_in = quotient;
            default:       value_in = (bin == 4'd1) ? bin_value[1] : 12'(scaled_level);
        endcase
    end

    // Load the dividend
    // The average divides 64 S_j by K_j. The scaled level divides 1792 T_j + span by twice
    // the span, which gives the same quotient as 896 T_j + span / 2 (rounded down) divided
    // by the span, and keeps the divisor at 16 bits.
    assign dividend = (phase == PHASE_AVERAGE)
                      ? {12'd0, bin_value[1][9:0], 6'd0}
                      : {level_sum, 10'd0} - {3'd0, level_sum, 7'd0} + 28'(span[15:1]);
    assign divisor  = (phase == PHASE_AVERAGE) ? 16'(bin_count[1]) : span;

    // Try one quotient bit
    assign partial = {remainder, quotient[11]};

    // Keep start for its edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_seen <= 1'b0;
        else
            start_seen <= start;
    end

    // Hold the plates for the steps of a row, and track otherwise
    always_comb begin
        track_next  = 1'b1;
        coarse_next = '0;
        fine_next   = '0;
        if (busy && phase == PHASE_ROWS && step != 7'(STEPS)) begin
            track_next  = 1'b0;
            coarse_next = row;
            fine_next   = 6'(step);
        end
    end

    always_ff @(posedge plate_clk or negedge rst_n) begin
        if (!rst_n) begin
            trk_en <= 1'b1;
            c      <= '0;
            f      <= '0;
        end else begin
            trk_en <= track_next;
            c      <= coarse_next;
            f      <= fine_next;
        end
    end

    // Run rows and estimate the table
    // A row is one track sample with the plates at VSS, then 64 holds with c = row and
    // f = 0..63. Start acts on its rising edge, so a start held high runs once. In a
    // calibration each row ends with 14 more track samples, one a bin, while its hits drain
    // into the rings.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            calibrating  <= 1'b0;
            row          <= '0;
            step         <= '0;
            phase        <= PHASE_ROWS;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            bin          <= '0;
            divide_steps <= '0;
            missing      <= 1'b0;
            width_seen   <= 1'b0;
            for (int j = 1; j < 15; j++)
                bin_value[j] <= 12'(ONE * 10'(j));
        end else begin
            // Turn the value ring
            if (rotate) begin
                for (int j = 1; j < 14; j++)
                    bin_value[j] <= bin_value[j + 1];
                bin_value[14] <= value_in;
            end

            if (!busy) begin
                if (start && !start_seen &&
                    (mode == MODE_ROW || mode == MODE_CALIBRATE)) begin
                    calibrating <= (mode == MODE_CALIBRATE);
                    row         <= (mode == MODE_CALIBRATE) ? 4'd0 : row_sel;
                    step        <= '0;
                    phase       <= PHASE_ROWS;
                    busy        <= 1'b1;
                    done        <= 1'b0;
                    if (mode == MODE_CALIBRATE)
                        fail <= 1'b0;
                end
            end else if (phase == PHASE_ROWS) begin
                if (step == 7'(STEPS)) begin
                    step <= '0;
                    if (calibrating) begin
                        phase <= PHASE_DRAIN;
                        bin   <= 4'd1;
                    end else begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end else begin
                    step <= step + 7'd1;
                end
            end else if (phase == PHASE_DRAIN) begin
                // Note a bin that no row covers, then start the next row or the estimation
                // The flags restart at bin 1 of every pass, so the last pass judges the sums.
                missing    <= (bin != 4'd1 && missing) || drained_missing;
                width_seen <= (bin != 4'd1 && width_seen) || drained_value != 10'd0;
                if (bin != 4'd14) begin
                    bin <= bin + 4'd1;
                end else if (row != 4'd15) begin
                    row   <= row + 4'd1;
                    phase <= PHASE_ROWS;
                end else if (missing || drained_missing || no_width) begin
                    bin   <= 4'd1;
                    phase <= PHASE_NOMINAL;
                end else begin
                    bin          <= 4'd1;
                    phase        <= PHASE_AVERAGE;
                    divide_steps <= DIVIDE_START;
                end
            end else if (phase == PHASE_NOMINAL) begin
                // Keep the nominal table on a bin that no row covers, or on a table of no width
                bin <= bin + 4'd1;
                if (bin == 4'd14) begin
                    fail  <= 1'b1;
                    phase <= PHASE_ROWS;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end
            end else if (divide_steps != 4'd0) begin
                divide_steps <= divide_steps - 4'd1;
            end else if (phase == PHASE_AVERAGE) begin
                // Keep the averaged width, then divide the next bin
                if (bin == 4'd14) begin
                    bin   <= 4'd1;
                    phase <= PHASE_SCALE;
                end else begin
                    bin          <= bin + 4'd1;
                    divide_steps <= DIVIDE_START;
                end
            end else begin
                // Scale T_j onto 1..15 LSB, rounding half up, then start the next level
                // Bin 1 only passes the head on, since T'_1 is fixed.
                if (bin == 4'd14) begin
                    phase <= PHASE_ROWS;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    bin          <= bin + 4'd1;
                    divide_steps <= DIVIDE_START;
                end
            end
        end
    end

    // Count the codes of the row
    // CODE reaches bh_seq one clock after the plates move: the edge that drives f = w launches
    // the hold whose decision is registered at the next edge. The code of position w is thus
    // read at the edge where step is w + 1, so steps 1 to 64 carry the row's positions 0 to 63,
    // and the code read at step 0 belongs to the track sample and is ignored.
    //
    // A bin's width n_j+1 - n_j is the number of positions whose code is exactly j, so each
    // row keeps a count of hits for codes 1 to 14. A bin that the row contains never has the
    // last code, so its count never wraps at 64.
    //
    // These registers go without reset because each is written before it is read.
    always_ff @(posedge gated_clk) begin
        if (busy && phase == PHASE_ROWS && calibrating && step != 7'd0) begin
            if (step == 7'd1)
                first_code <= row_code;
            if (step == 7'(STEPS))
                last_code <= row_code;
            for (int j = 1; j < 15; j++) begin
                if (row_code == 4'(j))
                    hits[j] <= (step == 7'd1) ? 6'd1 : selected_hits + 6'd1;
                else if (step == 7'd1)
                    hits[j] <= '0;
            end
        end

        // Turn the count ring
        if (rotate) begin
            for (int j = 1; j < 14; j++)
                bin_count[j] <= bin_count[j + 1];
            bin_count[14] <= (phase == PHASE_DRAIN) ? drained_count : bin_count[1];
        end

        // Divide one bit a clock
        if (estimating && divide_steps == DIVIDE_START) begin
            {remainder, quotient} <= dividend;
        end else if (estimating && divide_steps != 4'd0) begin
            if (partial >= {1'b0, divisor}) begin
                remainder <= 16'(partial - {1'b0, divisor});
                quotient  <= {quotient[10:0], 1'b1};
            end else begin
                remainder <= partial[15:0];
                quotient  <= {quotient[10:0], 1'b0};
            end
        end

        // Sum the widths for the span and for T_j
        if (busy && phase == PHASE_DRAIN)
            span <= '0;
        if (store && phase == PHASE_AVERAGE)
            span <= span + 16'(quotient);
        if (busy && phase == PHASE_AVERAGE)
            level_sum <= '0;
        if (store && phase == PHASE_SCALE)
            level_sum <= level_sum + 16'(bin_value[1]);
    end

endmodule
