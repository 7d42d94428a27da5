// bh_seq reset test

`timescale 1ns / 1ps

module bh_seq_reset;

    localparam int AFTER_CYCLES = 40;
    localparam int MAX_CYCLES   = 4000;
    localparam int PORTS        = 9;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  mode;
    logic        start;
    logic [3:0]  row_sel;
    logic [3:0]  code;
    logic [3:0]  tbl_addr;
    logic        trk_en;
    logic [3:0]  c;
    logic [5:0]  f;
    logic [10:0] err;
    logic        ovr;
    logic        busy;
    logic        done;
    logic        fail;
    logic [10:0] tbl_data;

    bit   unknown [PORTS];
    int   checks = 0;
    int   shown = 0;

    bh_seq dut (
        .clk, .rst_n, .mode, .start, .row_sel, .code,
        .trk_en, .c, .f, .err, .ovr, .busy, .done, .fail,
        .tbl_addr, .tbl_data
    );

    // Clock of 100 ns
    always #50 clk = ~clk;

    // Note each output port that carries an X or Z bit
    // Reduce with XOR because this Icarus version gets $isunknown of a concatenation wrong.
    task automatic check_known(input string when, input bit with_table);
        bit now [PORTS];
        string names [PORTS];
        names = '{"trk_en", "c", "f", "err", "ovr", "busy", "done", "fail", "tbl_data"};
        now[0] = (^trk_en) === 1'bx;
        now[1] = (^c) === 1'bx;
        now[2] = (^f) === 1'bx;
        now[3] = (^err) === 1'bx;
        now[4] = (^ovr) === 1'bx;
        now[5] = (^busy) === 1'bx;
        now[6] = (^done) === 1'bx;
        now[7] = (^fail) === 1'bx;
        now[8] = with_table && (^tbl_data) === 1'bx;
        checks++;
        for (int k = 0; k < PORTS; k++) begin
            if (now[k]) begin
                if (!unknown[k] || shown < 10)
                    $display("unknown %s at %0t, %s", names[k], $time, when);
                if (unknown[k])
                    shown++;
                unknown[k] = 1'b1;
            end
        end
    endtask

    // Read every table entry
    task automatic check_table(input string when);
        for (int j = 0; j < 16; j++) begin
            tbl_addr = 4'(j);
            #1;
            check_known($sformatf("%s, table entry %0d", when, j), 1'b1);
        end
    endtask

    // Leave every input but the clock unknown
    task automatic inputs_unknown();
        mode     = 'x;
        start    = 'x;
        row_sel  = 'x;
        code     = 'x;
        tbl_addr = 'x;
    endtask

    // Drive every input to a known idle value
    task automatic inputs_idle();
        mode     = 2'd0;
        start    = 1'b0;
        row_sel  = 4'd0;
        code     = 4'd0;
        tbl_addr = 4'd0;
    endtask

    task automatic next_cycle();
        @(negedge clk);
        #2;
    endtask

    initial begin
        int count;

        $timeformat(-9, 0, " ns", 0);

        // Assert reset at power-up with unknown inputs
        $display("reset with every input unknown");
        rst_n = 1'b0;
        inputs_unknown();
        #1;
        check_known("at power-up", 1'b0);
        repeat (3) begin
            next_cycle();
            check_known("in reset, inputs unknown", 1'b0);
        end
        check_table("in reset, inputs unknown");

        // Release reset with the inputs driven
        $display("release with the inputs driven");
        inputs_idle();
        next_cycle();
        check_known("in reset, inputs driven", 1'b1);
        rst_n = 1'b1;
        for (int n = 0; n < AFTER_CYCLES; n++) begin
            code = 4'(n % 16);
            next_cycle();
            check_known($sformatf("cycle %0d after reset, converting", n), 1'b1);
        end
        check_table("after reset, converting");

        // Calibrate on a rising code
        $display("calibrate after reset");
        mode = 2'd2;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        count = 0;
        while ((busy || count == 0) && count < MAX_CYCLES) begin
            code = trk_en ? 4'd0 : 4'((c * 21 + f + 4) / 16 > 15 ? 15 : (c * 21 + f + 4) / 16);
            next_cycle();
            check_known($sformatf("calibration cycle %0d", count), 1'b1);
            count++;
        end
        check_table("after calibration");

        // Assert reset in the middle of a row with unknown inputs
        $display("reset during a row with every input unknown");
        mode = 2'd1;
        row_sel = 4'd5;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        repeat (20) next_cycle();
        rst_n = 1'b0;
        inputs_unknown();
        #1;
        check_known("reset during a row", 1'b0);
        repeat (3) begin
            next_cycle();
            check_known("in reset again, inputs unknown", 1'b0);
        end
        check_table("in reset again");

        count = 0;
        for (int k = 0; k < PORTS; k++)
            count += unknown[k];
        $display("%0d checks of %0d outputs", checks, PORTS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
