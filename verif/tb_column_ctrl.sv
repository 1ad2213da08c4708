`timescale 1ns / 1ps

module tb_column_ctrl;

    import ring_phases::*;

    localparam real CLK_PERIOD   = 20.0;
    localparam real WINDOW_TIME  = 60 * CLK_PERIOD;
    localparam real LATCH_DELAY  = 2.0;
    localparam real EDGE_WINDOW  = 0.002;
    localparam int  CODE_MAX     = 1023;
    localparam int  PEDESTAL     = 8;

    // stimulus and design
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        row_start = 1'b0;
    logic        test_mode = 1'b0;
    logic        trim_load = 1'b0;
    logic [5:0]  trim_in = '0;
    logic        eclipse = 1'b0;
    logic [4:0]  ring = 5'b01010;
    logic        ring_clk = 1'b0;
    logic [4:0]  ph = '0;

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

    logic [4:0] decoder_input = '0;
    logic [3:0] decoder_output;

    phase_decoder decoder (
        .ph   (decoder_input),
        .phase(decoder_output)
    );

    int passed = 0;
    int failed = 0;
    int seed = 1;

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            if (failed <= 20)
                $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    always #(CLK_PERIOD / 2) clk = ~clk;

    // behavioural ring
    // The ring runs at a set period from a set origin, and is moved to a new
    // origin and period only while the design's ring gates are closed.
    real     ring_origin = 0.0;
    real     ring_period = 7.0;
    longint  ring_index = 0;
    real     move_time;
    real     move_origin;
    real     move_period;
    bit      move_pending = 1'b0;
    real     clock_delay = 0.5;
    real     strobe_delay = 0.0;

    initial begin
        real next_time;
        forever begin
            next_time = ring_origin + (ring_index + 1) * ring_period / 10.0;
            if (move_pending && move_time <= next_time) begin
                #(move_time - $realtime);
                ring_origin  = move_origin;
                ring_period  = move_period;
                ring_index   = $rtoi($floor(($realtime - ring_origin) * 10.0 / ring_period));
                move_pending = 1'b0;
            end else begin
                #(next_time - $realtime);
                ring_index++;
            end
            ring = ring_state(int'(ring_index % 10));
        end
    end

    always @(ring[0])
        ring_clk <= #(clock_delay) ring[0];

    // behavioural phase latch
    // A strobe within EDGE_WINDOW of a ring edge resolves either way. A bubble
    // can be asked for, on the node that changes two states after the true one.
    bit      bubble_next = 1'b0;

    always @(posedge strobe) begin
        real     position;
        longint  index;
        logic [4:0] value;
        #(strobe_delay);
        position = ($realtime - ring_origin) * 10.0 / ring_period;
        index = $rtoi($floor(position));
        if (position - index < EDGE_WINDOW * 10.0 / ring_period && ($random(seed) & 1))
            index--;
        else if (index + 1 - position < EDGE_WINDOW * 10.0 / ring_period && ($random(seed) & 1))
            index++;
        value = ring_state(int'(index % 10));
        if (bubble_next) begin
            value ^= ring_state(int'((index + 1) % 10)) ^ ring_state(int'((index + 2) % 10));
            bubble_next = 1'b0;
        end
        #(LATCH_DELAY - strobe_delay);
        ph = value;
    end

    // eclipse flag, raised over set cycles of a row
    real flag_rise;
    real flag_fall;
    bit  flag_pending = 1'b0;

    initial forever begin
        wait (flag_pending);
        #(flag_rise - $realtime);
        eclipse = 1'b1;
        #(flag_fall - $realtime);
        eclipse = 1'b0;
        flag_pending = 1'b0;
    end

    // reference model, one expected result a row
    int expected_code[$];
    int expected_diff[$];
    int model_results;
    int model_code;
    int model_diff;

    conversion_model #(
        .PHASE_SETTLE(5.0)
    ) reference (
        .clk      (clk),
        .rst_n    (rst_n),
        .row_start(row_start),
        .ring     (ring),
        .strobe   (strobe),
        .ph       (ph),
        .eclipse  (eclipse),
        .results  (model_results),
        .code     (model_code),
        .diff     (model_diff)
    );

    always @(model_results) begin
        expected_code.push_back(model_code);
        expected_diff.push_back(model_diff);
    end

    // row sequence check
    int row_cycle = 1000;
    int previous_cycle = 1000;
    int row_index = 0;
    bit row_test = 1'b0;

    always @(posedge clk) begin
        if (row_start) begin
            previous_cycle = row_cycle + 1;
            row_cycle = 0;
            row_index++;
            row_test = test_mode;
        end else begin
            row_cycle++;
            previous_cycle++;
        end
        #1;
        if (rst_n && row_cycle < 1000) begin
            bit active;
            bit tail;
            active = row_cycle < 150;
            tail = previous_cycle >= 150 && previous_cycle <= 151;
            check(psel === (active && !row_test), $sformatf("psel at cycle %0d", row_cycle));
            check(drst === (active && row_cycle < 14), $sformatf("drst at cycle %0d", row_cycle));
            check(prst === (active && !row_test && row_cycle >= 76 && row_cycle < 84),
                  $sformatf("prst at cycle %0d", row_cycle));
            check(strobe === (row_cycle == 15 || row_cycle == 16 || row_cycle == 75
                              || row_cycle == 76 || row_cycle == 89 || row_cycle == 90
                              || row_cycle == 149 || row_cycle == 150 || previous_cycle == 150),
                  $sformatf("strobe at cycle %0d", row_cycle));
            check(vco_en === (row_cycle <= 150 || tail), $sformatf("vco_en at cycle %0d", row_cycle));
            check(sink_en === !row_test && test_en === row_test, "sink_en and test_en");
            check(valid === (row_cycle == 151 || previous_cycle == 151),
                  $sformatf("valid at cycle %0d", row_cycle));
        end
    end

    // trim check
    // The bank's switches take the holding register only at row_start, while
    // drst rises, and a write on that edge waits for the next row.
    logic [5:0] expected_hold = 6'd5;
    logic [5:0] expected_trim = 6'd5;

    always @(posedge clk) begin
        bit starting;
        starting = row_start;
        if (!rst_n) begin
            expected_hold = 6'd5;
            expected_trim = 6'd5;
        end else begin
            if (row_start)
                expected_trim = expected_hold;
            if (trim_load)
                expected_hold = trim_in;
        end
        #1;
        check(trim === expected_trim, $sformatf("trim %0d, expected %0d", trim, expected_trim));
        if (starting && rst_n)
            check(drst === 1'b1, "drst high when the trim moves");
    end

    task automatic write_trim(input logic [5:0] value);
        @(negedge clk);
        trim_in = value;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        trim_in = ~value;
    endtask

    // trim writes and test mode changes at set cycles of set rows, each
    // input sampled on the next edge
    int         write_at[$];
    logic [5:0] write_values[$];
    int         mode_at[$];
    logic       mode_values[$];

    task automatic write_trim_at(input int row, input int cycle, input logic [5:0] value);
        write_at.push_back(row * 1000 + cycle);
        write_values.push_back(value);
    endtask

    task automatic set_mode_at(input int row, input int cycle, input logic value);
        mode_at.push_back(row * 1000 + cycle);
        mode_values.push_back(value);
    endtask

    always @(negedge clk)
        if (write_at.size() > 0 && write_at[0] == row_index * 1000 + row_cycle) begin
            logic [5:0] value;
            value = write_values.pop_front();
            write_at.delete(0);
            check(psel === 1'b1, "trim written in the middle of a row");
            trim_in = value;
            trim_load = 1'b1;
            @(negedge clk);
            trim_load = 1'b0;
            trim_in = ~value;
        end

    always @(negedge clk)
        if (mode_at.size() > 0 && mode_at[0] == row_index * 1000 + row_cycle) begin
            test_mode = mode_values.pop_front();
            mode_at.delete(0);
        end

    // clock activity
    // Edges of the gated clocks are counted while measuring is set. Their
    // names are the design's own, so a renamed clock fails to compile here.
    localparam int CLOCKS = 18;

    string       clock_names[CLOCKS] = '{"clk", "row_clock", "row_upper_clock", "event_clock",
                                         "control_clock", "strobe_clock", "ring_gates_clock",
                                         "setup_clock", "phase_clock", "start_clock",
                                         "signal_clock", "diff_clock", "count_clock",
                                         "low[1] falling", "capture_clock", "rise_clock",
                                         "fall_clock", "eclipse_clock"};
    logic [0:CLOCKS-1] watched;
    int          edges[CLOCKS];
    bit          measuring = 1'b0;

    assign watched = {clk, dut.row_clock, dut.row_upper_clock, dut.event_clock,
                      dut.control_clock, dut.strobe_clock, dut.ring_gates_clock,
                      dut.setup_clock, dut.phase_clock, dut.start_clock,
                      dut.signal_clock, dut.diff_clock, dut.counter.count_clock,
                      ~dut.counter.low[1], dut.counter.capture_clock, dut.counter.rise_clock,
                      dut.counter.fall_clock, dut.eclipse_clock};

    for (genvar i = 0; i < CLOCKS; i++) begin : activity
        always @(posedge watched[i])
            if (measuring)
                edges[i]++;
    end

    task automatic clear_edges();
        foreach (edges[i])
            edges[i] = 0;
    endtask

    // result check
    int last_code = -1;
    int last_diff = 0;
    int forced_results = 0;
    int results_checked = 0;

    always @(posedge clk)
        if (valid) begin
            #1;
            last_code = code;
            last_diff = diff;
            results_checked++;
            if (code === CODE_MAX && diff + PEDESTAL < CODE_MAX)
                forced_results++;
            if (expected_code.size() == 0)
                check(1'b0, "valid without a row");
            else begin
                int want_code;
                int want_diff;
                want_code = expected_code.pop_front();
                want_diff = expected_diff.pop_front();
                check(code === want_code && diff === want_diff,
                      $sformatf("code %0d diff %0d, expected %0d and %0d (period %.4f ns, delay %.2f ns)",
                                code, diff, want_code, want_diff, ring_period, clock_delay));
            end
        end

    // one row with given window periods and strobe positions in tenths
    real row_time;

    task automatic move_ring(input real sample_time, input real position, input real period,
                             input real when);
        move_origin  = sample_time - position * period / 10.0;
        move_period  = period;
        move_time    = when;
        move_pending = 1'b1;
    endtask

    // idle cycles between the last cycle of a row and the next row_start
    int row_gap = 1;
    int rows_run = 0;

    // eclipse flag of the next row, from and to a cycle of that row
    real flag_from = 0.0;
    real flag_to = 0.0;

    task automatic run_row(input int cycles_signal, input real start_signal, input real stop_signal,
                           input int cycles_reset, input real start_reset, input real stop_reset,
                           input bit bubble);
        real period_signal = WINDOW_TIME / (cycles_signal + (stop_signal - start_signal) / 10.0);
        real period_reset  = WINDOW_TIME / (cycles_reset + (stop_reset - start_reset) / 10.0);

        rows_run++;
        repeat (row_gap) @(posedge clk);
        @(negedge clk);
        row_start = 1'b1;
        @(posedge clk);
        row_time = $realtime;
        #1;
        row_start = 1'b0;

        if (flag_to > flag_from) begin
            flag_rise    = row_time + flag_from * CLK_PERIOD;
            flag_fall    = row_time + flag_to * CLK_PERIOD;
            flag_pending = 1'b1;
            flag_to      = flag_from;
        end

        move_ring(row_time + 15 * CLK_PERIOD + strobe_delay, start_signal, period_signal,
                  row_time + 5 * CLK_PERIOD + 3.0);
        repeat (40) @(posedge clk);
        move_ring(row_time + 89 * CLK_PERIOD + strobe_delay, start_reset, period_reset,
                  row_time + 81 * CLK_PERIOD + 3.0);
        if (bubble)
            bubble_next = 1'b1;
        repeat (109) @(posedge clk);

        // the last strobe rose on this edge, and the task returns before the
        // negative edge on which a row straight after it raises row_start
        #(LATCH_DELAY + 1);
    endtask

    // a row alone, then its result against a known code and difference
    task automatic known_row(input int cycles_signal, input real start_signal, input real stop_signal,
                             input int cycles_reset, input real start_reset, input real stop_reset,
                             input int want_code, input int want_diff, input string what);
        run_row(cycles_signal, start_signal, stop_signal, cycles_reset, start_reset, stop_reset,
                1'b0);
        last_code = -1;
        repeat (3) @(posedge clk);
        #2;
        check(last_code == want_code && last_diff == want_diff,
              $sformatf("%s: code %0d diff %0d, expected %0d and %0d", what, last_code, last_diff,
                        want_code, want_diff));
    endtask

    // a row alone with the eclipse flag raised from and to a cycle
    task automatic eclipse_row(input real from, input real to, input int cycles_reset,
                               input bit forced, input string what);
        flag_from = from;
        flag_to   = to;
        run_row(150, 0.5, 0.5, cycles_reset, 0.5, 0.5, 1'b0);
        last_code = -1;
        repeat (3) @(posedge clk);
        #2;
        check(forced ? last_code == CODE_MAX && last_diff == 10 * (cycles_reset - 150)
                     : last_code != CODE_MAX,
              $sformatf("eclipse %s: code %0d diff %0d", what, last_code, last_diff));
        wait (!flag_pending);
    endtask

    // strobe positions: each phase at its middle, on its first edge and
    // 0.02 of a phase either side of that edge
    real positions[40];
    real frequencies[5] = '{100.0, 150.0, 237.0, 350.0, 500.0};
    real delays[3] = '{0.1, 0.5, 1.0};
    int  steps[8] = '{0, 1, 5, 20, 50, 101, 110, -3};

    initial begin
        for (int p = 0; p < 10; p++) begin
            positions[4 * p]     = p + 0.5;
            positions[4 * p + 1] = p;
            positions[4 * p + 2] = p + 0.02;
            positions[4 * p + 3] = p + 0.98;
        end

        $timeformat(-9, 3, " ns", 0);

        // reset
        #(3 * CLK_PERIOD + 1.3);
        check((^{psel, prst, drst, strobe, vco_en, sink_en, test_en, trim, valid, code, diff}) !== 1'bx,
              "outputs known in reset");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check((^{psel, prst, drst, strobe, vco_en, sink_en, test_en, trim, valid, code, diff}) !== 1'bx,
              "outputs known after reset");
        check(trim == 6'd5 && code == PEDESTAL && !psel && !vco_en && sink_en && !test_en,
              "values after reset");

        // trim register, held until a row starts
        write_trim(6'd42);
        repeat (5) @(posedge clk);
        #1;
        check(trim == 6'd5, "trim held until the next row");

        // ten phases, their edges, frequencies and delays up to 0.45 of a ring cycle
        foreach (frequencies[f])
            for (int d = 0; d < 4; d++) begin
                clock_delay = d < 3 ? delays[d] : 450.0 / frequencies[f];
                if (clock_delay > 450.0 / frequencies[f])
                    continue;
                for (int r = 0; r < 20; r++) begin
                    int cycles;
                    cycles = $rtoi(WINDOW_TIME * frequencies[f] / 1000.0);
                    // near the limit the reset window runs slower, so the delay stays in range
                    run_row(cycles, positions[(r * 2) % 40], positions[(r * 7 + 3) % 40],
                            d < 3 ? cycles + steps[r % 8] : cycles - steps[r % 8] / 4,
                            positions[(r * 13 + 5) % 40],
                            positions[(r * 2 + 1) % 40], r % 5 == 4);
                end
            end

        // strobe path delay to the latch
        strobe_delay = 0.3;
        clock_delay = 0.6;
        for (int r = 0; r < 40; r++) begin
            run_row(180, positions[r], positions[(r + 17) % 40], 210, positions[(r + 9) % 40],
                    positions[(r + 31) % 40], 1'b0);
        end
        strobe_delay = 0.0;

        // known codes at the ends of the code and beyond them
        clock_delay = 0.5;
        known_row(150, 0.5, 0.5, 150, 0.5, 0.5, PEDESTAL, 0, "dark row");
        known_row(150, 0.5, 0.5, 170, 0.5, 0.5, 208, 200, "mid-scale row");
        known_row(150, 0.5, 7.5, 150, 0.5, 0.5, 1, -7, "one code above zero");
        known_row(150, 0.5, 8.5, 150, 0.5, 0.5, 0, -8, "zero");
        known_row(160, 0.5, 0.5, 150, 0.5, 0.5, 0, -100, "difference below -8");
        known_row(150, 0.5, 0.5, 251, 0.5, 4.5, 1022, 1014, "one code below full scale");
        known_row(150, 0.5, 0.5, 251, 0.5, 5.5, CODE_MAX, 1015, "full scale");
        known_row(150, 0.5, 0.5, 400, 0.5, 0.5, CODE_MAX, 2500, "beyond full scale");
        known_row(150, 0.5, 0.5, 900, 0.5, 0.5, CODE_MAX, 8191 - 1500, "reset total beyond 8191");

        // counter saturation in either window and in both
        clock_delay = 0.1;
        known_row(1240, 2.5, 7.5, 200, 3.5, 1.5, 0, 1998 - 8191, "signal counter saturated");
        known_row(200, 2.5, 7.5, 1240, 3.5, 1.5, CODE_MAX, 8191 - 2005, "reset counter saturated");
        known_row(1240, 2.5, 7.5, 1250, 3.5, 1.5, PEDESTAL, 0, "both counters saturated");

        // eclipse flag inside and outside the signal window, which opens on
        // the edge of cycle 15 and closes on the edge of cycle 76
        clock_delay = 0.5;
        eclipse_row(30.0, 31.0, 150, 1'b1, "for one cycle inside the window");
        eclipse_row(20.0, 70.0, 160, 1'b1, "over the window");
        eclipse_row(5.0, 20.0, 150, 1'b1, "raised before the window and held into it");
        eclipse_row(70.0, 100.0, 170, 1'b1, "raised in the window and held past it");
        eclipse_row(15.05, 15.1, 150, 1'b1, "1 ns after the window opens");
        eclipse_row(75.9, 75.95, 150, 1'b1, "1 ns before the window closes");
        eclipse_row(30.0, 40.0, 140, 1'b1, "with a difference below -8");
        eclipse_row(1.0, 14.95, 250, 1'b0, "before the window, to 1 ns before it");
        eclipse_row(76.05, 148.0, 250, 1'b0, "after the window, from 1 ns after it");
        eclipse_row(140.0, 160.0, 250, 1'b0, "over the end of the row");
        test_mode = 1'b1;
        eclipse_row(30.0, 40.0, 170, 1'b1, "in test mode");
        test_mode = 1'b0;

        // an eclipsed row straight before a clean one
        begin
            int forced;
            forced = forced_results;
            row_gap = 0;
            flag_from = 30.0;
            flag_to = 40.0;
            run_row(150, 0.5, 0.5, 150, 0.5, 0.5, 1'b0);
            run_row(150, 0.5, 0.5, 160, 0.5, 0.5, 1'b0);
            row_gap = 1;
            repeat (3) @(posedge clk);
            #2;
            check(forced_results == forced + 1 && last_code == 108,
                  "eclipse of a row cleared at the next row start");
        end

        // test mode, then normal again
        test_mode = 1'b1;
        run_row(150, 0.5, 0.5, 170, 0.5, 0.5, 1'b0);
        test_mode = 1'b0;
        run_row(150, 0.5, 0.5, 170, 0.5, 0.5, 1'b0);

        // a trim write in the middle of a row
        check(trim == 6'd42, "trim taken at row start");
        clock_delay = 0.5;
        write_trim_at(row_index + 1, 60, 6'd7);
        run_row(180, 2.5, 7.5, 200, 3.5, 1.5, 1'b0);
        check(write_at.size() == 0 && trim == 6'd42, "trim kept to the end of its row");
        run_row(180, 2.5, 7.5, 200, 3.5, 1.5, 1'b0);
        check(trim == 6'd7, "trim written in a row taken at the next row start");

        // idle, every gated clock stopped
        repeat (10) @(posedge clk);
        clear_edges();
        measuring = 1'b1;
        repeat (300) @(posedge clk);
        measuring = 1'b0;
        for (int i = 1; i < CLOCKS; i++)
            check(edges[i] == 0, $sformatf("%s stopped while idle, %0d edges", clock_names[i],
                                           edges[i]));

        // a trim write and test mode while idle, taken at the next row_start
        write_trim(6'd19);
        test_mode = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        check(trim == 6'd7 && !test_en, "trim and test mode held while idle");

        // a row from idle, then rows back to back
        // Test mode changes in the middle of the first row and on the last
        // cycles of later ones, and trim writes land one cycle before and on
        // the edge of a row_start.
        set_mode_at(row_index + 1, 100, 1'b0);
        write_trim_at(row_index + 2, 148, 6'd33);
        write_trim_at(row_index + 3, 149, 6'd50);
        set_mode_at(row_index + 3, 149, 1'b1);
        set_mode_at(row_index + 4, 149, 1'b0);
        run_row(150, 0.5, 0.5, 170, 0.5, 0.5, 1'b0);
        check(trim == 6'd19 && test_en, "row from idle took the trim and test mode");

        row_gap = 0;
        run_row(180, 3.5, 6.5, 230, 1.5, 8.5, 1'b0);
        check(!test_en && trim == 6'd19, "test mode written in a row taken at the next row start");

        run_row(200, 7.5, 2.5, 260, 4.5, 0.02, 1'b1);
        check(trim == 6'd33, "trim written one cycle before a row start taken by it");

        run_row(150, 0.5, 0.5, 170, 0.5, 0.5, 1'b0);
        check(trim == 6'd33 && test_en, "trim written on a row start waits for the next one");

        run_row(180, 0.5, 0.5, 180, 0.5, 0.5, 1'b0);
        check(trim == 6'd50 && !test_en, "trim and test mode after rows back to back");

        // clock edges over one row of rows back to back at 150 MHz
        run_row(180, 0.5, 0.5, 180, 0.5, 0.5, 1'b0);
        clear_edges();
        measuring = 1'b1;
        run_row(180, 0.5, 0.5, 180, 0.5, 0.5, 1'b0);
        measuring = 1'b0;
        begin
            string line;
            line = $sformatf("clock edges in a row: %s %0d", clock_names[0], edges[0]);
            for (int i = 1; i < CLOCKS; i++)
                line = {line, $sformatf(", %s %0d", clock_names[i], edges[i])};
            $display("%s", line);
        end
        check(edges[0] == 150, "one row of clk cycles measured");
        run_row(180, 2.5, 7.5, 200, 3.5, 1.5, 1'b0);
        row_gap = 1;

        // last row alone, then idle
        repeat (160) @(posedge clk);
        check(expected_code.size() == 0 && results_checked == rows_run, "every row gave one result");

        // phase decoder, every code
        for (int value = 0; value < 32; value++) begin
            int want;
            want = nearest_phase(5'(value));
            decoder_input = 5'(value);
            #1;
            if (want >= 0)
                check(decoder_output == want, $sformatf("decode %05b to %0d, not %0d",
                                                        value, want, decoder_output));
        end

        $display("%0d rows", rows_run);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
