// bh_seq testbench

`timescale 1ns / 1ps

module bh_seq_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  mode = 2'd0;
    logic        start = 1'b0;
    logic [3:0]  row_sel = 4'd0;
    logic [3:0]  code = 4'd0;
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

    int passed = 0;
    int failed = 0;

    bh_seq dut (
        .clk, .rst_n, .mode, .start, .row_sel, .code,
        .trk_en, .c, .f, .err, .ovr, .busy, .done, .fail,
        .tbl_addr, .tbl_data
    );

    // Clock of 100 ns
    always #50 clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Change inputs away from the rising edge
    task automatic next_sample();
        @(negedge clk);
    endtask

    // Reduce with XOR because this Icarus version gets $isunknown of a concatenation wrong
    function automatic bit outputs_known();
        return (^{trk_en, c, f, err, ovr, busy, done, fail, tbl_data}) !== 1'bx;
    endfunction

    task automatic run_row(input logic [3:0] level_sel);
        int busy_cycles;
        $display("row at coarse level %0d", level_sel);
        mode = 2'd1;
        row_sel = level_sel;
        start = 1'b1;
        next_sample();
        start = 1'b0;

        // Track sample
        check(busy && trk_en && c == 4'd0 && f == 6'd0,
              $sformatf("row %0d track sample: busy %b trk_en %b c %0d f %0d",
                        level_sel, busy, trk_en, c, f));
        busy_cycles = 1;

        // Wobble steps
        for (int step = 0; step < 64; step++) begin
            next_sample();
            if (busy)
                busy_cycles++;
            check(busy && !trk_en && c == level_sel && f == 6'(step),
                  $sformatf("row %0d step %0d: busy %b trk_en %b c %0d f %0d",
                            level_sel, step, busy, trk_en, c, f));
        end

        // Return to idle
        next_sample();
        if (busy)
            busy_cycles++;
        check(busy_cycles == 65, $sformatf("row %0d took %0d cycles", level_sel, busy_cycles));
        check(!busy && done && trk_en && c == 4'd0 && f == 6'd0,
              $sformatf("row %0d end: busy %b done %b trk_en %b c %0d f %0d",
                        level_sel, busy, done, trk_en, c, f));
        next_sample();
        check(!busy && done && trk_en, $sformatf("row %0d stays idle", level_sel));
    endtask

    initial begin
        int expected;
        int calibrate_cycles;
        logic [3:0] next_row;
        bit order_ok;

        // Reset from power-up
        $timeformat(-9, 0, " ns", 0);
        $display("reset");
        rst_n = 1'b0;
        #10;
        check(outputs_known(), "outputs unknown during reset");
        check(trk_en && c == 4'd0 && f == 6'd0 && !busy && !done && !fail,
              "reset values");
        repeat (2) next_sample();
        rst_n = 1'b1;
        next_sample();
        check(outputs_known(), "outputs unknown after reset");

        // Convert every code
        $display("convert, codes 0 to 15");
        mode = 2'd0;
        for (int k = 0; k < 16; k++) begin
            code = 4'(k);
            next_sample();
            expected = k * 64 - 480;
            check($signed(err) == expected,
                  $sformatf("code %0d: err %0d, expected %0d", k, $signed(err), expected));
            check(ovr == (k == 0 || k == 15), $sformatf("code %0d: ovr %b", k, ovr));
            check(trk_en && c == 4'd0 && f == 6'd0 && !busy,
                  $sformatf("code %0d: convert plates", k));
        end

        // Read the table
        $display("table read");
        for (int j = 0; j < 16; j++) begin
            tbl_addr = 4'(j);
            #1;
            check(tbl_data == 11'(j * 64),
                  $sformatf("table entry %0d reads %0d", j, tbl_data));
        end

        // Start in convert mode
        $display("start in convert mode");
        mode = 2'd0;
        start = 1'b1;
        next_sample();
        start = 1'b0;
        repeat (3) begin
            next_sample();
            check(!busy && trk_en && c == 4'd0 && f == 6'd0,
                  $sformatf("start in convert: busy %b trk_en %b c %0d f %0d",
                            busy, trk_en, c, f));
        end

        // Run rows
        run_row(4'd10);
        run_row(4'd0);
        run_row(4'd15);

        // Hold start high
        $display("start held high runs one row");
        mode = 2'd1;
        row_sel = 4'd3;
        start = 1'b1;
        repeat (70) next_sample();
        check(!busy && done, "start held high: row finished");
        repeat (5) next_sample();
        check(!busy, "start held high: no second row");
        start = 1'b0;
        next_sample();

        // Calibrate all rows
        // A code that never changes covers no bin, so the calibration fails after its rows and
        // writes the nominal table in 14 cycles.
        $display("calibrate, 16 rows of code 0");
        code = 4'd0;
        mode = 2'd2;
        start = 1'b1;
        next_sample();
        start = 1'b0;
        calibrate_cycles = 0;
        next_row = 4'd0;
        order_ok = 1'b1;
        while (busy && calibrate_cycles < 2000) begin
            calibrate_cycles++;
            if (!trk_en && f == 6'd0) begin
                if (c != next_row)
                    order_ok = 1'b0;
                next_row++;
            end
            next_sample();
        end
        check(calibrate_cycles == 16 * (65 + 14) + 14,
              $sformatf("calibrate took %0d cycles", calibrate_cycles));
        check(order_ok && next_row == 4'd0, "calibrate rows in order 0 to 15");
        check(done && trk_en && c == 4'd0 && f == 6'd0, "calibrate end");
        check(fail, "calibrate on a constant code: fail not raised");
        for (int j = 0; j < 16; j++) begin
            tbl_addr = 4'(j);
            #1;
            check(tbl_data == 11'(j * 64),
                  $sformatf("after a failed calibration, table entry %0d reads %0d", j, tbl_data));
        end

        // Reset in the middle of a row
        $display("reset during a row");
        mode = 2'd1;
        row_sel = 4'd7;
        start = 1'b1;
        next_sample();
        start = 1'b0;
        repeat (10) next_sample();
        rst_n = 1'b0;
        #1;
        check(outputs_known() && trk_en && !busy && !done && c == 4'd0 && f == 6'd0,
              $sformatf("reset during a row: trk_en %b busy %b done %b c %0d f %0d",
                        trk_en, busy, done, c, f));
        next_sample();
        rst_n = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "bh_seq testbench failed");
        $finish;
    end

endmodule
