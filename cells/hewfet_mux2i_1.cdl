* Y = !(S ? A1 : A0) with S_N = !S: two clocked inverters on one output, after Figure 17(b)
* of the squarer thesis (Section 3.4.2) without its output inverter
.SUBCKT hewfet_mux2i_1 A0 A1 S S_N Y VGND VNB VPB VPWR
* A1 BRANCH
MPA1 VPWR A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MPSN p1 S_N Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNS n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A0 BRANCH
MPA0 Y A0 p0 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MPS p0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MNSN Y S_N n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNA0 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS hewfet_mux2i_1
