// Fill of 2 sites with no logic.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_fill_2 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
`endif
);
endmodule
`default_nettype wire
