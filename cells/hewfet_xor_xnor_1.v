// Exclusive OR and its complement: X = A ^ B, XN = !(A ^ B).
`timescale 1ns / 1ps
`default_nettype none
module hewfet_xor_xnor_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
`endif
    input wire A,
    input wire B,
    output wire X,
    output wire XN
);
    assign X = A ^ B;
    assign XN = ~(A ^ B);
endmodule
`default_nettype wire
