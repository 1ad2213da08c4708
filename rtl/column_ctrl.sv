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
    input  logic               eclipse,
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
    localparam logic [7:0] DIVIDER_RESET_END = 8'd14;
    localparam logic [7:0] SIGNAL_START      = 8'd15;
    localparam logic [7:0] SIGNAL_STOP       = 8'd75;
    localparam logic [7:0] PIXEL_RESET_START = 8'd76;
    localparam logic [7:0] PIXEL_RESET_END   = 8'd84;
    localparam logic [7:0] RESET_START       = 8'd89;
    localparam logic [7:0] RESET_STOP        = 8'd149;

    // ring counter clear released 4 cycles and gate opened 2 cycles before a
    // window, capture gate opened 1 cycle before each strobe
    localparam logic [7:0] RUN_LEAD   = 8'd4;
    localparam logic [7:0] COUNT_LEAD = 8'd2;

    localparam logic [5:0]         TRIM_NOMINAL = 6'd5;
    localparam logic signed [15:0] TOTAL_MAX    = 16'sd8191;
    localparam logic signed [14:0] PEDESTAL     = 15'sd8;
    localparam logic signed [14:0] CODE_MAX     = 15'sd1023;

    typedef struct packed {
        logic psel;
        logic prst;
        logic drst;
        logic vco_en;
        logic valid;
        logic signal_window;
    } control_t;

    typedef struct packed {
        logic       strobe;
        logic [1:0] step;
        logic [1:0] kind;
    } strobe_t;

    typedef struct packed {
        logic count_run;
        logic count_enable;
        logic capture_enable;
    } ring_gates_t;

    typedef struct packed {
        logic       test_mode;
        logic [5:0] trim_hold;
        logic [5:0] trim;
    } setup_t;

    logic        row_clock;
    logic        row_upper_clock;
    logic        event_clock;
    logic        control_clock;
    logic        strobe_clock;
    logic        ring_gates_clock;
    logic        setup_clock;
    logic        phase_clock;
    logic        start_clock;
    logic        signal_clock;
    logic        diff_clock;
    logic        eclipse_clock;
    logic        eclipse_clear;

    logic [2:0]  row_count_low;
    logic [4:0]  row_count_upper;
    logic [7:0]  row_count;
    logic [7:0]  row_count_next;
    logic        row_active;
    logic        row_active_next;
    logic        row_upper_change;

    control_t    control;
    control_t    control_next;
    strobe_t     strobe_state;
    strobe_t     strobe_state_next;
    ring_gates_t ring_gates;
    ring_gates_t ring_gates_next;
    setup_t      setup;
    setup_t      setup_next;

    logic        row_test;
    logic        strobe_begin;
    logic        strobe_end;
    logic        stop_end;
    logic        row_end;
    logic        phase_load;
    logic        start_load;
    logic        signal_load;
    logic        diff_load;
    logic        event_enable;

    logic [4:0]  phase_raw;
    logic [3:0]  phase;
    logic [9:0]  count_rise;
    logic [9:0]  count_fall;
    logic [9:0]  window_count;
    logic [9:0]  start_count;
    logic [3:0]  start_phase;
    logic [12:0] signal_total;
    logic signed [15:0] total_raw;
    logic [12:0] total;
    logic signed [14:0] code_raw;
    logic        eclipse_seen;
    logic        signal_eclipse;
    logic        result_eclipse;

    // row counter
    always_comb begin
        row_count_next  = row_count;
        row_active_next = 1'b0;
        if (row_start) begin
            row_count_next  = '0;
            row_active_next = 1'b1;
        end else if (row_active) begin
            row_count_next  = row_count + 8'd1;
            row_active_next = row_count != RESET_STOP;
        end
    end

    clock_gate row_gate (
        .clock      (clk),
        .enable     (row_start | row_active),
        .gated_clock(row_clock)
    );

    // only the three low bits of the row counter take every row clock
    assign row_upper_change = {row_count_next[7:3], row_active_next} != {row_count_upper, row_active};

    clock_gate row_upper_gate (
        .clock      (row_clock),
        .enable     (row_upper_change),
        .gated_clock(row_upper_clock)
    );

    always_ff @(posedge row_clock or negedge rst_n)
        if (!rst_n)
            row_count_low <= '0;
        else
            row_count_low <= row_count_next[2:0];

    always_ff @(posedge row_upper_clock or negedge rst_n)
        if (!rst_n) begin
            row_count_upper <= '0;
            row_active      <= 1'b0;
        end else begin
            row_count_upper <= row_count_next[7:3];
            row_active      <= row_active_next;
        end

    assign row_count = {row_count_upper, row_count_low};

    // row sequence
    assign row_test     = row_start ? test_mode : setup.test_mode;
    assign strobe_begin = row_active_next && (row_count_next == SIGNAL_START
                                              || row_count_next == SIGNAL_STOP
                                              || row_count_next == RESET_START
                                              || row_count_next == RESET_STOP);
    assign strobe_end   = strobe_state.step == 2'd2;
    assign stop_end     = strobe_end && strobe_state.kind[0];
    assign row_end      = strobe_end && strobe_state.kind == 2'd3;

    always_comb begin
        control_next.psel   = row_active_next && !row_test;
        control_next.drst   = row_active_next && row_count_next < DIVIDER_RESET_END;
        control_next.prst   = row_active_next && !row_test && row_count_next >= PIXEL_RESET_START
                              && row_count_next < PIXEL_RESET_END;
        control_next.vco_en = row_active_next || (control.vco_en && !row_end);
        control_next.valid  = row_end;
        control_next.signal_window = row_active_next && row_count_next >= SIGNAL_START
                                     && row_count_next <= SIGNAL_STOP;
    end

    // strobe, two cycles high, phase sampled on the second edge
    always_comb begin
        strobe_state_next = strobe_state;
        if (strobe_begin) begin
            strobe_state_next.step = 2'd1;
            strobe_state_next.kind = {row_count_next >= RESET_START,
                                      row_count_next == SIGNAL_STOP || row_count_next == RESET_STOP};
        end else if (strobe_state.step == 2'd1)
            strobe_state_next.step = 2'd2;
        else if (strobe_end)
            strobe_state_next.step = 2'd0;
        strobe_state_next.strobe = strobe_state_next.step != 2'd0;
    end

    // ring counter gates
    always_comb begin
        ring_gates_next = ring_gates;

        if (row_active_next && (row_count_next == SIGNAL_START - RUN_LEAD
                                || row_count_next == RESET_START - RUN_LEAD))
            ring_gates_next.count_run = 1'b1;
        else if (stop_end)
            ring_gates_next.count_run = 1'b0;

        if (row_active_next && (row_count_next == SIGNAL_START - COUNT_LEAD
                                || row_count_next == RESET_START - COUNT_LEAD))
            ring_gates_next.count_enable = 1'b1;
        else if (stop_end)
            ring_gates_next.count_enable = 1'b0;

        if (row_active_next && (row_count_next == SIGNAL_START - 8'd1
                                || row_count_next == SIGNAL_STOP - 8'd1
                                || row_count_next == RESET_START - 8'd1
                                || row_count_next == RESET_STOP - 8'd1))
            ring_gates_next.capture_enable = 1'b1;
        else if (strobe_end)
            ring_gates_next.capture_enable = 1'b0;
    end

    // test mode and double-buffered trim
    // The bank takes the held code at row_start, where drst rises, so the
    // reset of vg removes the step that the new code makes.
    always_comb begin
        setup_next           = setup;
        setup_next.test_mode = row_test;
        if (trim_load)
            setup_next.trim_hold = trim_in;
        if (row_start)
            setup_next.trim = setup.trim_hold;
    end

    // loads of the result registers
    assign phase_load  = strobe_state.step == 2'd1;
    assign start_load  = strobe_end && !strobe_state.kind[0];
    assign signal_load = strobe_end && strobe_state.kind == 2'd1;
    assign diff_load   = strobe_end && strobe_state.kind == 2'd3;

    // register clocks
    // The group gates hang on event_clock, which runs only at the 20 or so
    // edges of a row where a register below changes, because an idle gate on
    // clk costs about two thirds of a holding flip-flop every cycle.
    assign event_enable = control_next != control || strobe_state_next != strobe_state
                          || ring_gates_next != ring_gates || setup_next != setup
                          || phase_load || start_load || signal_load || diff_load;

    clock_gate event_gate (
        .clock      (clk),
        .enable     (event_enable),
        .gated_clock(event_clock)
    );

    clock_gate control_gate (
        .clock      (event_clock),
        .enable     (control_next != control),
        .gated_clock(control_clock)
    );

    clock_gate strobe_gate (
        .clock      (event_clock),
        .enable     (strobe_state_next != strobe_state),
        .gated_clock(strobe_clock)
    );

    clock_gate ring_gates_gate (
        .clock      (event_clock),
        .enable     (ring_gates_next != ring_gates),
        .gated_clock(ring_gates_clock)
    );

    clock_gate setup_gate (
        .clock      (event_clock),
        .enable     (setup_next != setup),
        .gated_clock(setup_clock)
    );

    clock_gate phase_gate (
        .clock      (event_clock),
        .enable     (phase_load),
        .gated_clock(phase_clock)
    );

    clock_gate start_gate (
        .clock      (event_clock),
        .enable     (start_load),
        .gated_clock(start_clock)
    );

    clock_gate signal_gate (
        .clock      (event_clock),
        .enable     (signal_load),
        .gated_clock(signal_clock)
    );

    clock_gate diff_gate (
        .clock      (event_clock),
        .enable     (diff_load),
        .gated_clock(diff_clock)
    );

    // control registers
    always_ff @(posedge control_clock or negedge rst_n)
        if (!rst_n)
            control <= '0;
        else
            control <= control_next;

    always_ff @(posedge strobe_clock or negedge rst_n)
        if (!rst_n)
            strobe_state <= '0;
        else
            strobe_state <= strobe_state_next;

    always_ff @(posedge ring_gates_clock or negedge rst_n)
        if (!rst_n)
            ring_gates <= '0;
        else
            ring_gates <= ring_gates_next;

    always_ff @(posedge setup_clock or negedge rst_n)
        if (!rst_n) begin
            setup.test_mode <= 1'b0;
            setup.trim_hold <= TRIM_NOMINAL;
            setup.trim      <= TRIM_NOMINAL;
        end else
            setup <= setup_next;

    assign psel    = control.psel;
    assign prst    = control.prst;
    assign drst    = control.drst;
    assign vco_en  = control.vco_en;
    assign valid   = control.valid;
    assign strobe  = strobe_state.strobe;
    assign trim    = setup.trim;
    assign test_en = setup.test_mode;
    assign sink_en = !setup.test_mode;

    // ring cycle counter and its captures
    ring_counter counter (
        .ring_clk      (ring_clk),
        .rst_n         (rst_n),
        .count_run     (ring_gates.count_run),
        .count_enable  (ring_gates.count_enable),
        .capture_enable(ring_gates.capture_enable),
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

    // result registers
    always_ff @(posedge phase_clock or negedge rst_n)
        if (!rst_n)
            phase_raw <= '0;
        else
            phase_raw <= ph;

    always_ff @(posedge start_clock or negedge rst_n)
        if (!rst_n) begin
            start_count <= '0;
            start_phase <= '0;
        end else begin
            start_count <= window_count;
            start_phase <= phase;
        end

    always_ff @(posedge signal_clock or negedge rst_n)
        if (!rst_n) begin
            signal_total   <= '0;
            signal_eclipse <= 1'b0;
        end else begin
            signal_total   <= total;
            signal_eclipse <= eclipse_seen;
        end

    always_ff @(posedge diff_clock or negedge rst_n)
        if (!rst_n) begin
            diff           <= '0;
            result_eclipse <= 1'b0;
        end else begin
            diff           <= $signed({1'b0, total}) - $signed({1'b0, signal_total});
            result_eclipse <= signal_eclipse;
        end

    // eclipse flag
    // The flag clocks its own register through the signal window, so the
    // asynchronous detector never reaches the enable latch of a clock gate.
    // The signal load reads eclipse_seen a cycle after the window closes, and
    // that cycle is all the settling that the register gets.
    assign eclipse_clock = eclipse & control.signal_window;
    assign eclipse_clear = !rst_n || control.drst;

    always_ff @(posedge eclipse_clock or posedge eclipse_clear)
        if (eclipse_clear)
            eclipse_seen <= 1'b0;
        else
            eclipse_seen <= 1'b1;

    // code with pedestal, saturated, and full scale for an eclipsed row
    always_comb begin
        code_raw = diff + PEDESTAL;
        if (result_eclipse || code_raw > CODE_MAX)
            code = '1;
        else if (code_raw < 0)
            code = '0;
        else
            code = code_raw[9:0];
    end

endmodule
