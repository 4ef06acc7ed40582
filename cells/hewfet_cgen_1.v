// Carry generator: X is the majority of A, B and C.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_cgen_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
`endif
    input wire A,
    input wire B,
    input wire C,
    output wire X
);
    assign X = (A & B) | (A & C) | (B & C);
endmodule
`default_nettype wire
