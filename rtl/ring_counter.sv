`timescale 1ns / 1ps

module ring_counter (
    input  logic       ring_clk,
    input  logic       rst_n,
    input  logic       count_run,
    input  logic       count_enable,
    input  logic       capture_enable,
    input  logic       strobe,
    output logic [9:0] count_rise,
    output logic [9:0] count_fall
);

    logic       count_clock;
    logic       capture_clock;
    logic       capture_clock_b;
    logic       rise_clock;
    logic       fall_clock;
    logic       taken_rise;
    logic       taken_fall;
    logic [1:0] low;
    logic [7:0] high;

    // clock gates
    clock_gate count_gate (
        .clock      (ring_clk),
        .enable     (count_enable),
        .gated_clock(count_clock)
    );

    clock_gate capture_gate (
        .clock      (ring_clk),
        .enable     (capture_enable),
        .gated_clock(capture_clock)
    );

    assign capture_clock_b = ~capture_clock;

    clock_gate rise_gate (
        .clock      (capture_clock),
        .enable     (strobe & ~taken_rise),
        .gated_clock(rise_clock)
    );

    clock_gate fall_gate (
        .clock      (capture_clock_b),
        .enable     (strobe & ~taken_fall),
        .gated_clock(fall_clock)
    );

    // ring cycle count
    // Only the two prescaler bits run at the ring rate. The upper bits count
    // the prescaler carry synchronously, so every bit settles within two
    // clock-to-output delays of a ring edge, inside half a ring cycle.
    always_ff @(posedge count_clock or negedge count_run)
        if (!count_run)
            low <= '0;
        else
            low <= low + 2'd1;

    always_ff @(negedge low[1] or negedge count_run)
        if (!count_run)
            high <= '0;
        else if (high != '1)
            high <= high + 8'd1;

    // captures at the first ring edges after the strobe
    // count_rise is the count just before the first rising edge after the
    // strobe, count_fall the count at the first falling edge after it. Each
    // loads once a strobe, and the phase picks one of them.
    always_ff @(posedge rise_clock or negedge strobe)
        if (!strobe)
            taken_rise <= 1'b0;
        else
            taken_rise <= 1'b1;

    always_ff @(posedge fall_clock or negedge strobe)
        if (!strobe)
            taken_fall <= 1'b0;
        else
            taken_fall <= 1'b1;

    always_ff @(posedge rise_clock or negedge rst_n)
        if (!rst_n)
            count_rise <= '0;
        else
            count_rise <= {high, low};

    always_ff @(posedge fall_clock or negedge rst_n)
        if (!rst_n)
            count_fall <= '0;
        else
            count_fall <= {high, low};

endmodule
