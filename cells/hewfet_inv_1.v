// Inverter: Y = !A.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_inv_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
`endif
    input wire A,
    output wire Y
);
    assign Y = ~A;
endmodule
`default_nettype wire
