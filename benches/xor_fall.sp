* XOR-XNOR output delays, inv_1 on A and B, 5 fF on X and XN, every single-input transition
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* DRIVER INPUTS
* The drivers invert, so a falling ramp here is a rising edge on the cell pin.
* AB = 00 01 11 10 00 10 11 01 00, 2 ns per state with 100 ps ramps.
VADRIVE a_drive 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd})
VBDRIVE b_drive 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd})
XDRIVEA a_drive vgnd vgnd vpwr vpwr a sky130_fd_sc_hd__inv_1
XDRIVEB b_drive vgnd vgnd vpwr vpwr b sky130_fd_sc_hd__inv_1

* CELL AND LOADS
XDUT a b x xn vgnd vgnd vpwr vpwr hewfet_xor_xnor_1
CX x 0 5f
CXN xn 0 5f

.control
tran 1p 18n 0 5p
let half = v(vpwr)[0] / 2

* DELAYS, PIN TO OUTPUT AT HALF SUPPLY
meas tran xn_fall_b_rise trig v(b) val=$&half rise=1 td=2n targ v(xn) val=$&half fall=1 td=2n
meas tran x_rise_b_rise trig v(b) val=$&half rise=1 td=2n targ v(x) val=$&half rise=1 td=2n
meas tran x_fall_a_rise trig v(a) val=$&half rise=1 td=4n targ v(x) val=$&half fall=1 td=4n
meas tran xn_rise_a_rise trig v(a) val=$&half rise=1 td=4n targ v(xn) val=$&half rise=1 td=4n
meas tran xn_fall_b_fall trig v(b) val=$&half fall=1 td=6n targ v(xn) val=$&half fall=1 td=6n
meas tran x_rise_b_fall trig v(b) val=$&half fall=1 td=6n targ v(x) val=$&half rise=1 td=6n
meas tran x_fall_a_fall trig v(a) val=$&half fall=1 td=8n targ v(x) val=$&half fall=1 td=8n
meas tran xn_rise_a_fall trig v(a) val=$&half fall=1 td=8n targ v(xn) val=$&half rise=1 td=8n
meas tran xn_fall_a_rise trig v(a) val=$&half rise=1 td=10n targ v(xn) val=$&half fall=1 td=10n
meas tran x_rise_a_rise trig v(a) val=$&half rise=1 td=10n targ v(x) val=$&half rise=1 td=10n
meas tran x_fall_b_rise trig v(b) val=$&half rise=1 td=12n targ v(x) val=$&half fall=1 td=12n
meas tran xn_rise_b_rise trig v(b) val=$&half rise=1 td=12n targ v(xn) val=$&half rise=1 td=12n
meas tran xn_fall_a_fall trig v(a) val=$&half fall=1 td=14n targ v(xn) val=$&half fall=1 td=14n
meas tran x_rise_a_fall trig v(a) val=$&half fall=1 td=14n targ v(x) val=$&half rise=1 td=14n
meas tran x_fall_b_fall trig v(b) val=$&half fall=1 td=16n targ v(x) val=$&half fall=1 td=16n
meas tran xn_rise_b_fall trig v(b) val=$&half fall=1 td=16n targ v(xn) val=$&half rise=1 td=16n

* WORST OF EACH EDGE
compose x_falls values $&x_fall_a_rise $&x_fall_a_fall $&x_fall_b_rise $&x_fall_b_fall
compose xn_falls values $&xn_fall_a_rise $&xn_fall_a_fall $&xn_fall_b_rise $&xn_fall_b_fall
compose x_rises values $&x_rise_a_rise $&x_rise_a_fall $&x_rise_b_rise $&x_rise_b_fall
compose xn_rises values $&xn_rise_a_rise $&xn_rise_a_fall $&xn_rise_b_rise $&xn_rise_b_fall
let x_fall_ps = vecmax(x_falls) * 1e12
let xn_fall_ps = vecmax(xn_falls) * 1e12
let x_rise_ps = vecmax(x_rises) * 1e12
let xn_rise_ps = vecmax(xn_rises) * 1e12
let xn_over_x_fall = xn_fall_ps / x_fall_ps
echo "x_fall_ps = $&x_fall_ps"
echo "xn_fall_ps = $&xn_fall_ps"
echo "x_rise_ps = $&x_rise_ps"
echo "xn_rise_ps = $&xn_rise_ps"
echo "xn_over_x_fall = $&xn_over_x_fall"
.endc
.end
