// bh_seq calibration bench

`timescale 1ns / 1ps

module bh_seq_bench;

    localparam int ROW_WORDS   = 16 * 64;
    localparam int CASE_WORDS  = ROW_WORDS + 15 + 1 + 16 + 16;
    localparam int TABLE_BASE  = ROW_WORDS;
    localparam int FAIL_WORD   = ROW_WORDS + 15;
    localparam int ERR_BASE    = ROW_WORDS + 16;
    localparam int OVR_BASE    = ROW_WORDS + 32;
    localparam int ROW_PERIOD  = 65 + 14;
    localparam int ROW_CYCLES  = 16 * ROW_PERIOD;
    localparam int MAX_CYCLES  = 4000;
    localparam int SHOWN       = 12;
    localparam int CONVERT_RANDOM = 200;
    localparam int ACTIVITY_CYCLES = 400;
    localparam int SEED        = 7;

    // busy cycles after the rows: 14 averages and 13 levels of a load, 12 divide steps and a
    // store each, and the store that passes bin 1 on, or 14 cycles to write the nominal table
    localparam int ESTIMATE_CYCLES = 27 * 14 + 1;
    localparam int NOMINAL_CYCLES  = 14;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  mode = 2'd0;
    logic        start = 1'b0;
    logic [3:0]  row_sel = 4'd0;
    logic [3:0]  code;
    logic [3:0]  track_code = 4'd0;
    logic [3:0]  tbl_addr = 4'd0;
    logic        trk_en;
    logic [3:0]  c;
    logic [5:0]  f;
    logic [10:0] err;
    logic        ovr;
    logic        busy;
    logic        done;
    logic        fail;
    logic [10:0] tbl_data;

    logic [11:0] expected [CASE_WORDS];

    int checks = 0;
    int failures = 0;
    int shown = 0;
    int seed = SEED;

    bh_seq dut (
        .clk, .rst_n, .mode, .start, .row_sel, .code,
        .trk_en, .c, .f, .err, .ovr, .busy, .done, .fail,
        .tbl_addr, .tbl_data
    );

    bh_seq_rows source (.clk, .trk_en, .c, .f, .track_code, .code);

    // Clock of 100 ns
    always #50 clk = ~clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (shown < SHOWN) begin
                shown++;
                $display("FAIL at %0t: %s", $time, what);
            end
        end
    endtask

    // Change inputs after the falling edge, as the channel does
    task automatic next_cycle();
        @(negedge clk);
        #2;
    endtask

    // Load the expected answers of one set
    task automatic load_case(input string path, output bit loaded);
        for (int k = 0; k < CASE_WORDS; k++)
            expected[k] = 'x;
        $readmemh(path, expected);
        loaded = 1'b1;
        for (int k = 0; k < CASE_WORDS; k++)
            if ((^expected[k]) === 1'bx)
                loaded = 1'b0;
        for (int k = 0; k < ROW_WORDS; k++) begin
            if (expected[k] > 12'd15)
                loaded = 1'b0;
            source.store(k, expected[k]);
        end
    endtask

    // Check plates, busy and done in one cycle of a calibration
    task automatic check_cycle(input string name, input int cycle, input int busy_cycles);
        bit want_busy;
        bit want_track;
        logic [3:0] want_c;
        logic [5:0] want_f;
        want_busy  = cycle < busy_cycles;
        want_track = cycle >= ROW_CYCLES || cycle % ROW_PERIOD == 0 || cycle % ROW_PERIOD > 64;
        want_c     = want_track ? 4'd0 : 4'(cycle / ROW_PERIOD);
        want_f     = want_track ? 6'd0 : 6'(cycle % ROW_PERIOD - 1);
        check(busy === want_busy && done === !want_busy,
              $sformatf("%s cycle %0d: busy %b done %b", name, cycle, busy, done));
        check(trk_en === want_track && c === want_c && f === want_f,
              $sformatf("%s cycle %0d: trk_en %b c %0d f %0d, expected %b %0d %0d",
                        name, cycle, trk_en, c, f, want_track, want_c, want_f));
    endtask

    // Check one cycle of a row run: a track, 64 holds at c = row, then done
    task automatic check_row_cycle(input int cycle, input logic [3:0] row);
        bit want_busy;
        bit want_track;
        want_busy  = cycle < 65;
        want_track = cycle == 0 || cycle >= 65;
        check(busy === want_busy && done === !want_busy,
              $sformatf("row %0d cycle %0d: busy %b done %b", row, cycle, busy, done));
        check(trk_en === want_track && c === (want_track ? 4'd0 : row)
              && f === (want_track ? 6'd0 : 6'(cycle - 1)),
              $sformatf("row %0d cycle %0d: trk_en %b c %0d f %0d", row, cycle, trk_en, c, f));
    endtask

    // Run one row with start held high across its end, which must not start another
    task automatic run_row(input logic [3:0] row);
        $display("row at coarse level %0d, start held high", row);
        mode = 2'd1;
        row_sel = row;
        start = 1'b1;
        next_cycle();
        for (int cycle = 0; cycle < 75; cycle++) begin
            check_row_cycle(cycle, row);
            next_cycle();
        end
        start = 1'b0;
        next_cycle();
        check(!busy && done, $sformatf("row %0d: busy %b done %b after start fell", row, busy,
                                       done));
    endtask

    // Check the table read-out and FAIL
    task automatic check_table(input string name);
        check(fail === expected[FAIL_WORD][0],
              $sformatf("%s: fail %b, expected %0d", name, fail, expected[FAIL_WORD]));
        for (int j = 0; j < 16; j++) begin
            logic [10:0] want;
            want = (j == 0) ? 11'd0 : expected[TABLE_BASE + j - 1][10:0];
            tbl_addr = 4'(j);
            #1;
            check(tbl_data === want,
                  $sformatf("%s: table entry %0d reads %0d, expected %0d",
                            name, j, tbl_data, want));
        end
    endtask

    // Check ERR and OVR of one code, one clock after it arrives
    task automatic check_convert(input string name, input logic [3:0] k);
        track_code = k;
        next_cycle();
        next_cycle();
        check(err === expected[ERR_BASE + k][10:0] && ovr === expected[OVR_BASE + k][0],
              $sformatf("%s: code %0d gives err %0d ovr %b, expected %0d %0d", name, k,
                        $signed(err), ovr, $signed(expected[ERR_BASE + k][10:0]),
                        expected[OVR_BASE + k]));
        check(!busy && trk_en && c == 4'd0 && f == 6'd0,
              $sformatf("%s: code %0d converts with busy %b trk_en %b", name, k, busy, trk_en));
    endtask

    // Calibrate on one stored row set and check every result
    task automatic run_case(input string path);
        bit loaded;
        int busy_cycles;
        string name;
        name = path;
        load_case(path, loaded);
        check(loaded, $sformatf("%s: case file unreadable or incomplete", name));
        if (!loaded)
            return;
        $display("calibrate on %s", name);
        busy_cycles = ROW_CYCLES + (expected[FAIL_WORD][0] ? NOMINAL_CYCLES : ESTIMATE_CYCLES);

        // Start the calibration
        mode = 2'd2;
        start = 1'b1;
        track_code = 4'd8;
        next_cycle();
        start = 1'b0;

        // Follow it to done
        for (int cycle = 0; cycle < MAX_CYCLES; cycle++) begin
            check_cycle(name, cycle, busy_cycles);
            if (cycle >= busy_cycles + 2)
                break;
            next_cycle();
        end
        check(!busy && done, $sformatf("%s: not done after %0d cycles", name, MAX_CYCLES));

        check_table(name);

        // Convert each code, then random codes
        mode = 2'd0;
        for (int k = 0; k < 16; k++)
            check_convert(name, 4'(k));
        for (int n = 0; n < CONVERT_RANDOM; n++)
            check_convert(name, 4'($urandom(seed) % 16));
        check(done && !busy, $sformatf("%s: done %b busy %b after converting", name, done, busy));
    endtask

    // Convert with the last table, writing the activity when +vcd= names a file
    // The codes step up and down across the window, one step a sample, as the channel's
    // power bench drives its input.
    task automatic convert_activity();
        string vcd;
        int k;
        int direction;
        if (!$value$plusargs("vcd=%s", vcd))
            return;
        $display("convert %0d samples stepping across the window into %s", ACTIVITY_CYCLES,
                 vcd);
        mode = 2'd0;
        start = 1'b0;
        source.settling_unknown = 1'b0;
        next_cycle();
        $dumpfile(vcd);
        $dumpvars(0, dut);
        k = 0;
        direction = 1;
        for (int n = 0; n < ACTIVITY_CYCLES; n++) begin
            check_convert("activity", 4'(k));
            if (k + direction < 0 || k + direction > 15)
                direction = -direction;
            k += direction;
        end
        $dumpflush;
    endtask

    initial begin
        int index;
        int sets;
        string path;

        $timeformat(-9, 0, " ns", 0);

        // Reset
        $display("reset");
        repeat (2) next_cycle();
        rst_n = 1'b1;
        next_cycle();

        // Run every stored set
        index = $fopen("tests/cases/seq_sets.txt", "r");
        if (index == 0)
            $fatal(1, "tests/cases/seq_sets.txt is missing");
        sets = 0;
        while ($fscanf(index, "%s", path) == 1) begin
            run_case(path);
            sets++;
            if (sets == 1) begin
                // Check that row runs leave the table alone
                run_row(4'd9);
                run_row(4'd15);
                check_table({path, " after row runs"});
            end
        end
        $fclose(index);
        check(sets >= 1, "no case sets listed");
        $display("%0d sets", sets);

        convert_activity();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
