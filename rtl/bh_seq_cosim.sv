// bh_seq for ngspice d_cosim

`timescale 1ns / 1ps

// Keep one input vector and one output vector because vlnggen reorders separate ports, and keep
// each within 32 bits, the widest port that the Icarus shim passes. The table read port stays
// inside, with its address tied to 0.
module bh_seq_cosim (
    input  logic [12:0] in_bus,
    output logic [25:0] out_bus
);

    logic        clk;
    logic        rst_n;
    logic [1:0]  mode;
    logic        start;
    logic [3:0]  row_sel;
    logic [3:0]  code;
    logic        trk_en;
    logic [3:0]  c;
    logic [5:0]  f;
    logic [10:0] err;
    logic        ovr;
    logic        busy;
    logic        done;
    logic        fail;

    // Split the input vector, highest bit first as d_cosim lists it
    assign {clk, rst_n, mode, start, row_sel, code} = in_bus;

    bh_seq sequencer (
        .clk, .rst_n, .mode, .start, .row_sel, .code,
        .trk_en, .c, .f, .err, .ovr, .busy, .done, .fail,
        .tbl_addr(4'd0), .tbl_data()
    );

    // Join the output vector
    assign out_bus = {trk_en, c, f, ovr, busy, done, fail, err};

endmodule
