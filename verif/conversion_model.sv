`timescale 1ns / 1ps

package ring_phases;

    // ring states as the latch sees them, ring k + 1 the inverse of ring k
    function automatic logic [4:0] ring_state(input int phase);
        logic [4:0] thermometer;
        thermometer = phase < 5 ? 5'b11111 >> (4 - phase) : 5'b11111 << (phase - 4);
        return thermometer ^ 5'b01010;
    endfunction

    // nearest state, and the middle one of a tie between states two apart
    function automatic int nearest_phase(input logic [4:0] value);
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

endpackage

module conversion_model #(
    parameter real PHASE_SETTLE = 10.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic [4:0] ring,
    input  logic       strobe,
    input  logic [4:0] ph,
    input  logic       eclipse,
    output int         results,
    output int         code,
    output int         diff
);

    import ring_phases::*;

    localparam int SIGNAL_START = 15;
    localparam int SIGNAL_STOP  = 75;
    localparam int RESET_START  = 89;
    localparam int COUNT_LEAD   = 2;
    localparam int COUNT_LIMIT  = 1020;
    localparam int TOTAL_MAX    = 8191;
    localparam int PEDESTAL     = 8;
    localparam int CODE_MAX     = 1023;

    // ring position in tenths of a cycle
    // The ring moves between rows, where the position takes whatever step
    // keeps its last digit equal to the ring's phase.
    longint position = 0;
    int     ring_phase[32];

    initial
        foreach (ring_phase[value])
            ring_phase[value] = nearest_phase(5'(value));

    always @(ring)
        position += (ring_phase[ring] - int'(position % 10) + 10) % 10;

    // row cycles, count gates and the eclipse window
    int     cycle = -1;
    bit     window = 1'b0;
    bit     seen = 1'b0;
    int     strobes = 0;
    longint gate_position[2];
    longint strobe_index[4];
    longint strobe_position[4];

    always @(posedge clk) begin
        if (!rst_n)
            cycle = -1;
        else if (row_start)
            cycle = 0;
        else if (cycle >= 0)
            cycle++;
        if (cycle == 0) begin
            seen = 1'b0;
            strobes = 0;
        end
        if (cycle == SIGNAL_START - COUNT_LEAD)
            gate_position[0] = position;
        if (cycle == RESET_START - COUNT_LEAD)
            gate_position[1] = position;
        window = cycle >= SIGNAL_START && cycle <= SIGNAL_STOP;
    end

    always @(eclipse or window)
        if (eclipse && window)
            seen = 1'b1;

    // one window's count, N = 10 C + p_stop - p_start
    function automatic int window_total(input int window_number);
        longint total;
        longint counted;
        total   = strobe_index[2 * window_number + 1] - strobe_index[2 * window_number];
        counted = strobe_position[2 * window_number + 1] / 10 - gate_position[window_number] / 10;
        if (counted >= COUNT_LIMIT || total > TOTAL_MAX)
            return TOTAL_MAX;
        if (total < 0)
            return 0;
        return int'(total);
    endfunction

    // strobes, the latched phase read once it has settled
    // The latch can resolve a phase either side of the ring's own, so the
    // strobe's index is the one nearest the ring's position with the latched phase.
    initial forever begin
        longint at_position;
        int     number;
        int     latched;
        @(posedge strobe);
        at_position = position;
        number = strobes;
        strobes++;
        #(PHASE_SETTLE);
        latched = nearest_phase(ph);
        if (number < 4) begin
            strobe_position[number] = at_position;
            strobe_index[number]  = at_position
                                    + (latched - int'(at_position % 10) + 15) % 10 - 5;
        end
        if (number == 3) begin
            diff     = window_total(1) - window_total(0);
            code     = seen ? CODE_MAX
                       : diff + PEDESTAL < 0 ? 0
                       : diff + PEDESTAL > CODE_MAX ? CODE_MAX
                       : diff + PEDESTAL;
            results++;
        end
    end

endmodule
