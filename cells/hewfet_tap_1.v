// Well and substrate tie with no logic.
`timescale 1ns / 1ps
`default_nettype none
module hewfet_tap_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VPWR
`endif
);
endmodule
`default_nettype wire
