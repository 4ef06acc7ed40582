// Flip-flop: Q takes D at the rising edge of CLK.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_tspc_dff_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
`endif
    input wire CLK,
    input wire D,
    output reg Q
);
    always @(posedge CLK)
        Q <= D;
endmodule
`default_nettype wire
