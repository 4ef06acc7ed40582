// Inverting 2:1 multiplexer with complementary selects: Y = !(S ? A1 : A0), S_N = !S.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_mux2i_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
`endif
    input wire A0,
    input wire A1,
    input wire S,
    input wire S_N,
    output wire Y
);
    assign Y = ~(S ? A1 : A0);
endmodule
`default_nettype wire
