`timescale 1ns / 1ps

module column_ctrl (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               row_start,
    input  logic               ring_clk,
    input  logic [4:0]         ph,
    input  logic               test_mode,
    input  logic               trim_load,
    input  logic [5:0]         trim_in,
    output logic               psel,
    output logic               prst,
    output logic               drst,
    output logic               strobe,
    output logic               vco_en,
    output logic               sink_en,
    output logic               test_en,
    output logic [5:0]         trim,
    output logic               valid,
    output logic [9:0]         code,
    output logic signed [13:0] diff
);

    // row timing, in clk cycles from the edge that samples row_start
    localparam logic [7:0] ROW_LAST          = 8'd149;
    localparam logic [7:0] DIVIDER_RESET_END = 8'd14;
    localparam logic [7:0] PIXEL_RESET_START = 8'd76;
    localparam logic [7:0] PIXEL_RESET_END   = 8'd84;
    localparam logic [7:0] SIGNAL_START      = 8'd15;
    localparam logic [7:0] SIGNAL_STOP       = 8'd75;
    localparam logic [7:0] RESET_START       = 8'd89;
    localparam logic [7:0] RESET_STOP        = 8'd149;

    // ring counter clear released 4 cycles and gate opened 2 cycles before a
    // window, capture gate opened 1 cycle before each strobe
    localparam logic [7:0] RUN_LEAD     = 8'd4;
    localparam logic [7:0] COUNT_LEAD   = 8'd2;

    localparam logic [5:0]         TRIM_NOMINAL = 6'd5;
    localparam logic signed [15:0] TOTAL_MAX    = 16'sd8191;
    localparam logic signed [14:0] PEDESTAL     = 15'sd8;
    localparam logic signed [14:0] CODE_MAX     = 15'sd1023;

    logic       row_clock;
    logic       control_clock;
    logic       data_clock;

    logic [7:0] row_count;
    logic       row_active;
    logic [7:0] next_count;
    logic       next_active;
    logic       next_test;

    logic [1:0] strobe_step;
    logic [1:0] strobe_event;
    logic       count_run;
    logic       count_enable;
    logic       capture_enable;

    logic [4:0] phase_raw;
    logic [3:0] phase;
    logic [9:0] count_rise;
    logic [9:0] count_fall;
    logic [9:0] window_count;
    logic [9:0] start_count;
    logic [3:0] start_phase;
    logic [12:0] signal_total;
    logic signed [15:0] total_raw;
    logic [12:0] total;
    logic signed [14:0] code_raw;

    // row counter
    always_comb begin
        next_count  = row_count;
        next_active = 1'b0;
        if (row_start) begin
            next_count  = '0;
            next_active = 1'b1;
        end else if (row_active) begin
            next_count  = row_count + 8'd1;
            next_active = row_count != ROW_LAST;
        end
    end

    clock_gate row_gate (
        .clock      (clk),
        .enable     (row_start | row_active),
        .gated_clock(row_clock)
    );

    always_ff @(posedge row_clock or negedge rst_n)
        if (!rst_n) begin
            row_count  <= '0;
            row_active <= 1'b0;
        end else begin
            row_count  <= next_count;
            row_active <= next_active;
        end

    // row sequence
    // Every control register below changes a few times per row, so their
    // common clock is gated by a comparison of next and present state.
    typedef struct packed {
        logic       psel;
        logic       prst;
        logic       drst;
        logic       vco_en;
        logic       strobe;
        logic [1:0] strobe_step;
        logic [1:0] strobe_event;
        logic       count_run;
        logic       count_enable;
        logic       capture_enable;
        logic       valid;
        logic       test_mode;
        logic [5:0] trim_hold;
        logic [5:0] trim;
    } control_t;

    control_t control;
    control_t control_next;
    logic     strobe_begin;
    logic     strobe_end;
    logic     stop_end;
    logic     row_end;

    assign next_test = row_start ? test_mode : control.test_mode;

    assign strobe_begin = next_active && (next_count == SIGNAL_START || next_count == SIGNAL_STOP
                                          || next_count == RESET_START || next_count == RESET_STOP);
    assign strobe_end   = control.strobe_step == 2'd2;
    assign stop_end     = strobe_end && control.strobe_event[0];
    assign row_end      = strobe_end && control.strobe_event == 2'd3;

    always_comb begin
        control_next = control;

        // double-buffered trim
        // A write waits in trim_hold. The bank takes it at row_start, where
        // drst rises, so the reset of vg removes the step that it makes.
        control_next.test_mode = next_test;
        if (trim_load)
            control_next.trim_hold = trim_in;
        if (row_start)
            control_next.trim = control.trim_hold;

        control_next.psel = next_active && !next_test;
        control_next.drst = next_active && next_count < DIVIDER_RESET_END;
        control_next.prst = next_active && !next_test
                            && next_count >= PIXEL_RESET_START && next_count < PIXEL_RESET_END;
        control_next.vco_en = next_active || (control.vco_en && !row_end);

        // strobe: two cycles high, phase sampled on the second edge
        if (strobe_begin) begin
            control_next.strobe_step  = 2'd1;
            control_next.strobe_event = {next_count >= RESET_START,
                                         next_count == SIGNAL_STOP || next_count == RESET_STOP};
        end else if (control.strobe_step == 2'd1)
            control_next.strobe_step = 2'd2;
        else if (strobe_end)
            control_next.strobe_step = 2'd0;
        control_next.strobe = control_next.strobe_step != 2'd0;

        // ring counter gates
        if (next_active && (next_count == SIGNAL_START - RUN_LEAD
                            || next_count == RESET_START - RUN_LEAD))
            control_next.count_run = 1'b1;
        else if (stop_end)
            control_next.count_run = 1'b0;

        if (next_active && (next_count == SIGNAL_START - COUNT_LEAD
                            || next_count == RESET_START - COUNT_LEAD))
            control_next.count_enable = 1'b1;
        else if (stop_end)
            control_next.count_enable = 1'b0;

        if (next_active && (next_count == SIGNAL_START - 8'd1 || next_count == SIGNAL_STOP - 8'd1
                            || next_count == RESET_START - 8'd1 || next_count == RESET_STOP - 8'd1))
            control_next.capture_enable = 1'b1;
        else if (strobe_end)
            control_next.capture_enable = 1'b0;

        control_next.valid = row_end;
    end

    clock_gate control_gate (
        .clock      (clk),
        .enable     (control_next != control),
        .gated_clock(control_clock)
    );

    always_ff @(posedge control_clock or negedge rst_n)
        if (!rst_n) begin
            control           <= '0;
            control.trim_hold <= TRIM_NOMINAL;
            control.trim      <= TRIM_NOMINAL;
        end else
            control <= control_next;

    assign psel           = control.psel;
    assign prst           = control.prst;
    assign drst           = control.drst;
    assign vco_en         = control.vco_en;
    assign strobe         = control.strobe;
    assign valid          = control.valid;
    assign trim           = control.trim;
    assign test_en        = control.test_mode;
    assign sink_en        = !control.test_mode;
    assign strobe_step    = control.strobe_step;
    assign strobe_event   = control.strobe_event;
    assign count_run      = control.count_run;
    assign count_enable   = control.count_enable;
    assign capture_enable = control.capture_enable;

    // ring cycle counter and its captures
    ring_counter counter (
        .ring_clk      (ring_clk),
        .rst_n         (rst_n),
        .count_run     (count_run),
        .count_enable  (count_enable),
        .capture_enable(capture_enable),
        .strobe        (strobe),
        .count_rise    (count_rise),
        .count_fall    (count_fall)
    );

    // phase and count at a strobe
    // The latch sees a ring edge earlier than the counter by d, the ring_clk
    // path through gates and tree plus the strobe's path to the latch. A phase
    // of 0 to 4 puts the strobe in the high half of ring_clk, so count_fall is
    // taken, and for 5 to 9 count_rise. Either capture edge then lies d to d
    // plus half a cycle after the strobe, so both are exact for d between the
    // clock gate's setup time and half a ring cycle (1.43 ns at 350 MHz).
    phase_decoder decoder (
        .ph   (phase_raw),
        .phase(phase)
    );

    assign window_count = phase <= 4'd4 ? count_fall : count_rise;

    always_comb begin
        total_raw = 16'sd10 * $signed({6'd0, window_count - start_count})
                    + $signed({12'd0, phase}) - $signed({12'd0, start_phase});
        if (window_count[9:2] == '1 || total_raw > TOTAL_MAX)
            total = TOTAL_MAX[12:0];
        else if (total_raw < 0)
            total = '0;
        else
            total = total_raw[12:0];
    end

    clock_gate data_gate (
        .clock      (clk),
        .enable     (strobe_step != 2'd0),
        .gated_clock(data_clock)
    );

    always_ff @(posedge data_clock or negedge rst_n)
        if (!rst_n) begin
            phase_raw    <= '0;
            start_count  <= '0;
            start_phase  <= '0;
            signal_total <= '0;
            diff         <= '0;
        end else begin
            if (strobe_step == 2'd1)
                phase_raw <= ph;
            if (strobe_end) begin
                case (strobe_event)
                    2'd1:    signal_total <= total;
                    2'd3:    diff <= $signed({1'b0, total}) - $signed({1'b0, signal_total});
                    default: begin
                        start_count <= window_count;
                        start_phase <= phase;
                    end
                endcase
            end
        end

    // code with pedestal, saturated
    always_comb begin
        code_raw = diff + PEDESTAL;
        if (code_raw < 0)
            code = '0;
        else if (code_raw > CODE_MAX)
            code = '1;
        else
            code = code_raw[9:0];
    end

endmodule
