// ----------------------------------------------------------------------------
// gain_ctrl.sv    Enable and gain decoder of the step PA
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gain_ctrl (
    input  logic       enable,
    input  logic [2:0] gain,
    output logic [2:0] seg_on,
    output logic       en,
    output logic       en_b
);

    // Segment select
    // Each gain bit is gated by the enable, so a disabled PA reads 000 even
    // while the gain bus holds X or Z (0 & x is 0 in Verilog).
    assign seg_on = {3{enable}} & gain;

    // Bias and stack gate
    // These follow the enable alone. A gain step such as 011 -> 100 can pass
    // through 000 while its bits skew, and that must not put the bias to sleep.
    assign en   = enable;
    assign en_b = ~enable;

endmodule
