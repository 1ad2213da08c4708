`timescale 1ns / 1ps

module tb_column_ctrl;

    localparam real CLK_PERIOD   = 20.0;
    localparam real WINDOW_TIME  = 60 * CLK_PERIOD;
    localparam real LATCH_DELAY  = 2.0;
    localparam real EDGE_WINDOW  = 0.002;
    localparam int  CODE_MAX     = 1023;
    localparam int  TOTAL_MAX    = 8191;
    localparam int  PEDESTAL     = 8;

    // stimulus and design
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        row_start = 1'b0;
    logic        test_mode = 1'b0;
    logic        trim_load = 1'b0;
    logic [5:0]  trim_in = '0;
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

    // ring states as the latch sees them, ring k + 1 the inverse of ring k
    function automatic logic [4:0] ring_state(input int phase);
        logic [4:0] thermometer;
        thermometer = phase < 5 ? 5'b11111 >> (4 - phase) : 5'b11111 << (phase - 4);
        return thermometer ^ 5'b01010;
    endfunction

    // reference decode, nearest state and the middle one of a tie
    function automatic int reference_phase(input logic [4:0] value);
        int best_distance = 6;
        int first = -1;
        int second = -1;
        int ties = 0;
        for (int p = 0; p < 10; p++) begin
            logic [4:0] difference;
            int distance;
            // Icarus can count stale bits above a function's result inside $countones, so the
            // difference is stored at its own width first
            difference = value ^ ring_state(p);
            distance = $countones(difference);
            if (distance < best_distance) begin
                best_distance = distance;
                first = p;
                ties = 0;
            end else if (distance == best_distance) begin
                second = p;
                ties++;
            end
        end
        if (ties > 1)
            return -1;
        if (ties == 0)
            return first;
        if (second - first == 2)
            return first + 1;
        if (first == 0 && second == 8)
            return 9;
        if (first == 1 && second == 9)
            return 0;
        return -1;
    endfunction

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
    longint  latched_index;
    bit      bubble_next = 1'b0;
    longint  sampled_index[$];

    always @(posedge strobe) begin
        real     position;
        longint  index;
        logic [4:0] value;
        int      decoded;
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
        decoded = reference_phase(value);
        index += ((decoded - int'(index % 10) + 15) % 10) - 5;
        sampled_index.push_back(index);
        #(LATCH_DELAY - strobe_delay);
        ph = value;
    end

    // expected results, one entry a row
    int expected_code[$];
    int expected_diff[$];

    function automatic int window_total(input longint start_index, input longint stop_index,
                                        input bit saturated);
        longint total = stop_index - start_index;
        if (saturated || total > TOTAL_MAX)
            return TOTAL_MAX;
        if (total < 0)
            return 0;
        return int'(total);
    endfunction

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
    localparam int CLOCKS = 17;

    string       clock_names[CLOCKS] = '{"clk", "row_clock", "row_upper_clock", "event_clock",
                                         "control_clock", "strobe_clock", "ring_gates_clock",
                                         "setup_clock", "phase_clock", "start_clock",
                                         "signal_clock", "diff_clock", "count_clock",
                                         "low[1] falling", "capture_clock", "rise_clock",
                                         "fall_clock"};
    logic [0:CLOCKS-1] watched;
    int          edges[CLOCKS];
    bit          measuring = 1'b0;

    assign watched = {clk, dut.row_clock, dut.row_upper_clock, dut.event_clock,
                      dut.control_clock, dut.strobe_clock, dut.ring_gates_clock,
                      dut.setup_clock, dut.phase_clock, dut.start_clock,
                      dut.signal_clock, dut.diff_clock, dut.counter.count_clock,
                      ~dut.counter.low[1], dut.counter.capture_clock, dut.counter.rise_clock,
                      dut.counter.fall_clock};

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
    always @(posedge clk)
        if (valid) begin
            #1;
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

    task automatic run_row(input int cycles_signal, input real start_signal, input real stop_signal,
                           input int cycles_reset, input real start_reset, input real stop_reset,
                           input bit bubble);
        real period_signal = WINDOW_TIME / (cycles_signal + (stop_signal - start_signal) / 10.0);
        real period_reset  = WINDOW_TIME / (cycles_reset + (stop_reset - start_reset) / 10.0);
        longint index[4];
        int     total_signal;
        int     total_reset;
        bit     saturated_signal;
        bit     saturated_reset;

        repeat (row_gap) @(posedge clk);
        @(negedge clk);
        row_start = 1'b1;
        @(posedge clk);
        row_time = $realtime;
        #1;
        row_start = 1'b0;

        move_ring(row_time + 15 * CLK_PERIOD + strobe_delay, start_signal, period_signal,
                  row_time + 5 * CLK_PERIOD + 3.0);
        repeat (40) @(posedge clk);
        move_ring(row_time + 89 * CLK_PERIOD + strobe_delay, start_reset, period_reset,
                  row_time + 81 * CLK_PERIOD + 3.0);
        if (bubble)
            bubble_next = 1'b1;
        repeat (109) @(posedge clk);

        // the counter saturates above 1020 ring cycles from its gate
        saturated_signal = (62 * CLK_PERIOD) / period_signal > 1019.0;
        saturated_reset  = (62 * CLK_PERIOD) / period_reset > 1019.0;

        // the last strobe rose on this edge, and the task returns before the
        // negative edge on which a row straight after it raises row_start
        #(LATCH_DELAY + 1);
        if (sampled_index.size() < 4)
            $fatal(1, "phase latch missed a strobe");
        foreach (index[i])
            index[i] = sampled_index.pop_front();
        total_signal = window_total(index[0], index[1], saturated_signal);
        total_reset  = window_total(index[2], index[3], saturated_reset);
        expected_diff.push_back(total_reset - total_signal);
        expected_code.push_back(total_reset - total_signal + PEDESTAL < 0 ? 0
                                : total_reset - total_signal + PEDESTAL > CODE_MAX ? CODE_MAX
                                : total_reset - total_signal + PEDESTAL);
    endtask

    // strobe positions: each phase at its middle, on its first edge and
    // 0.02 of a phase either side of that edge
    real positions[40];
    real frequencies[5] = '{100.0, 150.0, 237.0, 350.0, 500.0};
    real delays[3] = '{0.1, 0.5, 1.0};
    int  steps[8] = '{0, 1, 5, 20, 50, 101, 110, -3};

    initial begin
        int row;

        row = 0;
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
                    row++;
                end
            end

        // strobe path delay to the latch
        strobe_delay = 0.3;
        clock_delay = 0.6;
        for (int r = 0; r < 40; r++) begin
            run_row(180, positions[r], positions[(r + 17) % 40], 210, positions[(r + 9) % 40],
                    positions[(r + 31) % 40], 1'b0);
            row++;
        end
        strobe_delay = 0.0;

        // counter saturation in either window
        clock_delay = 0.1;
        run_row(1240, 2.5, 7.5, 200, 3.5, 1.5, 1'b0);
        run_row(200, 2.5, 7.5, 1240, 3.5, 1.5, 1'b0);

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
        row++;
        check(write_at.size() == 0 && trim == 6'd42, "trim kept to the end of its row");
        run_row(180, 2.5, 7.5, 200, 3.5, 1.5, 1'b0);
        row++;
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
        row++;
        check(trim == 6'd19 && test_en, "row from idle took the trim and test mode");

        row_gap = 0;
        run_row(180, 3.5, 6.5, 230, 1.5, 8.5, 1'b0);
        row++;
        check(!test_en && trim == 6'd19, "test mode written in a row taken at the next row start");

        run_row(200, 7.5, 2.5, 260, 4.5, 0.02, 1'b1);
        row++;
        check(trim == 6'd33, "trim written one cycle before a row start taken by it");

        run_row(150, 0.5, 0.5, 170, 0.5, 0.5, 1'b0);
        row++;
        check(trim == 6'd33 && test_en, "trim written on a row start waits for the next one");

        run_row(180, 0.5, 0.5, 180, 0.5, 0.5, 1'b0);
        row++;
        check(trim == 6'd50 && !test_en, "trim and test mode after rows back to back");

        // clock edges over one row of rows back to back at 150 MHz
        run_row(180, 0.5, 0.5, 180, 0.5, 0.5, 1'b0);
        row++;
        clear_edges();
        measuring = 1'b1;
        run_row(180, 0.5, 0.5, 180, 0.5, 0.5, 1'b0);
        row++;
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
        row++;
        row_gap = 1;

        // last row alone, then idle
        repeat (160) @(posedge clk);
        check(expected_code.size() == 0, "every row gave one result");

        // phase decoder, every code
        for (int value = 0; value < 32; value++) begin
            int want;
            want = reference_phase(5'(value));
            decoder_input = 5'(value);
            #1;
            if (want >= 0)
                check(decoder_output == want, $sformatf("decode %05b to %0d, not %0d",
                                                        value, want, decoder_output));
        end

        $display("%0d rows", row + 4);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
