`timescale 1ns / 1ps

module tb_column_ctrl_reset;

    localparam real CLK_PERIOD  = 20.0;
    localparam real RING_PERIOD = 6.3;
    localparam int  OUTPUTS     = 11;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        row_start = 1'b0;
    logic        ring_clk = 1'b0;
    logic [4:0]  ph = 5'b01010;
    logic        test_mode = 1'b0;
    logic        trim_load = 1'b0;
    logic [5:0]  trim_in = 6'd21;
    logic        eclipse = 1'b0;

    logic        psel, prst, drst, strobe, vco_en, sink_en, test_en, valid;
    logic [5:0]  trim;
    logic [9:0]  code;
    logic signed [13:0] diff;

    column_ctrl dut (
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
        .diff     (diff)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // free-running ring and its phases, unrelated to clk
    always #(RING_PERIOD / 2) ring_clk = ~ring_clk;

    always #(RING_PERIOD / 10) ph = {ph[3:0], ~ph[4]};

    // unknown outputs
    // Each output counts once, however often it is found unknown.
    string names[OUTPUTS] = '{"psel", "prst", "drst", "strobe", "vco_en", "sink_en", "test_en",
                             "trim", "valid", "code", "diff"};
    bit    unknown[OUTPUTS];
    bit    watching = 1'b0;
    int    checks = 0;

    always @(clk) begin
        logic values[OUTPUTS];
        #1;
        if (watching) begin
            values = '{^psel, ^prst, ^drst, ^strobe, ^vco_en, ^sink_en, ^test_en, ^trim, ^valid,
                       ^code, ^diff};
            foreach (values[i]) begin
                checks++;
                if ($isunknown(values[i]) && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    $display("unknown %s at %t", names[i], $realtime);
                end
            end
        end
    end

    task automatic reset();
        @(negedge clk);
        rst_n = 1'b0;
        watching = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic rows(input int count);
        repeat (count) begin
            @(negedge clk);
            row_start = 1'b1;
            @(negedge clk);
            row_start = 1'b0;
            repeat (155) @(negedge clk);
        end
    endtask

    initial begin
        int count;

        $timeformat(-9, 3, " ns", 0);

        // from power-up, idle, then running with an eclipse flag in the signal window
        repeat (2) @(negedge clk);
        reset();
        repeat (300) @(negedge clk);
        rows(2);
        eclipse = 1'b1;
        rows(1);
        eclipse = 1'b0;

        // again in the middle of a test-mode row, after a trim write
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        test_mode = 1'b1;
        @(negedge clk);
        row_start = 1'b1;
        @(negedge clk);
        row_start = 1'b0;
        repeat (40) @(negedge clk);
        reset();
        repeat (300) @(negedge clk);
        rows(2);

        count = 0;
        foreach (unknown[i])
            count += unknown[i];
        $display("%0d checks, %0d outputs unknown", checks, count);
        $finish(0);
    end

endmodule
