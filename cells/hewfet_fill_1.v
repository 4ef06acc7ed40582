// Fill of 1 site with no logic.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_fill_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
`endif
);
endmodule
`default_nettype wire
