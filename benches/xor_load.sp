* XOR-XNOR load isolation: charge drawn through A with and without 20 fF on X
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VA a 0 PWL(0 0 1n 0 1.1n {vdd})
VB b 0 0

* PROBE SOURCES IN SERIES WITH A
VFREE a a_free 0
VLOAD a a_loaded 0
XFREE a_free b x_free xn_free vgnd vgnd vpwr vpwr hewfet_xor_xnor_1
XLOAD a_loaded b x_loaded xn_loaded vgnd vgnd vpwr vpwr hewfet_xor_xnor_1
CLOAD x_loaded 0 20f

.control
tran 1p 4n
meas tran q_free integ i(VFREE) from=0.8n to=4n
meas tran q_loaded integ i(VLOAD) from=0.8n to=4n
let a_charge_free_fc = q_free * 1e15
let a_charge_loaded_fc = q_loaded * 1e15
let a_charge_delta_fc = abs(q_loaded - q_free) * 1e15
echo "a_charge_free_fc = $&a_charge_free_fc"
echo "a_charge_loaded_fc = $&a_charge_loaded_fc"
echo "a_charge_delta_fc = $&a_charge_delta_fc"
.endc
.end
