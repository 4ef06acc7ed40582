* XOR-XNOR input loading and input energy, bare core against buffered cell, tt 1.8 V 25 C

* The runner writes the kit paths from $PDK_ROOT into the run folder.
.include kit_tt.spice

* The buffered cell is read from a copy of the cell CDL in the run folder, with X
* put in front of every M line, because the kit models are subcircuits.
.include hewfet_xor_xnor_1.sim.cdl

.temp 25
.param supply=1.8

* BARE TEN-TRANSISTOR CORE
* Same devices and sizes as the core of hewfet_xor_xnor_1, X on the xor node and XN on the xnor node.
.subckt xor_xnor_core A B X XN VGND VNB VPB VPWR
XMP1 A B X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 X A B VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN9 A B XN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 XN A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 XN B n2 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP8 n2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP5 XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.35
XMN6 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
.ends xor_xnor_core

* SUPPLIES AND INPUTS
Vdrv vdrv 0 {supply}
Vdrvin drvin 0 PWL(0 {supply} 1n {supply} 1.1n 0)
Vramp ramp 0 PWL(0 0 1n 0 1.1n {supply})

* CASE 1, A DRIVEN BY INV_1, B = 0
Xdrv_c0 drvin 0 0 vdrv vdrv y_c0 sky130_fd_sc_hd__inv_1
Vsa_c0 y_c0 a_c0 0
Vb_c0 b_c0 0 0
Vp_c0 p_c0 0 {supply}
Xdut_c0 a_c0 b_c0 x_c0 xn_c0 0 0 p_c0 p_c0 xor_xnor_core

Xdrv_c20 drvin 0 0 vdrv vdrv y_c20 sky130_fd_sc_hd__inv_1
Vsa_c20 y_c20 a_c20 0
Vb_c20 b_c20 0 0
Vp_c20 p_c20 0 {supply}
Xdut_c20 a_c20 b_c20 x_c20 xn_c20 0 0 p_c20 p_c20 xor_xnor_core
Cx_c20 x_c20 0 20f

Xdrv_h0 drvin 0 0 vdrv vdrv y_h0 sky130_fd_sc_hd__inv_1
Vsa_h0 y_h0 a_h0 0
Vb_h0 b_h0 0 0
Vp_h0 p_h0 0 {supply}
Xdut_h0 a_h0 b_h0 x_h0 xn_h0 0 0 p_h0 p_h0 hewfet_xor_xnor_1

Xdrv_h20 drvin 0 0 vdrv vdrv y_h20 sky130_fd_sc_hd__inv_1
Vsa_h20 y_h20 a_h20 0
Vb_h20 b_h20 0 0
Vp_h20 p_h20 0 {supply}
Xdut_h20 a_h20 b_h20 x_h20 xn_h20 0 0 p_h20 p_h20 hewfet_xor_xnor_1
Cx_h20 x_h20 0 20f

* CASE 4, IDEAL RAMP ON A, B = 0
Va_ec0 a_ec0 0 PWL(0 0 1n 0 1.1n {supply})
Vb_ec0 b_ec0 0 0
Vp_ec0 p_ec0 0 {supply}
Xdut_ec0 a_ec0 b_ec0 x_ec0 xn_ec0 0 0 p_ec0 p_ec0 xor_xnor_core

Va_ec10 a_ec10 0 PWL(0 0 1n 0 1.1n {supply})
Vb_ec10 b_ec10 0 0
Vp_ec10 p_ec10 0 {supply}
Xdut_ec10 a_ec10 b_ec10 x_ec10 xn_ec10 0 0 p_ec10 p_ec10 xor_xnor_core
Cx_ec10 x_ec10 0 10f

Va_eh0 a_eh0 0 PWL(0 0 1n 0 1.1n {supply})
Vb_eh0 b_eh0 0 0
Vp_eh0 p_eh0 0 {supply}
Xdut_eh0 a_eh0 b_eh0 x_eh0 xn_eh0 0 0 p_eh0 p_eh0 hewfet_xor_xnor_1

Va_eh10 a_eh10 0 PWL(0 0 1n 0 1.1n {supply})
Vb_eh10 b_eh10 0 0
Vp_eh10 p_eh10 0 {supply}
Xdut_eh10 a_eh10 b_eh10 x_eh10 xn_eh10 0 0 p_eh10 p_eh10 hewfet_xor_xnor_1
Cx_eh10 x_eh10 0 10f

.control
set noaskquit
tran 1p 4n 0 2p

* CASE 1 MEASUREMENTS
* Source currents are positive into the + node, so charge and energy delivered by a
* supply or input source are integrals of -i and -v*i. The sense source between the
* driver and pin A has its + node on the driver side, so +i flows into pin A.
* Slew is 20 to 80 percent as in the kit Liberty files.
foreach run c0 c20 h0 h20
  let ib_{$run} = -i(vb_{$run})
  let ip_{$run} = -i(vp_{$run})
  meas tran q_a_{$run} integ i(vsa_{$run}) from=0.8n to=4n
  meas tran q_b_{$run} integ ib_{$run} from=0.8n to=4n
  meas tran q_vpwr_{$run} integ ip_{$run} from=0.8n to=4n
  meas tran delay_ax_{$run} trig v(a_{$run}) val=0.9 rise=1 targ v(x_{$run}) val=0.9 rise=1
  meas tran slew_a_{$run} trig v(a_{$run}) val=0.36 rise=1 targ v(a_{$run}) val=1.44 rise=1
  meas tran vx_end_{$run} find v(x_{$run}) at=4n
  meas tran vxn_end_{$run} find v(xn_{$run}) at=4n
end

* CASE 4 MEASUREMENTS
foreach run ec0 ec10 eh0 eh10
  let ia_{$run} = -i(va_{$run})
  let ib_{$run} = -i(vb_{$run})
  let pa_{$run} = -v(a_{$run})*i(va_{$run})
  let pb_{$run} = -v(b_{$run})*i(vb_{$run})
  let pvpwr_{$run} = -v(p_{$run})*i(vp_{$run})
  meas tran q_a_{$run} integ ia_{$run} from=0.8n to=4n
  meas tran q_b_{$run} integ ib_{$run} from=0.8n to=4n
  meas tran e_a_{$run} integ pa_{$run} from=0.8n to=4n
  meas tran e_b_{$run} integ pb_{$run} from=0.8n to=4n
  meas tran e_vpwr_{$run} integ pvpwr_{$run} from=0.8n to=4n
  meas tran vx_end_{$run} find v(x_{$run}) at=4n
  meas tran vxn_end_{$run} find v(xn_{$run}) at=4n
end
.endc

.end
