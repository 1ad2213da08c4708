`timescale 1ns / 1ps

module column_ctrl_cosim (
    input  logic [17:0] inputs,
    output logic [23:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic       row_start;
    logic       ring_clk;
    logic [4:0] ph;
    logic       test_mode;
    logic       trim_load;
    logic [5:0] trim_in;
    logic       eclipse;
    logic       psel;
    logic       prst;
    logic       drst;
    logic       strobe;
    logic       vco_en;
    logic       sink_en;
    logic       test_en;
    logic [5:0] trim;
    logic       valid;
    logic [9:0] code;

    // d_cosim takes the first bit of a vector as its most significant bit
    assign {clk, rst_n, row_start, ring_clk, ph, test_mode, trim_load, trim_in, eclipse} = inputs;
    assign outputs = {psel, prst, drst, strobe, vco_en, sink_en, test_en, trim, valid, code};

    column_ctrl control (
        .clk      (clk),
        .rst_n    (rst_n),
        .row_start(row_start),
        .ring_clk (ring_clk),
        .ph       (ph),
        .test_mode(test_mode),
        .trim_load(trim_load),
        .trim_in  (trim_in),
        .eclipse  (eclipse),
        .psel     (psel),
        .prst     (prst),
        .drst     (drst),
        .strobe   (strobe),
        .vco_en   (vco_en),
        .sink_en  (sink_en),
        .test_en  (test_en),
        .trim     (trim),
        .valid    (valid),
        .code     (code),
        .diff     ()
    );

endmodule
