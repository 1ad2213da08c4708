`timescale 1ns / 1ps

module phase_decoder (
    input  logic [4:0] ph,
    output logic [3:0] phase
);

    logic [4:0] thermometer;

    // ring k + 1 is the inverse of ring k, so the odd nodes are inverted
    assign thermometer = ph ^ 5'b01010;

    // Each state also takes two single-bit bubbles. A bubble one bit from two
    // states two apart reads as the state between them.
    always_comb
        case (thermometer)
            5'b00001, 5'b00010, 5'b01001: phase = 4'd0;
            5'b00011, 5'b00101, 5'b10011: phase = 4'd1;
            5'b00111, 5'b00110, 5'b01011: phase = 4'd2;
            5'b01111, 5'b01101, 5'b10111: phase = 4'd3;
            5'b11111, 5'b01110, 5'b11011: phase = 4'd4;
            5'b11110, 5'b10110, 5'b11101: phase = 4'd5;
            5'b11100, 5'b01100, 5'b11010: phase = 4'd6;
            5'b11000, 5'b10100, 5'b11001: phase = 4'd7;
            5'b10000, 5'b01000, 5'b10010: phase = 4'd8;
            5'b00000, 5'b00100, 5'b10001: phase = 4'd9;
            // two bubbles, no nearest state
            default:                      phase = 4'd0;
        endcase

endmodule
