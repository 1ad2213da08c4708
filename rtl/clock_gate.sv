`timescale 1ns / 1ps

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .GCLK(gated_clock),
        .CLK (clock),
        .GATE(enable)
    );
`else
    logic enable_latched;

    always_latch
        if (!clock)
            enable_latched = enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule
