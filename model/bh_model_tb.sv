// bolsterhold model run

`timescale 1ns / 1ps

module bh_model_tb;

    localparam logic [1:0] MODE_ROW       = 2'd1;
    localparam logic [1:0] MODE_CALIBRATE = 2'd2;
    localparam int PERIOD = 100;

    logic        ck_trk = 1'b0;
    logic        ck_cmp = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  mode = MODE_CALIBRATE;
    logic        start = 1'b0;
    logic [3:0]  row_sel = '0;
    logic [3:0]  code;
    logic        trk_en;
    logic [3:0]  c;
    logic [5:0]  f;
    logic [10:0] err;
    logic        ovr, busy, done, fail;
    logic [3:0]  tbl_addr = '0;
    logic [10:0] tbl_data;
    real         vin = 0.74;
    integer      rows [0:15][0:63];
    real         held [0:15][0:63];
    integer      row_number, cycles;
    string       row_text;

    bh_model channel (.ck_trk, .ck_cmp, .trk_en, .c, .f, .vin, .code);

    bh_seq sequencer (
        .clk(!ck_cmp), .rst_n, .mode, .start, .row_sel, .code,
        .trk_en, .c, .f, .err, .ovr, .busy, .done, .fail, .tbl_addr, .tbl_data
    );

    // Run the clocks: CK_TRK high 0-40 ns, CK_CMP high 50-95 ns
    always begin
        ck_trk = 1'b1;
        #40 ck_trk = 1'b0;
        #10 ck_cmp = 1'b1;
        #45 ck_cmp = 1'b0;
        #5;
    end

    // Keep every code decided in a hold and its held value, by plate state
    always @(posedge ck_cmp)
        if (busy && !trk_en) begin
            #1 rows[c][f] = code;
            held[c][f] = channel.vhold;
        end

    initial begin
        if ($test$plusargs("row")) begin
            mode = MODE_ROW;
            if (!$value$plusargs("row=%d", row_number))
                row_number = 0;
            row_sel = 4'(row_number);
        end
        if (!$value$plusargs("vin=%f", vin))
            vin = 0.74;

        // Release reset, then start on a rising edge
        #(3 * PERIOD) rst_n = 1'b1;
        #(2 * PERIOD) start = 1'b1;
        $display("model: %s started, input %0.4f V", mode == MODE_ROW ? "row" : "calibration",
                 vin);

        // Wait for the sequencer, a bounded number of cycles
        cycles = 0;
        while (!done && cycles < 2200) begin
            @(posedge ck_cmp);
            cycles++;
            if (cycles % 450 == 0)
                $display("model: %0d cycles", cycles);
        end
        if (!done) begin
            $display("model: failed: the sequencer was not done after %0d cycles", cycles);
            $fatal(1);
        end
        $display("model: sequencer done after %0d cycles, fail %0d", cycles, fail);

        // Print the rows and the table
        for (int r = 0; r < 16; r++) begin
            if (mode == MODE_ROW && r != row_number)
                continue;
            row_text = "";
            for (int w = 0; w < 64; w++)
                row_text = {row_text, $sformatf(" %0d", rows[r][w])};
            $display("model: row %0d:%s", r, row_text);
            row_text = "";
            for (int w = 0; w < 64; w++)
                row_text = {row_text, $sformatf(" %.9e", held[r][w])};
            $display("model: held %0d:%s", r, row_text);
        end
        for (int j = 1; j <= 15; j++) begin
            tbl_addr = 4'(j);
            #1 $display("model: table %0d %0d", j, tbl_data);
        end
        $display("model: fail %0d", fail);
        $display("model: done");
        $finish;
    end

endmodule
